# Operating point settled in a state the part does not reach

With the buffer at 120 uA a side, the ac bench failed at ss, -20 C, 1.08 V with the input common mode 30 mV below VCM (extracted sections, FCODE 25, RCODE 3): section 1's gain read 0.005 and the bench stopped with "phase of -T never falls through -90 degrees". The ngspice log shows dynamic and true gmin stepping and source stepping failing, and the transient fallback of the operating point settling with VCM at 0.122 V, both sections' outputs near 0.24 and 0.38 V and the buffer outputs at 0.10 V, its current sources off.

The same deck with the supply and code pins ramped from zero over 1 us and run for 40 us settles with VCM at 0.2155 V and the buffer outputs at 0.687 V. The same operating point with `.nodeset v(vcm)=0.25` converges by dynamic gmin stepping to those same values. The state of the fallback is therefore one that the supply ramp does not reach. A core nodeset like the start-up bench's (ngate and pgate of the bias) did not help: the fallback again settled at VCM 0.122 V.

Fix: the fixture of the command benches starts VCM at 0.25 V for the operating point, and only there. The start-up bench ramps the supply from zero at every corner and judges the reference current and VCM in absolute windows, so a part that powered up into another state would still fail there.

The first whole run with the 120 uA buffer then failed bias_startup at ss: the start-up bench's own operating point, which names the nominal current and VCM that the ramps are judged against, fell back the same way despite its nodeset on the bias core, so its reference was the dead state. The start-up bench now starts VCM at 0.25 V too, beside the core nodeset. Rerun alone on the extracted sections, it starts at all five corners from both ramps, with no transient fallback in its logs, and CI's whole run passes the row.

## Revision 3

The VCM nodeset is gone from the command benches and from the startup bench. The state that the fallback settled in was the bias core still starting when the 10 us transient operating point ended. A start-up guard in the bias now starts the core within 3.3 us at every corner (design note on the dead state).
