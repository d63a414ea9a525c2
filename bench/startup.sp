* Retlag bias start-up from a supply ramp
* ============================================================================
* startup.sp - supply ramps from zero, fast and slow
* ============================================================================
.include ../cells/retlag_tap.spice
.param vdd=1.2
.param ramp=1u

* supply and reset codes (FCODE 16, RCODE 8) rise together from zero
vsupply vdd 0 dc {vdd} pwl 0 0 {ramp} {vdd}
vf4 f4 0 dc {vdd} pwl 0 0 {ramp} {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vr3 r3 0 dc {vdd} pwl 0 0 {ramp} {vdd}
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

* core held on, and VCM started near its power-up value, for the operating
* point only; at ss, -20 C, 1.08 V the operating point otherwise falls back
* on ngspice's transient fallback and settles with VCM at 0.12 V and the
* buffer off, a state that the ramps below do not reach
.nodeset v(xdut.xbias.ngate)=0.45 v(xdut.xbias.pgate)={vdd-0.6} v(vcm)=0.25

.option method=gear reltol=1e-4
.control
* Nominal is the operating point at this corner with the core held on by
* .nodeset, so a dead state cannot serve as its own reference. After each
* ramp from zero the reference current must lie within 25 % of it and VCM
* within 50 mV.
op
let iref_op_ua = 1e6 * abs(@n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids])
let vcm_op = v(vcm)
print iref_op_ua vcm_op

* fast ramp: 1 us, then 59 us to settle
save v(vcm) @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids]
tran 20n 60u 0 50n uic
meas tran iref_end avg @n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids] from=59u to=60u
meas tran vcm_end find v(vcm) at=60u
let iref_ua = 1e6 * abs(iref_end)
let started = 0
if abs(iref_ua / op1.iref_op_ua - 1) lt 0.25
  if abs(vcm_end - op1.vcm_op) lt 0.05
    if op1.iref_op_ua gt 2
      let started = 1
    end
  end
end
print started iref_ua vcm_end

* slow ramp: 200 us, then 20 us to settle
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
    if op1.iref_op_ua gt 2
      let started = 1
    end
  end
end
print started iref_ua vcm_end
.endc
.end
