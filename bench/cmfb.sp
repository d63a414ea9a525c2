* Retlag common-mode loop gain, both sections
* ============================================================================
* cmfb.sp - common-mode loop gain by voltage injection
* ============================================================================
* The tap is assembled from its blocks as in retlag_tap, with its estimated
* wire loads and well junctions, and a series source between each section
* output and its own loop's output sense. The section output is a follower
* (about 3 kOhm) and the sense input is 400 kOhm a side, so voltage injection
* alone is accurate to about 1 percent in gain.
.param vdd=1.2
.param fbit=0 loop1=1 loop2=0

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

* source at VCM through its own resistance
ecm cmref 0 vcm 0 1
rsp cmref inp 1k
rsn cmref inn 1k

* blocks, joined as in retlag_tap
xbias  vdd 0 vcm irefdac irefbuf bias
xfdac  vdd 0 irefdac f0 f1 f2 f3 f4 if1 if2 ifr freq_dac
xrdac  vdd 0 ifr r0 r1 r2 r3 ir1 ir2 ratio_dac
xsec1  vdd 0 inp inn s1p s1n g1p g1n d1p d1n w1p w1n if1 ir1 allpass
xcm1   vdd 0 inp inn k1p k1n w1p w1n if1 cmfb
xsec2  vdd 0 s1p s1n s2p s2n g2p g2n d2p d2n w2p w2n if2 ir2 allpass
xcm2   vdd 0 s1p s1n k2p k2n w2p w2n if2 cmfb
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

* common-mode injection, one loop at a time
vk1p k1p s1p dc 0 ac {loop1}
vk1n k1n s1n dc 0 ac {loop1}
vk2p k2p s2p dc 0 ac {loop2}
vk2n k2n s2n dc 0 ac {loop2}

.option method=gear reltol=1e-4
.control
* The R_w C_b pole of the wells sits near 10 kHz or below, so the sweep
* starts at 1 Hz and the DC gain is read at its first point. A loop whose
* gain never falls through 0 dB fails its margin measurement, which voids
* the run, so it never passes the margin row.
foreach fbit 0 1
  foreach loop 1 2
    alterparam fbit=$fbit
    if $loop = 1
      alterparam loop1=1
      alterparam loop2=0
    else
      alterparam loop1=0
      alterparam loop2=1
    end
    reset
    save vcm s1p k1p s2p k2p
    if $fbit = 1
      echo loop $loop, FCODE 31
    else
      echo loop $loop, FCODE 0
    end
    op
    let vcm_v = v(vcm)
    print vcm_v
    ac dec 40 1 2g
    let loop_gain = -v(s{$loop}p) / v(k{$loop}p)
    let gain_db = db(loop_gain)
    let last = length(gain_db) - 1
    let dc_gain_db = gain_db[0]
    print dc_gain_db
    if gain_db[0] <= 0 or gain_db[last] >= 0
      echo no crossover of 0 dB, so the margin measurement below fails
    end

    * A loop with positive feedback at DC starts at -180 degrees, so its
    * margin reads near zero instead of near 360.
    let phase = 180 / pi * cph(loop_gain)
    if phase[0] > 90
      let phase = phase - 360
    end
    meas ac ugf_first when gain_db=0 fall=1
    meas ac ugf_last when gain_db=0 fall=last
    meas ac lag_first find phase at=ugf_first
    meas ac lag_last find phase at=ugf_last
    let pm_deg = 180 + lag_first
    let ugf_hz = ugf_first
    if lag_last < lag_first
      let pm_deg = 180 + lag_last
      let ugf_hz = ugf_last
    end
    print pm_deg ugf_hz
  end
end
.endc
.end
