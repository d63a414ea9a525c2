* Retlag sensor and level actuator of section 1
* ============================================================================
* sensor.sp - sensor currents, pole, K_eff, g_o and well setting
* ============================================================================
* The tap is assembled from its blocks as in retlag_tap. The loop of section 1
* reaches its well through rclose, and a forcing source reaches it through
* rforce, so the same deck runs closed and then holds the well at each end of
* its range.
.param vdd=1.2
.param fbit=0 rclose=1m rforce=1t wellv=0 wellfrac=0

* supply and codes, FCODE 0 or 31 at RCODE 8
vsupply vdd 0 {vdd}
vf4 f4 0 {vdd*fbit}
vf3 f3 0 {vdd*fbit}
vf2 f2 0 {vdd*fbit}
vf1 f1 0 {vdd*fbit}
vf0 f0 0 {vdd*fbit}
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

* blocks, joined as in retlag_tap
xbias  vdd 0 vcm irefdac irefbuf bias
xfdac  vdd 0 irefdac f0 f1 f2 f3 f4 if1 if2 ifr freq_dac
xrdac  vdd 0 ifr r0 r1 r2 r3 ir1 ir2 ratio_dac
xsec1  vdd 0 inp inn s1p s1n g1p g1n d1p d1n w1 if1 ir1 allpass
xcm1   vdd 0 inp inn s1p s1n w1loop if1 cmfb
xsec2  vdd 0 s1p s1n s2p s2n g2p g2n d2p d2n w2 if2 ir2 allpass
xcm2   vdd 0 s1p s1n s2p s2n w2 if2 cmfb
xbuf   vdd 0 s2p s2n outp outn irefbuf buffer
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* loop or forced well
rclose w1loop w1 {rclose}
vforce wforce 0 dc {wellv + vdd*wellfrac}
rforce wforce w1 {rforce}

.option method=gear reltol=1e-4
.control
let fcode = 0
repeat 2
  if fcode = 31
    alterparam fbit=1
    alterparam rclose=1m
    alterparam rforce=1t
    alterparam wellv=0
    alterparam wellfrac=0
    reset
  end
  echo FCODE $&fcode

  * closed loop
  op
  let well_v = v(w1)
  let setting_mv = 1000 * (v(w1) - v(g1p))
  let top_margin_mv = 1000 * (v(vdd) - v(w1))
  let bottom_margin_mv = 1000 * (v(w1) - @n.xcm1.xmw.nsg13_lv_nmos[vdss])
  let cm_error_mv = 1000 * ((v(s1p) + v(s1n)) / 2 - v(vcm))
  let mx_ua = 1e6 * abs(@n.xsec1.xmxp.nsg13_lv_pmos[ids])
  let removal_ua = 1e6 * @n.xsec1.xmrp.nsg13_lv_nmos[ids]
  let diode_ua = 1e6 * @n.xsec1.xmdp.nsg13_lv_nmos[ids]
  let copy_ua = 1e6 * @n.xsec1.xmkp.nsg13_lv_nmos[ids]
  let gmx = @n.xsec1.xmxp.nsg13_lv_pmos[gm] + @n.xsec1.xmxp.nsg13_lv_pmos[gmb]
  let cfloat = abs(@n.xsec1.xm2p.nsg13_lv_nmos[cgs]) + abs(@n.xsec1.xmcp.nsg13_lv_nmos[cgg])
  let sensor_pole_mhz = 1e-6 * gmx / (2 * pi * cfloat)
  let gd = @n.xsec1.xmdp.nsg13_lv_nmos[gm] + @n.xsec1.xmdp.nsg13_lv_nmos[gds] + @n.xsec1.xmrp.nsg13_lv_nmos[gds] + @n.xsec1.xmxp.nsg13_lv_pmos[gds]
  let cd = abs(@n.xsec1.xmdp.nsg13_lv_nmos[cgg]) + abs(@n.xsec1.xmkp.nsg13_lv_nmos[cgg])
  let keff = @n.xsec1.xmkp.nsg13_lv_nmos[gm] / sqrt(gd^2 + (2 * pi * 5e6 * cd)^2)
  let g_o_us = 1e6 * (@n.xsec1.xm1p.nsg13_lv_pmos[gds] + @n.xsec1.xmsrp.nsg13_lv_nmos[gds] + @n.xsec1.xmsfp.nsg13_lv_nmos[gds] + @n.xsec1.xmkp.nsg13_lv_nmos[gds] + @n.xsec1.xm2p.nsg13_lv_nmos[gds] + 2 / 400e3)
  let gm2_us = 1e6 * (@n.xsec1.xm2p.nsg13_lv_nmos[gm] + @n.xsec1.xm2p.nsg13_lv_nmos[gmb])
  let g_o_share = g_o_us / gm2_us
  print well_v setting_mv top_margin_mv bottom_margin_mv cm_error_mv
  print mx_ua removal_ua diode_ua copy_ua sensor_pole_mhz keff g_o_us gm2_us g_o_share
  ac lin 1 1meg 1meg
  let flat_gain = mag((v(s1p) - v(s1n)) / (v(inp) - v(inn)))
  print flat_gain

  * well held at each end of its range, every other current printed
  alterparam rclose=1t
  alterparam rforce=1m
  alterparam wellv=0.05
  reset
  op
  echo well at bottom
  let i_mx_ua = 1e6 * abs(@n.xsec1.xmxp.nsg13_lv_pmos[ids])
  let i_m1_ua = 1e6 * abs(@n.xsec1.xm1p.nsg13_lv_pmos[ids])
  let i_m2_ua = 1e6 * @n.xsec1.xm2p.nsg13_lv_nmos[ids]
  let i_diode_ua = 1e6 * @n.xsec1.xmdp.nsg13_lv_nmos[ids]
  let i_sink_ua = 1e6 * (@n.xsec1.xmsrp.nsg13_lv_nmos[ids] + @n.xsec1.xmsfp.nsg13_lv_nmos[ids])
  print i_mx_ua i_m1_ua i_m2_ua i_diode_ua i_sink_ua
  alterparam wellv=0
  alterparam wellfrac=1
  reset
  op
  echo well at top
  let i_mx_ua = 1e6 * abs(@n.xsec1.xmxp.nsg13_lv_pmos[ids])
  let i_m1_ua = 1e6 * abs(@n.xsec1.xm1p.nsg13_lv_pmos[ids])
  let i_m2_ua = 1e6 * @n.xsec1.xm2p.nsg13_lv_nmos[ids]
  let i_diode_ua = 1e6 * @n.xsec1.xmdp.nsg13_lv_nmos[ids]
  let i_sink_ua = 1e6 * (@n.xsec1.xmsrp.nsg13_lv_nmos[ids] + @n.xsec1.xmsfp.nsg13_lv_nmos[ids])
  print i_mx_ua i_m1_ua i_m2_ua i_diode_ua i_sink_ua
  let fcode = 31
end
.endc
.end
