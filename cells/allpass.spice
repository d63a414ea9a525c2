* ============================================================================
* allpass.spice - first-order MOS-only allpass section core
* ============================================================================

.subckt allpass VDD VSS INP INN OUTP OUTN GP GN DP DN WELL IBF IBR

* ----------------------------------------------------------------------------
* Local bias diodes
* ----------------------------------------------------------------------------
* IBF follows FCODE, IBR follows FCODE and RCODE; 10 uA each at mid-code.
* The NMOS references run at two units and one unit, because their mismatch
* lands on I02 through the sensor diode and the sinks.
xmbf   IBF   IBF   VDD  VDD sg13_lv_pmos w=10u  l=1u ng=2    $ PMOS unit, 10 uA
xmbr   IBR   IBR   VDD  VDD sg13_lv_pmos w=32u  l=4u ng=4    $ PMOS unit at the tail's length
xmfl   BIASN IBF   VDD  VDD sg13_lv_pmos w=20u  l=1u ng=4    $ two units into the NMOS diode
xmrl   BIASM IBR   VDD  VDD sg13_lv_pmos w=32u  l=4u ng=4    $ one unit into the NMOS diode
xmnf   BIASN BIASN VSS  VSS sg13_lv_nmos w=32u  l=4u ng=8    $ 20 uA at the sinks' density
xmnr   BIASM BIASM VSS  VSS sg13_lv_nmos w=16u  l=4u ng=4    $ 10 uA at the sinks' density

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmt    TAIL  IBR   VDD  VDD  sg13_lv_pmos w=272u l=4u ng=34  $ 2*I01 = 85 uA, long against supply, low Vdsat
xm1p   OUTP  INP   TAIL TAIL sg13_lv_pmos w=40u  l=1u ng=8   $ I01 = 44 uA, gm1 = 0.48 mS, Vov near 0.17 V
xm1n   OUTN  INN   TAIL TAIL sg13_lv_pmos w=40u  l=1u ng=8   $ matched to xm1p

* ----------------------------------------------------------------------------
* Floating RC simulator
* ----------------------------------------------------------------------------
xm2p   VDD   GP    OUTP VSS  sg13_lv_nmos w=16u  l=3u ng=4   $ I02 = 36 uA, strong inversion
xm2n   VDD   GN    OUTN VSS  sg13_lv_nmos w=16u  l=3u ng=4   $ matched to xm2p
xmcp   OUTP  GP    OUTP VSS  sg13_lv_nmos w=48u  l=10u ng=12  $ 5.1 pF G to output, slow corner trims near FCODE 27
xmcn   OUTN  GN    OUTN VSS  sg13_lv_nmos w=48u  l=10u ng=12  $ matched to xmcp

* ----------------------------------------------------------------------------
* Current sensor and K = 1 multiplier
* ----------------------------------------------------------------------------
* Both followers share one n-well, which the common-mode loop drives to set
* the level shift. Their current is fixed at 10 units and nothing moves it.
xmxp   DP    INP   GP   WELL sg13_lv_pmos w=100u l=0.5u ng=20 $ sensor follower, gm_x + gmb_x near 1.8 mS
xmxn   DN    INN   GN   WELL sg13_lv_pmos w=100u l=0.5u ng=20 $ matched to xmxp
xmgp   GP    IBF   VDD  VDD  sg13_lv_pmos w=100u l=1u ng=20  $ fixed sensor bias, 100 uA
xmgn   GN    IBF   VDD  VDD  sg13_lv_pmos w=100u l=1u ng=20  $ fixed sensor bias, 100 uA
xmrp   DP    BIASN VSS  VSS  sg13_lv_nmos w=128u l=4u ng=32  $ removal sink, 80 uA, same reference as xmgp
xmrn   DN    BIASN VSS  VSS  sg13_lv_nmos w=128u l=4u ng=32  $ removal sink, 80 uA
xmdp   DP    DP    VSS  VSS  sg13_lv_nmos w=16u  l=2u ng=4   $ sensor diode, 20 uA, gm well above Mx's gds
xmdn   DN    DN    VSS  VSS  sg13_lv_nmos w=16u  l=2u ng=4   $ sensor diode, 20 uA
xmkp   OUTP  DP    VSS  VSS  sg13_lv_nmos w=16u  l=2u ng=4   $ K = 1 copy
xmkn   OUTN  DN    VSS  VSS  sg13_lv_nmos w=16u  l=2u ng=4   $ K = 1 copy

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
xmsrp  OUTP  BIASM VSS  VSS  sg13_lv_nmos w=68u  l=4u ng=17  $ I01 share, 42.5 uA, follows RCODE
xmsrn  OUTN  BIASM VSS  VSS  sg13_lv_nmos w=68u  l=4u ng=17  $ I01 share, 42.5 uA, follows RCODE
xmsfp  OUTP  BIASN VSS  VSS  sg13_lv_nmos w=28u  l=4u ng=8   $ I02 - Id, 17.5 uA at mid-code
xmsfn  OUTN  BIASN VSS  VSS  sg13_lv_nmos w=28u  l=4u ng=8   $ I02 - Id, 17.5 uA at mid-code

.ends allpass
