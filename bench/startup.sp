* Retlag bias start-up from supply ramps and from the dead state
* ============================================================================
* startup.sp - start-up from zero and from the dead state
* ============================================================================
.include ../cells/retlag_tap.spice
.param vdd=1.2
.param ramp=1u dead=0

* supply and reset codes (FCODE 16, RCODE 8), from zero or held at VDD
vsupply vdd 0 dc {vdd} pwl 0 {dead*vdd} {ramp} {vdd}
vf4 f4 0 dc {vdd} pwl 0 {dead*vdd} {ramp} {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vr3 r3 0 dc {vdd} pwl 0 {dead*vdd} {ramp} {vdd}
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

* dead state
* With dead=1 the transient starts from an operating point with the bias
* core and VCM held at the values of the state that ngspice's operating
* point once settled in at ss, -20 C, 1.08 V. With dead=0 every value is
* 0 V, which is what uic gives the ramps anyway, and .ic never reaches op.
.ic v(xdut.xbias.ngate)={dead*0.10} v(xdut.xbias.ncasc)={dead*0.10}
+ v(xdut.xbias.pgate)={dead*(vdd-0.25)} v(xdut.xbias.pcasc)={dead*(vdd-0.42)}
+ v(xdut.xbias.psrc1)={dead*(vdd-0.45)} v(xdut.xbias.psrc2)={dead*(vdd-0.23)}
+ v(xdut.xbias.mid)={dead*0.035} v(xdut.xbias.replica)={dead*0.12}
+ v(vcm)={dead*0.12}

.option method=gear reltol=1e-4
.control
* ----------------------------------------------------------------------------
* Nominal
* ----------------------------------------------------------------------------
* The operating point without any nodeset is the nominal. It must itself be
* alive (above 2 uA and 0.15 V), so a dead state cannot serve as its own
* reference. Every start must then end with the reference current within
* 25 % of it and VCM within 50 mV.
op
let iref_op_ua = 1e6 * abs(@n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids])
let vcm_op = v(vcm)
let alive = 0
if iref_op_ua gt 2
  if vcm_op gt 0.15
    let alive = 1
  end
end
print iref_op_ua vcm_op alive

* ----------------------------------------------------------------------------
* Fast ramp
* ----------------------------------------------------------------------------
* 1 us from zero, then 59 us to settle
save v(vcm) @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids]
tran 20n 60u 0 50n uic
meas tran iref_end avg @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids] from=59u to=60u
meas tran vcm_end find v(vcm) at=60u
let iref_ua = 1e6 * abs(iref_end)
let started = 0
if abs(iref_ua / op1.iref_op_ua - 1) lt 0.25
  if abs(vcm_end - op1.vcm_op) lt 0.05
    let started = op1.alive
  end
end
print started iref_ua vcm_end

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------
* 200 us from zero, then 20 us to settle
alterparam ramp=200u
reset
save v(vcm) @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids]
tran 50n 220u 0 200n uic
meas tran iref_end avg @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids] from=215u to=220u
meas tran vcm_end find v(vcm) at=220u
let iref_ua = 1e6 * abs(iref_end)
let started = 0
if abs(iref_ua / op1.iref_op_ua - 1) lt 0.25
  if abs(vcm_end - op1.vcm_op) lt 0.05
    let started = op1.alive
  end
end
print started iref_ua vcm_end

* ----------------------------------------------------------------------------
* Dead state
* ----------------------------------------------------------------------------
* supply at VDD throughout, the core released from the dead state at t = 0
alterparam ramp=1u
alterparam dead=1
reset
save v(vcm) @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids]
tran 20n 20u 0 50n
meas tran iref_start find @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids] at=0
meas tran iref_end avg @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids] from=19u to=20u
meas tran vcm_end find v(vcm) at=20u
let iref_dead_ua = 1e6 * abs(iref_start)
let iref_ua = 1e6 * abs(iref_end)
let started = 0
if abs(iref_ua / op1.iref_op_ua - 1) lt 0.25
  if abs(vcm_end - op1.vcm_op) lt 0.05
    let started = op1.alive
  end
end
print started iref_dead_ua iref_ua vcm_end
.endc
.end
