* Retlag common-mode loops settling after power-up
* ============================================================================
* settling.sp - section wells after a supply ramp from zero
* ============================================================================
.include ../cells/retlag_tap.spice
.param vdd=1.2

* supply and reset codes (FCODE 16, RCODE 8), ramped from zero in 1 us
vsupply vdd 0 dc {vdd} pwl 0 0 1u {vdd}
vf4 f4 0 dc {vdd} pwl 0 0 1u {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vr3 r3 0 dc {vdd} pwl 0 0 1u {vdd}
vr2 r2 0 0
vr1 r1 0 0
vr0 r0 0 0

* source at VCM through its own resistance
ecm cmref 0 vcm 0 1
rsp cmref inp 1k
rsn cmref inn 1k

xdut vdd 0 inp inn outp outn vcm f4 f3 f2 f1 f0 r3 r2 r1 r0 retlag_tap
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.control
* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let w1p_op = v(xdut.w1p)
let w1n_op = v(xdut.w1n)
let w2p_op = v(xdut.w2p)
let w2n_op = v(xdut.w2n)
print w1p_op w1n_op w2p_op w2n_op

* ----------------------------------------------------------------------------
* Power-up
* ----------------------------------------------------------------------------
* The loops set the wells through their 4 MOhm feeds, which settle last. A
* well is settled from the last time that its error falls through 5 mV, and
* the loops with the last of the four. The largest error over the last 50 us
* shows that none is still out.
save v(xdut.w1p) v(xdut.w1n) v(xdut.w2p) v(xdut.w2n) v(vcm)
tran 1u 1m 0 2u uic
let e1p = abs(v(xdut.w1p) - op1.w1p_op)
let e1n = abs(v(xdut.w1n) - op1.w1n_op)
let e2p = abs(v(xdut.w2p) - op1.w2p_op)
let e2n = abs(v(xdut.w2n) - op1.w2n_op)
meas tran settle1p when e1p=5m fall=last
meas tran settle1n when e1n=5m fall=last
meas tran settle2p when e2p=5m fall=last
meas tran settle2n when e2n=5m fall=last
meas tran left1p max e1p from=950u to=1m
meas tran left1n max e1n from=950u to=1m
meas tran left2p max e2p from=950u to=1m
meas tran left2n max e2n from=950u to=1m
let wells_settle_us = 1e6 * max(max(settle1p, settle1n), max(settle2p, settle2n))
let wells_left_mv = 1e3 * max(max(left1p, left1n), max(left2p, left2n))
print wells_settle_us wells_left_mv
.endc
.end
