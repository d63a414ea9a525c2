* ============================================================================
* section_small.spice - reduced section netlist for the block-run tests
* ============================================================================
* One device for each part of the P half, two of them listed drain for
* source as extraction lists them, a two-piece sense resistor, a dummy
* resistor, a capacitor on G, the sensor well's bootstrap and junction
* capacitors, and the N half's input device.

.subckt section VDD VSS INP INN OUTP OUTN GP GN DP DN WP WN IBF IBR
x1   OUTP  INP   TAIL  TAIL  sg13_lv_pmos w=40u  l=1u   ng=8
x2   OUTP  GP    VDD   VSS   sg13_lv_nmos w=16u  l=3u   ng=4
x3   OUTP  GP    OUTP  VSS   sg13_lv_nmos w=48u  l=10u  ng=12
x4   DP    INP   GP    WP    sg13_lv_pmos w=100u l=0.5u ng=20
x5   GP    IBF   VDD   VDD   sg13_lv_pmos w=100u l=1u   ng=20
x6   DP    DP    VSS   VSS   sg13_lv_nmos w=16u  l=2u   ng=4
x7   VSS   DP    OUTP  VSS   sg13_lv_nmos w=8u   l=2u   ng=2
x8   OUTP  DP    VSS   VSS   sg13_lv_nmos w=8u   l=2u   ng=2
x9   DP    BIASN VSS   VSS   sg13_lv_nmos w=128u l=4u   ng=32
x10  OUTP  BIASM VSS   VSS   sg13_lv_nmos w=68u  l=4u   ng=17
x11  OUTP  MID   VSS   rppd  w=0.5u l=385u
x12  MID   CMOUT VSS   rppd  w=0.5u l=385u
x13  VSS   VSS   VSS   rppd  w=0.5u l=55u
c1   GP    VSS   0.1p
c2   GP    WP    0.9p
c3   WP    VSS   0.1p
x20  OUTN  INN   TAIL  TAIL  sg13_lv_pmos w=40u  l=1u   ng=8
.ends section
