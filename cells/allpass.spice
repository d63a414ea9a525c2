* ============================================================================
* allpass.spice - first-order MOS-only allpass section core
* ============================================================================

.subckt allpass VDD VSS INP INN OUTP OUTN GP GN DP DN WP WN IBF IBR

* ----------------------------------------------------------------------------
* Local bias diodes
* ----------------------------------------------------------------------------
* IBF follows FCODE, IBR follows FCODE and RCODE; 10 uA each at mid-code.
* IBR's diode sits at the tail's density, so the tail mirror is exact.
xmbf   IBF   IBF   VDD  VDD  sg13_lv_pmos w=10u   l=1u   ng=2    $ PMOS unit, 10 uA
xmbr   IBR   IBR   VDD  VDD  sg13_lv_pmos w=288u  l=4u   ng=36   $ unit at the tail's density
xmfl   BIASN IBF   VDD  VDD  sg13_lv_pmos w=20u   l=1u   ng=4    $ two units into the NMOS diode
xmrl   BIASM IBR   VDD  VDD  sg13_lv_pmos w=288u  l=4u   ng=36   $ one unit into the NMOS diode
xmnf   BIASN BIASN VSS  VSS  sg13_lv_nmos w=16u   l=4u   ng=4    $ 20 uA at twice revision 2's sink density
xmnr   BIASM BIASM VSS  VSS  sg13_lv_nmos w=16u   l=8u   ng=2    $ 10 uA at the output sinks' length

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmt    TAIL  IBR   VDD  VDD  sg13_lv_pmos w=2720u l=4u   ng=340  $ 2*I01 = 94 uA, low Vdsat for VCM + 30 mV hot
xm1p   OUTP  INP   TAIL TAIL sg13_lv_pmos w=80u   l=1u   ng=16   $ I01 = 47 uA, gm1 near 0.66 mS
xm1n   OUTN  INN   TAIL TAIL sg13_lv_pmos w=80u   l=1u   ng=16   $ matched to xm1p

* ----------------------------------------------------------------------------
* Floating RC simulator
* ----------------------------------------------------------------------------
* Each M2 sits in its own isolated p-well with its bulk on its source, which
* takes the body effect off Vgs2 and off the output node.
xm2p   VDD   GP    OUTP OUTP sg13_lv_nmos w=20u   l=3u   ng=4    $ I02 = 43 uA, gm2 near 0.40 mS
xm2n   VDD   GN    OUTN OUTN sg13_lv_nmos w=20u   l=3u   ng=4    $ matched to xm2p
xmcp   OUTP  GP    OUTP VSS  sg13_lv_nmos w=46u   l=10u  ng=10   $ G to output; the drawn section's wiring adds the rest
xmcn   OUTN  GN    OUTN VSS  sg13_lv_nmos w=46u   l=10u  ng=10   $ matched to xmcp

* ----------------------------------------------------------------------------
* Current sensor and K = 1 multiplier
* ----------------------------------------------------------------------------
* Each follower sits in its own n-well. The well follows its own G through
* the bootstrap capacitor in the band, and the common-mode loop sets its DC
* through its feed resistor. The current of Mx is fixed at 10 units.
xmxp   DP    INP   GP   WP   sg13_lv_pmos w=300u  l=0.5u ng=60   $ sensor, weak inversion, lifts the wells off their floor cold
xmxn   DN    INN   GN   WN   sg13_lv_pmos w=300u  l=0.5u ng=60   $ matched to xmxp
xmbp   WP    GP    WP   WP   sg13_lv_pmos w=400u  l=10u  ng=40   $ bootstrap, 8.6 pF at its depletion minimum
xmbn   WN    GN    WN   WN   sg13_lv_pmos w=400u  l=10u  ng=40   $ matched to xmbp
xmgp   GP    IBF   VDD  VDD  sg13_lv_pmos w=100u  l=1u   ng=20   $ fixed sensor bias, 100 uA
xmgn   GN    IBF   VDD  VDD  sg13_lv_pmos w=100u  l=1u   ng=20   $ fixed sensor bias, 100 uA
xmrp   DP    BIASN VSS  VSS  sg13_lv_nmos w=56u   l=4u   ng=14   $ removal sink, 70 uA at twice the old density
xmrn   DN    BIASN VSS  VSS  sg13_lv_nmos w=56u   l=4u   ng=14   $ removal sink, 70 uA
xmdp   DP    DP    VSS  VSS  sg13_lv_nmos w=24u   l=2u   ng=4    $ sensor diode, 30 uA, mirror pole near 100 MHz
xmdn   DN    DN    VSS  VSS  sg13_lv_nmos w=24u   l=2u   ng=4    $ sensor diode, 30 uA
xmkp   OUTP  DP    VSS  VSS  sg13_lv_nmos w=24u   l=2u   ng=4    $ K = 1 copy
xmkn   OUTN  DN    VSS  VSS  sg13_lv_nmos w=24u   l=2u   ng=4    $ K = 1 copy

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
xmsrp  OUTP  BIASM VSS  VSS  sg13_lv_nmos w=72u   l=8u   ng=9    $ I01 share, 45 uA, long for a low g_o
xmsrn  OUTN  BIASM VSS  VSS  sg13_lv_nmos w=72u   l=8u   ng=9    $ I01 share, 45 uA
xmsfp  OUTP  BIASN VSS  VSS  sg13_lv_nmos w=12u   l=4u   ng=3    $ I02 - Id, 15 uA, lifts G off the wells' floor cold
xmsfn  OUTN  BIASN VSS  VSS  sg13_lv_nmos w=12u   l=4u   ng=3    $ I02 - Id, 15 uA

.ends allpass
