* ============================================================================
* allpass.spice - first-order MOS-only allpass section core
* ============================================================================

.subckt allpass VDD VSS INP INN OUTP OUTN GP GN DP DN IBF IBR

* ----------------------------------------------------------------------------
* Local bias diodes
* ----------------------------------------------------------------------------
* IBF follows FCODE, IBR follows FCODE and RCODE; 10 uA each at mid-code.
xmbf   IBF   IBF   VDD  VDD sg13_lv_pmos w=10u  l=1u ng=2    $ PMOS unit, 10 uA
xmbr   IBR   IBR   VDD  VDD sg13_lv_pmos w=10u  l=1u ng=2    $ PMOS unit, 10 uA
xmfl   BIASN IBF   VDD  VDD sg13_lv_pmos w=5u   l=1u ng=1    $ half unit into the NMOS diode
xmrl   BIASM IBR   VDD  VDD sg13_lv_pmos w=5u   l=1u ng=1    $ half unit into the NMOS diode
xmnf   BIASN BIASN VSS  VSS sg13_lv_nmos w=8u   l=4u ng=2    $ NMOS half unit, 5 uA
xmnr   BIASM BIASM VSS  VSS sg13_lv_nmos w=8u   l=4u ng=2    $ NMOS half unit, 5 uA

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmt    TAIL  IBR   VDD  VDD  sg13_lv_pmos w=160u l=1u ng=32  $ 2*I01 = 160 uA at mid-code
xm1p   OUTP  INP   TAIL TAIL sg13_lv_pmos w=29u  l=1u ng=6   $ I01 = 82 uA, gm1 = 0.59 mS at mid-code
xm1n   OUTN  INN   TAIL TAIL sg13_lv_pmos w=29u  l=1u ng=6   $ matched to xm1p

* ----------------------------------------------------------------------------
* Floating RC simulator
* ----------------------------------------------------------------------------
xm2p   VDD   GP    OUTP VSS  sg13_lv_nmos w=16u  l=3u ng=4   $ I02 = 38 uA, strong inversion so Vgs matches Mx
xm2n   VDD   GN    OUTN VSS  sg13_lv_nmos w=16u  l=3u ng=4   $ matched to xm2p
xmcp   OUTP  GP    OUTP VSS  sg13_lv_nmos w=64u  l=10u ng=13  $ 6.9 pF G to output, f90 near 5 MHz at mid-code
xmcn   OUTN  GN    OUTN VSS  sg13_lv_nmos w=64u  l=10u ng=13  $ matched to xmcp

* ----------------------------------------------------------------------------
* Current sensor and K = 1 multiplier
* ----------------------------------------------------------------------------
xmxp   DP    INP   GP   GP   sg13_lv_pmos w=100u l=0.5u ng=20 $ sensor follower, own well, gm_x = 1.2 mS
xmxn   DN    INN   GN   GN   sg13_lv_pmos w=100u l=0.5u ng=20 $ matched to xmxp
xmgp   GP    IBF   VDD  VDD  sg13_lv_pmos w=20u  l=1u ng=4   $ fixed sensor bias, 20 uA
xmgn   GN    IBF   VDD  VDD  sg13_lv_pmos w=20u  l=1u ng=4   $ fixed sensor bias, 20 uA
xmrp   DP    BIASN VSS  VSS  sg13_lv_nmos w=16u  l=4u ng=4   $ removal sink, 10 uA
xmrn   DN    BIASN VSS  VSS  sg13_lv_nmos w=16u  l=4u ng=4   $ removal sink, 10 uA
xmdp   DP    DP    VSS  VSS  sg13_lv_nmos w=4u   l=1u ng=1   $ sensor diode, 10 uA
xmdn   DN    DN    VSS  VSS  sg13_lv_nmos w=4u   l=1u ng=1   $ sensor diode, 10 uA
xmkp   OUTP  DP    VSS  VSS  sg13_lv_nmos w=4u   l=1u ng=1   $ K = 1 copy
xmkn   OUTN  DN    VSS  VSS  sg13_lv_nmos w=4u   l=1u ng=1   $ K = 1 copy

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
xmsrp  OUTP  BIASM VSS  VSS  sg13_lv_nmos w=128u l=4u ng=32  $ I01 share, follows RCODE
xmsrn  OUTN  BIASM VSS  VSS  sg13_lv_nmos w=128u l=4u ng=32  $ I01 share, follows RCODE
xmsfp  OUTP  BIASN VSS  VSS  sg13_lv_nmos w=44u  l=4u ng=11  $ I02 - Id, 27 uA at mid-code
xmsfn  OUTN  BIASN VSS  VSS  sg13_lv_nmos w=44u  l=4u ng=11  $ I02 - Id, 27 uA at mid-code

.ends allpass
