* Retlag drawn section operating point
* ============================================================================
* section_op.sp - common mode of one section loaded by the next
* ============================================================================
.param vdd=1.2

* supply and mid-code bias currents, as the DACs sink them
vsupply vdd 0 {vdd}
ibf1 ibf1 0 10u
ibr1 ibr1 0 10u
ibf2 ibf2 0 10u
ibr2 ibr2 0 10u

* inputs at the VCM nominal through the source resistance
vcm cm 0 0.245
rsp cm inp 1k
rsn cm inn 1k

* the section under test and the next one as its load
xdut  vdd 0 inp inn s1p s1n g1p g1n d1p d1n w1p w1n ibf1 ibr1 section
xnext vdd 0 s1p s1n s2p s2n g2p g2n d2p d2n w2p w2n ibf2 ibr2 section

.option method=gear reltol=1e-4
.control
op
let cm_error_mv = abs(500 * (v(s1p) + v(s1n)) - 245)
let well_bias_mv = 1000 * (v(w1p) - v(g1p))
let idd_ua = -1e6 * i(vsupply)
print cm_error_mv well_bias_mv idd_ua
.endc
.end
