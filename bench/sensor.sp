* Retlag sensor and level actuator of section 1
* ============================================================================
* sensor.sp - sensor, multiplier, output node and well setting
* ============================================================================
* The tap is assembled from its blocks as in retlag_tap. The wells of
* section 1 reach their loop through rclosep and rclosen, and a forcing source
* reaches them through rforcep and rforcen, so the same deck runs closed and
* then holds both wells at each end of the loop's range.
.param vdd=1.2
.param fbit=0 shift=-30 rclose=1m rforce=1t wellv=0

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

* differential source, common mode shifted off VCM (mV), own resistance
ecm    cmref  0      vcm   0 1
vcmoff cmshift cmref dc {shift*1e-3}
vsig   sig    0      dc 0 ac 1 sin(0 50m 2meg)
esp    sp     cmshift sig  0 0.5
esn    sn     cmshift sig  0 -0.5
rsp    sp     inp    1k
rsn    sn     inn    1k

* blocks, joined as in retlag_tap
xbias  vdd 0 vcm irefdac irefbuf bias
xfdac  vdd 0 irefdac f0 f1 f2 f3 f4 if1 if2 ifr freq_dac
xrdac  vdd 0 ifr r0 r1 r2 r3 ir1 ir2 ratio_dac
xsec1  vdd 0 inp inn s1p s1n g1p g1n d1p d1n w1p w1n if1 ir1 allpass
xcm1   vdd 0 inp inn s1p s1n l1p l1n if1 cmfb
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

* loop or forced wells
rclosep l1p     w1p {rclose}
rclosen l1n     w1n {rclose}
vforce  wforce  0   dc {wellv}
rforcep wforce  w1p {rforce}
rforcen wforce  w1n {rforce}

