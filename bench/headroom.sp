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
ecm    cmref   0     vcm 0 1
vcmoff cmshift cmref dc {shift}
rsp    cmshift inp   1k
rsn    cmshift inn   1k

* blocks, joined as in retlag_tap
xbias  vdd 0 vcm irefdac irefbuf bias
xfdac  vdd 0 irefdac f0 f1 f2 f3 f4 if1 if2 ifr freq_dac
xrdac  vdd 0 ifr r0 r1 r2 r3 ir1 ir2 ratio_dac
xsec1  vdd 0 inp inn s1p s1n g1p g1n d1p d1n w1p w1n if1 ir1 allpass
xcm1   vdd 0 inp inn s1p s1n w1p w1n if1 cmfb
xsec2  vdd 0 s1p s1n s2p s2n g2p g2n d2p d2n w2p w2n if2 ir2 allpass
xcm2   vdd 0 s1p s1n s2p s2n w2p w2n if2 cmfb
xbuf   vdd 0 s2p s2n outp outn irefbuf buffer
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* estimated wire loads and well junctions, as in retlag_tap
cwi1p  inp      0 30f
cwi1n  inn      0 30f
cws1p  s1p      0 20f
cws1n  s1n      0 20f
cws2p  s2p      0 20f
cws2n  s2n      0 20f
cwf1   if1      0 40f
cwf2   if2      0 40f
cwr1   ir1      0 40f
cwr2   ir2      0 40f
cwfr   ifr      0 20f
cwrd   irefdac  0 20f
cwrb   irefbuf  0 40f
cwop   outp     0 30f
cwon   outn     0 30f
cjw1p  w1p      0 0.8p
cjw1n  w1n      0 0.8p
cjw2p  w2p      0 0.8p
cjw2n  w2n      0 0.8p

