* Retlag output-node headroom
* ============================================================================
* headroom.sp - Vds - Vdsat of the output-node devices
* ============================================================================
.include ../cells/retlag_tap.spice
.param vdd=1.2
.param fmsb=1 frest=0 rmsb=1 rrest=0

* supply and codes: FCODE 16 and RCODE 8 first, then FCODE 31 with RCODE 15 and 0
vsupply vdd 0 {vdd}
vf4 f4 0 {vdd*fmsb}
vf3 f3 0 {vdd*frest}
vf2 f2 0 {vdd*frest}
vf1 f1 0 {vdd*frest}
vf0 f0 0 {vdd*frest}
vr3 r3 0 {vdd*rmsb}
vr2 r2 0 {vdd*rrest}
vr1 r1 0 {vdd*rrest}
vr0 r0 0 {vdd*rrest}

* inputs held at VCM through the source resistance
ecm cmref 0 vcm 0 1
rsp cmref inp 1k
rsn cmref inn 1k

xdut vdd 0 inp inn outp outn vcm f4 f3 f2 f1 f0 r3 r2 r1 r0 retlag_tap
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.control
let codes = 0
repeat 3
  if codes = 1
    alterparam frest=1
    alterparam rrest=1
    reset
  end
  if codes = 2
    alterparam rmsb=0
    alterparam rrest=0
    reset
  end
  op
  let margin_mv = 1000 * (abs(@n.xdut.xsec1.xm1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsec1.xm1p.nsg13_lv_pmos[vdss]))
  print margin_mv
  let margin_mv = 1000 * (abs(@n.xdut.xsec1.xm1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsec1.xm1n.nsg13_lv_pmos[vdss]))
  print margin_mv
  let margin_mv = 1000 * (abs(@n.xdut.xsec2.xm1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsec2.xm1p.nsg13_lv_pmos[vdss]))
  print margin_mv
  let margin_mv = 1000 * (abs(@n.xdut.xsec2.xm1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsec2.xm1n.nsg13_lv_pmos[vdss]))
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec1.xmsrp.nsg13_lv_nmos[vds] - @n.xdut.xsec1.xmsrp.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec1.xmsrn.nsg13_lv_nmos[vds] - @n.xdut.xsec1.xmsrn.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec1.xmsfp.nsg13_lv_nmos[vds] - @n.xdut.xsec1.xmsfp.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec1.xmsfn.nsg13_lv_nmos[vds] - @n.xdut.xsec1.xmsfn.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec1.xmkp.nsg13_lv_nmos[vds] - @n.xdut.xsec1.xmkp.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec1.xmkn.nsg13_lv_nmos[vds] - @n.xdut.xsec1.xmkn.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec2.xmsrp.nsg13_lv_nmos[vds] - @n.xdut.xsec2.xmsrp.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec2.xmsrn.nsg13_lv_nmos[vds] - @n.xdut.xsec2.xmsrn.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec2.xmsfp.nsg13_lv_nmos[vds] - @n.xdut.xsec2.xmsfp.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec2.xmsfn.nsg13_lv_nmos[vds] - @n.xdut.xsec2.xmsfn.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec2.xmkp.nsg13_lv_nmos[vds] - @n.xdut.xsec2.xmkp.nsg13_lv_nmos[vdss])
  print margin_mv
  let margin_mv = 1000 * (@n.xdut.xsec2.xmkn.nsg13_lv_nmos[vds] - @n.xdut.xsec2.xmkn.nsg13_lv_nmos[vdss])
  print margin_mv
  let tail_margin_mv = 1000 * (abs(@n.xdut.xsec1.xmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsec1.xmt.nsg13_lv_pmos[vdss]))
  print tail_margin_mv
  let tail_margin_mv = 1000 * (abs(@n.xdut.xsec2.xmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsec2.xmt.nsg13_lv_pmos[vdss]))
  print tail_margin_mv
  let section1_cm = (v(xdut.s1p) + v(xdut.s1n)) / 2
  let section2_cm = (v(xdut.s2p) + v(xdut.s2n)) / 2
  let vcm_v = v(vcm)
  print section1_cm section2_cm vcm_v
  let codes = codes + 1
end
.endc
.end