.option method=gear reltol=1e-4
.control
option noinit
* Every figure is printed under a name that ends in its FCODE and its input
* common-mode offset, for example setting_mv_f31_plus.
foreach fbit 0 1
  foreach shift -30 30
    if $fbit = 1
      set fname = f31
    else
      set fname = f0
    end
    if $shift < 0
      set case = {$fname}_minus
    else
      set case = {$fname}_plus
    end
    alterparam fbit=$fbit
    alterparam shift=$shift
    alterparam rclose=1m
    alterparam rforce=1t
    alterparam wellv=0
    reset
    save vdd inp inn g1p g1n d1p w1p w1n s1p s1n xcm1.level vcm @n.xsec1.xm2p.nsg13_lv_nmos[ids]

    * ------------------------------------------------------------------------
    * Loop closed
    * ------------------------------------------------------------------------
    op
    set closed = $curplot
    echo case $case
    let vcm_v_{$case} = v(vcm)
    let level_v_{$case} = v(xcm1.level)
    let setting_mv_{$case} = 1000 * (v(w1p) - v(g1p))
    let cm_error_mv_{$case} = 500 * (v(s1p) + v(s1n) - v(inp) - v(inn))
    print vcm_v_{$case} level_v_{$case} setting_mv_{$case} cm_error_mv_{$case}

    * The pull-up is a resistor, so the top of LEVEL's range is VDD itself.
    * The bottom is xmw at Vdsat + 50 mV.
    let ceiling = v(vdd)
    let floor = @n.xcm1.xmw.nsg13_lv_nmos[vdss] + 0.05
    let span = ceiling - floor
    let top_spare_mv_{$case} = 1000 * (ceiling - v(xcm1.level))
    let bottom_spare_mv_{$case} = 1000 * (v(xcm1.level) - floor)
    let top_spare_pct_{$case} = 100 * (ceiling - v(xcm1.level)) / span
    let bottom_spare_pct_{$case} = 100 * (v(xcm1.level) - floor) / span
    print top_spare_mv_{$case} bottom_spare_mv_{$case} top_spare_pct_{$case} bottom_spare_pct_{$case}

    * output node, every conductance on OUTP of section 1
    let gm2 = @n.xsec1.xm2p.nsg13_lv_nmos[gm]
    let g_sense = 1 / @n.xcm1.xrop.nr1[r_ac] + 1 / @n.xcm2.xrip.nr1[r_ac]
    let g_devices = @n.xsec1.xm1p.nsg13_lv_pmos[gds] + @n.xsec1.xm2p.nsg13_lv_nmos[gds] + @n.xsec1.xmkp.nsg13_lv_nmos[gds] + @n.xsec1.xmsrp.nsg13_lv_nmos[gds] + @n.xsec1.xmsfp.nsg13_lv_nmos[gds]
    let g_junctions = @n.xsec1.xm1p.nsg13_lv_pmos[gjd] + @n.xsec1.xmkp.nsg13_lv_nmos[gjd] + @n.xsec1.xmsrp.nsg13_lv_nmos[gjd] + @n.xsec1.xmsfp.nsg13_lv_nmos[gjd] + @n.xsec1.xmcp.nsg13_lv_nmos[gjd] + @n.xsec1.xmcp.nsg13_lv_nmos[gjs]
    let gm2_us_{$case} = 1e6 * gm2
    let g_o_us_{$case} = 1e6 * (g_sense + g_devices + g_junctions)
    let g_o_share_{$case} = (g_sense + g_devices + g_junctions) / gm2
    print gm2_us_{$case} g_o_us_{$case} g_o_share_{$case}

    * sensor pole
    let gmx = @n.xsec1.xmxp.nsg13_lv_pmos[gm]
    let cfloat = abs(@n.xsec1.xm2p.nsg13_lv_nmos[cgs]) + abs(@n.xsec1.xmcp.nsg13_lv_nmos[cgg])
    let sensor_pole_mhz_{$case} = 1e-6 * gmx / (2 * pi * cfloat)
    print sensor_pole_mhz_{$case}

    * closed-loop currents of section 1, every device but the capacitors
    foreach device xmbf xmbr xmfl xmrl xmt xm1p xm1n xmxp xmxn xmgp xmgn
      let closed_{$device} = abs(@n.xsec1.{$device}.nsg13_lv_pmos[ids])
    end
    foreach device xmnf xmnr xm2p xm2n xmrp xmrn xmdp xmdn xmkp xmkn xmsrp xmsrn xmsfp xmsfn
      let closed_{$device} = abs(@n.xsec1.{$device}.nsg13_lv_nmos[ids])
    end
    let i2_bias = @n.xsec1.xm2p.nsg13_lv_nmos[ids]

    * ------------------------------------------------------------------------
    * Follower, wells, flat gain and K_eff
    * ------------------------------------------------------------------------
    * Points at 1, 3 and 5 MHz. The AC currents of Mx and of its copy are
    * taken from each device's operating-point conductances and capacitances
    * with its AC terminal voltages, because the devices sit inside allpass
    * and cannot be probed. K_eff takes the copy's gate-driven current, as
    * the section model does, since the copy's gds is counted in g_o;
    * keff_total adds the copy's drain term.
    ac lin 3 1meg 5meg
    let k_{$case} = mag((v(w1p) - v(w1n)) / (v(g1p) - v(g1n)))[0]
    let a_x_{$case} = mag((v(g1p) - v(g1n)) / (v(inp) - v(inn)))[0]
    let flat_gain_{$case} = mag((v(s1p) - v(s1n)) / (v(inp) - v(inn)))[0]
    print k_{$case} a_x_{$case} flat_gain_{$case}

    let w = 2 * pi * frequency
    let vd = v(d1p)
    let vg = v(inp)
    let vs = v(g1p)
    let vb = v(w1p)
    let ix = @n.xsec1.xmxp.nsg13_lv_pmos[gm] * (vg - vs) + @n.xsec1.xmxp.nsg13_lv_pmos[gds] * (vd - vs) + @n.xsec1.xmxp.nsg13_lv_pmos[gmb] * (vb - vs)
    let ix = ix + j(w) * (@n.xsec1.xmxp.nsg13_lv_pmos[cdd] * vd - @n.xsec1.xmxp.nsg13_lv_pmos[cdg] * vg - @n.xsec1.xmxp.nsg13_lv_pmos[cds] * vs - @n.xsec1.xmxp.nsg13_lv_pmos[cdb] * vb)
    let ix = ix + j(w) * (@n.xsec1.xmxp.nsg13_lv_pmos[cjd] * (vd - vb) + @n.xsec1.xmxp.nsg13_lv_pmos[cgdol] * (vd - vg))
    let vd = v(s1p)
    let vg = v(d1p)
    let ik = (@n.xsec1.xmkp.nsg13_lv_nmos[gm] - j(w) * (@n.xsec1.xmkp.nsg13_lv_nmos[cdg] + @n.xsec1.xmkp.nsg13_lv_nmos[cgdol])) * vg
    let ik_drain = (@n.xsec1.xmkp.nsg13_lv_nmos[gds] + j(w) * (@n.xsec1.xmkp.nsg13_lv_nmos[cdd] + @n.xsec1.xmkp.nsg13_lv_nmos[cjd] + @n.xsec1.xmkp.nsg13_lv_nmos[cgdol])) * vd
    let keff_{$case} = mag(-ik / ix)[2]
    let keff_phase_deg_{$case} = 180 / pi * ph(-ik / ix)[2]
    let keff_total_{$case} = mag(-(ik + ik_drain) / ix)[2]
    print keff_{$case} keff_phase_deg_{$case} keff_total_{$case}

    * ------------------------------------------------------------------------
    * M2 current swing, 2 MHz at 50 mV peak differential
    * ------------------------------------------------------------------------
    tran 1n 1.5u 0 1n
    let i2 = @n.xsec1.xm2p.nsg13_lv_nmos[ids]
    meas tran i2_high max i2 from=0.5u to=1.5u
    meas tran i2_low min i2 from=0.5u to=1.5u
    let m2_swing_pct_{$case} = 100 * (i2_high - i2_low) / {$closed}.i2_bias
    print m2_swing_pct_{$case}

    * ------------------------------------------------------------------------
    * Wells held at each end of the loop's range
    * ------------------------------------------------------------------------
    * The largest current change of section 1 against the loop closed is
    * printed, with the device that makes it.
    let bottom_v = {$closed}.floor
    let top_v = {$closed}.ceiling
    set bottom_value = "$&bottom_v"
    set top_value = "$&top_v"
    foreach held 0 1
      if $held = 0
        set end = bottom
        alterparam wellv=$bottom_value
      else
        set end = top
        alterparam wellv=$top_value
      end
      alterparam rclose=1t
      alterparam rforce=1m
      reset
      op
      let worst = 0
      set worst_device = none
      foreach device xmbf xmbr xmfl xmrl xmt xm1p xm1n xmxp xmxn xmgp xmgn
        let change = 100 * (abs(@n.xsec1.{$device}.nsg13_lv_pmos[ids]) / {$closed}.closed_{$device} - 1)
        if abs(change) > abs(worst)
          let worst = change
          set worst_device = $device
        end
      end
      foreach device xmnf xmnr xm2p xm2n xmrp xmrn xmdp xmdn xmkp xmkn xmsrp xmsrn xmsfp xmsfn
        let change = 100 * (abs(@n.xsec1.{$device}.nsg13_lv_nmos[ids]) / {$closed}.closed_{$device} - 1)
        if abs(change) > abs(worst)
          let worst = change
          set worst_device = $device
        end
      end
      let mx_change = 100 * (abs(@n.xsec1.xmxp.nsg13_lv_pmos[ids]) / {$closed}.closed_xmxp - 1)
      let current_change_pct_{$end}_{$case} = worst
      let mx_change_pct_{$end}_{$case} = mx_change
      let output_shift_mv_{$end}_{$case} = 500 * (v(s1p) + v(s1n)) - 500 * ({$closed}.v(s1p) + {$closed}.v(s1n))
      echo well at $end, largest change in xsec1 $worst_device
      print current_change_pct_{$end}_{$case} mx_change_pct_{$end}_{$case} output_shift_mv_{$end}_{$case}
    end
  end
end
.endc
.end