.option method=gear reltol=1e-4
.control
* Each margin is printed after its device's name, and each case ends with
* its worst device and the M1 tails' margin. Diodes of the bias
* distribution and the gate capacitors are left out, because they cannot
* leave saturation or need not be in it.
let case = 0
let overall = 1e6
set overall_device = none
set label = "FCODE 0, VCM - 30 mV"
repeat 4
  if case = 1
    alterparam shift=0.03
    set label = "FCODE 0, VCM + 30 mV"
    reset
  end
  if case = 2
    alterparam fbit=1
    set label = "FCODE 31, VCM + 30 mV"
    reset
  end
  if case = 3
    alterparam shift=-0.03
    set label = "FCODE 31, VCM - 30 mV"
    reset
  end
  op
  echo case $label
  let vcm_v = v(vcm)
  print vcm_v
  let worst = 1e6
  set worst_device = none

  * ------------------------------------------------------------------------
  * Sections
  * ------------------------------------------------------------------------
  foreach section xsec1 xsec2
    foreach device xmfl xmrl xmt xm1p xm1n xmxp xmxn xmgp xmgn
      echo $section $device
      let margin_mv = 1000 * (abs(@n.{$section}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$section}.{$device}.nsg13_lv_pmos[vdss]))
      print margin_mv
      if margin_mv < worst
        let worst = margin_mv
        set worst_device = "$section $device"
      end
    end
    foreach device xm2p xm2n xmrp xmrn xmdp xmdn xmkp xmkn xmsrp xmsrn xmsfp xmsfn
      echo $section $device
      let margin_mv = 1000 * (@n.{$section}.{$device}.nsg13_lv_nmos[vds] - @n.{$section}.{$device}.nsg13_lv_nmos[vdss])
      print margin_mv
      if margin_mv < worst
        let worst = margin_mv
        set worst_device = "$section $device"
      end
    end
  end

  * ------------------------------------------------------------------------
  * Common-mode loops
  * ------------------------------------------------------------------------
  foreach loop xcm1 xcm2
    foreach device xmct xmco xmci
      echo $loop $device
      let margin_mv = 1000 * (abs(@n.{$loop}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$loop}.{$device}.nsg13_lv_pmos[vdss]))
      print margin_mv
      if margin_mv < worst
        let worst = margin_mv
        set worst_device = "$loop $device"
      end
    end
    foreach device xmli xmlo xmw
      echo $loop $device
      let margin_mv = 1000 * (@n.{$loop}.{$device}.nsg13_lv_nmos[vds] - @n.{$loop}.{$device}.nsg13_lv_nmos[vdss])
      print margin_mv
      if margin_mv < worst
        let worst = margin_mv
        set worst_device = "$loop $device"
      end
    end
  end

  * ------------------------------------------------------------------------
  * Buffer, bias and DACs
  * ------------------------------------------------------------------------
  foreach device xmcp xmcn
    echo xbuf $device
    let margin_mv = 1000 * (abs(@n.xbuf.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbuf.{$device}.nsg13_lv_pmos[vdss]))
    print margin_mv
    if margin_mv < worst
      let worst = margin_mv
      set worst_device = "xbuf $device"
    end
  end
  foreach device xmp1 xmpc1 xmp2 xmpc2 xmp3 xmpc3
    echo xbias $device
    let margin_mv = 1000 * (abs(@n.xbias.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbias.{$device}.nsg13_lv_pmos[vdss]))
    print margin_mv
    if margin_mv < worst
      let worst = margin_mv
      set worst_device = "xbias $device"
    end
  end
  foreach device xmo1 xmb1 xmo2 xmb2 xmn2 xmc2
    echo xbias $device
    let margin_mv = 1000 * (@n.xbias.{$device}.nsg13_lv_nmos[vds] - @n.xbias.{$device}.nsg13_lv_nmos[vdss])
    print margin_mv
    if margin_mv < worst
      let worst = margin_mv
      set worst_device = "xbias $device"
    end
  end
  foreach dac xfdac xrdac
    foreach device xmo1 xmb1 xmo2 xmb2
      echo $dac $device
      let margin_mv = 1000 * (@n.{$dac}.{$device}.nsg13_lv_nmos[vds] - @n.{$dac}.{$device}.nsg13_lv_nmos[vdss])
      print margin_mv
      if margin_mv < worst
        let worst = margin_mv
        set worst_device = "$dac $device"
      end
    end
  end
  foreach device xmo3 xmb3 xmq1 xmq2 xmqb xmqo
    echo xfdac $device
    let margin_mv = 1000 * (@n.xfdac.{$device}.nsg13_lv_nmos[vds] - @n.xfdac.{$device}.nsg13_lv_nmos[vdss])
    print margin_mv
    if margin_mv < worst
      let worst = margin_mv
      set worst_device = "xfdac $device"
    end
  end

  * ------------------------------------------------------------------------
  * Worst device, M1 tails and well settings
  * ------------------------------------------------------------------------
  let tail_margin_mv = 1000 * (abs(@n.xsec1.xmt.nsg13_lv_pmos[vds]) - abs(@n.xsec1.xmt.nsg13_lv_pmos[vdss]))
  let tail2 = 1000 * (abs(@n.xsec2.xmt.nsg13_lv_pmos[vds]) - abs(@n.xsec2.xmt.nsg13_lv_pmos[vdss]))
  if tail2 < tail_margin_mv
    let tail_margin_mv = tail2
  end
  let worst_margin_mv = worst
  echo worst at $label: $worst_device
  print worst_margin_mv tail_margin_mv
  if worst < overall
    let overall = worst
    set overall_device = "$worst_device at $label"
  end
  let well_bias_mv = 1000 * (v(w1p) - v(g1p))
  let well2_bias_mv = 1000 * (v(w2p) - v(g2p))
  print well_bias_mv well2_bias_mv
  let case = case + 1
end
echo worst of all cases: $overall_device
.endc
.end
