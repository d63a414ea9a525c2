* Retlag section operating point and 90-degree frequency
* ============================================================================
* section.sp - section 1 small-signal figures at reset codes
* ============================================================================
.include ../cells/retlag_tap.spice
.param vdd=1.2

* supply and reset codes (FCODE 16, RCODE 8)
vsupply vdd 0 {vdd}
vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vr3 r3 0 {vdd}
vr2 r2 0 0
vr1 r1 0 0
vr0 r0 0 0

* differential source at VCM through its own resistance
ecm cmref 0 vcm 0 1
vsig sig 0 dc 0 ac 1
esp sp cmref sig 0 0.5
esn sn cmref sig 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vcm f4 f3 f2 f1 f0 r3 r2 r1 r0 retlag_tap
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.control
op
let gm2_us = 1e6 * @n.xdut.xsec1.xap.xm2p.nsg13_lv_nmos[gm]
let gmb2_us = 1e6 * @n.xdut.xsec1.xap.xm2p.nsg13_lv_nmos[gmb]
let gm1_us = 1e6 * @n.xdut.xsec1.xap.xm1p.nsg13_lv_pmos[gm]
let gmx_us = 1e6 * @n.xdut.xsec1.xap.xmxp.nsg13_lv_pmos[gm]
let cgs2_pf = 1e12 * (abs(@n.xdut.xsec1.xap.xm2p.nsg13_lv_nmos[cgs]) + abs(@n.xdut.xsec1.xap.xmcp.nsg13_lv_nmos[cgg]))
let i01_ua = 1e6 * abs(@n.xdut.xsec1.xap.xm1p.nsg13_lv_pmos[ids])
let i02_ua = 1e6 * @n.xdut.xsec1.xap.xm2p.nsg13_lv_nmos[ids]
let ix_ua = 1e6 * abs(@n.xdut.xsec1.xap.xmxp.nsg13_lv_pmos[ids])
let id_ua = 1e6 * @n.xdut.xsec1.xap.xmdp.nsg13_lv_nmos[ids]
let sensor_pole_mhz = 1e-6 * gmx_us * 1e-6 / (2 * pi * cgs2_pf * 1e-12)
print gm1_us gm2_us gmb2_us gmx_us cgs2_pf i01_ua i02_ua ix_ua id_ua sensor_pole_mhz
ac dec 40 100k 30meg
let section = -(v(xdut.s1p) - v(xdut.s1n)) / (v(inp) - v(inn))
let phase = 180 / pi * cph(section)
meas ac f90_hz when phase=-90
.endc
.end
