* Retlag headroom of every current source, mirror and pair
* ============================================================================
* headroom.sp - Vds - Vdsat over the signal path, loop, buffer and bias
* ============================================================================
* The tap is assembled from its blocks as in retlag_tap, so that device
* values can be read by name. The sections are their schematics here; the
* extraction adds capacitance only, so the operating point is the same.
.param vdd=1.2
.param fbit=0 shift=-0.03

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

* inputs held 30 mV off VCM through the source resistance
ecm cmref 0 vcm 0 1
vcmoff cmshift cmref dc {shift}
rsp cmshift inp 1k
rsn cmshift inn 1k

* blocks, joined as in retlag_tap
xbias  vdd 0 vcm irefdac irefbuf bias
xfdac  vdd 0 irefdac f0 f1 f2 f3 f4 if1 if2 ifr freq_dac
xrdac  vdd 0 ifr r0 r1 r2 r3 ir1 ir2 ratio_dac
xsec1  vdd 0 inp inn s1p s1n g1p g1n d1p d1n w1 if1 ir1 allpass
xcm1   vdd 0 inp inn s1p s1n w1 if1 cmfb
xsec2  vdd 0 s1p s1n s2p s2n g2p g2n d2p d2n w2 if2 ir2 allpass
xcm2   vdd 0 s1p s1n s2p s2n w2 if2 cmfb
xbuf   vdd 0 s2p s2n outp outn irefbuf buffer
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.control
* Each margin is printed after its device's name. Diodes, the followers
* (drain at a supply) and switches are left out, because they cannot leave
* saturation or need not be in it.
let case = 0
repeat 4
  if case = 1
    alterparam shift=0.03
    reset
  end
  if case = 2
    alterparam fbit=1
    reset
  end
  if case = 3
    alterparam shift=-0.03
    reset
  end
  op
  echo case $&case
  foreach section xsec1 xsec2
    foreach device xmt xm1p xm1n xmxp xmxn xmgp xmgn
      echo $section $device
      let margin_mv = 1000 * (abs(@n.{$section}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$section}.{$device}.nsg13_lv_pmos[vdss]))
      print margin_mv
    end
    foreach device xmrp xmrn xmkp xmkn xmsrp xmsrn xmsfp xmsfn
      echo $section $device
      let margin_mv = 1000 * (@n.{$section}.{$device}.nsg13_lv_nmos[vds] - @n.{$section}.{$device}.nsg13_lv_nmos[vdss])
      print margin_mv
    end
  end
  foreach loop xcm1 xcm2
    foreach device xmct xmco xmci
      echo $loop $device
      let margin_mv = 1000 * (abs(@n.{$loop}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$loop}.{$device}.nsg13_lv_pmos[vdss]))
      print margin_mv
    end
    foreach device xmlo xmw
      echo $loop $device
      let margin_mv = 1000 * (@n.{$loop}.{$device}.nsg13_lv_nmos[vds] - @n.{$loop}.{$device}.nsg13_lv_nmos[vdss])
      print margin_mv
    end
  end
  foreach device xmcp xmcn
    echo xbuf $device
    let margin_mv = 1000 * (abs(@n.xbuf.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbuf.{$device}.nsg13_lv_pmos[vdss]))
    print margin_mv
  end
  foreach device xmp1 xmpc1 xmp2 xmpc2 xmp3 xmpc3
    echo xbias $device
    let margin_mv = 1000 * (abs(@n.xbias.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbias.{$device}.nsg13_lv_pmos[vdss]))
    print margin_mv
  end
  foreach device xmo1 xmb1 xmo2 xmb2 xmn2 xmc2
    echo xbias $device
    let margin_mv = 1000 * (@n.xbias.{$device}.nsg13_lv_nmos[vds] - @n.xbias.{$device}.nsg13_lv_nmos[vdss])
    print margin_mv
  end
  foreach dac xfdac xrdac
    foreach device xmo1 xmb1 xmo2 xmb2
      echo $dac $device
      let margin_mv = 1000 * (@n.{$dac}.{$device}.nsg13_lv_nmos[vds] - @n.{$dac}.{$device}.nsg13_lv_nmos[vdss])
      print margin_mv
    end
  end
  let well_bias_mv = 1000 * (v(w1) - v(g1p))
  print well_bias_mv
  let case = case + 1
end
.endc
.end
