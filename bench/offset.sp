* Retlag untrimmed differential output offset
* ============================================================================
* offset.sp - untrimmed output offset at reset codes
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

* inputs held at VCM through the source resistance
ecm cmref 0 vcm 0 1
rsp cmref inp 1k
rsn cmref inn 1k

xdut vdd 0 inp inn outp outn vcm f4 f3 f2 f1 f0 r3 r2 r1 r0 retlag_tap
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.control
op
let vos_mv = 1000 * (v(outp) - v(outn))
let section1_mv = 1000 * (v(xdut.s1p) - v(xdut.s1n))
let section2_mv = 1000 * (v(xdut.s2p) - v(xdut.s2n))
print vos_mv section1_mv section2_mv
.endc
.end
