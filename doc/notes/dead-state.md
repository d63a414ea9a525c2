# Dead state at ss, -20 C, 1.08 V

The first cut of revision 3 settled with its bias off at ss, -20 C, 1.08 V in 3 of the 4 cases of the sensor bench (schematic), with the reference current at 1e-6 uA and VCM at 0.122 V. The benches still started VCM at 0.25 V with a nodeset then (design note on the operating-point fallback), and the nodeset no longer helped.

The state is not a second DC solution. When gmin and source stepping fail, ngspice falls back to a transient operating point of 10 us and keeps the node voltages at its end. A transient of the tap from a supply step at ss, -20 C, 1.08 V (schematic) showed that the bias, with XMS1 as its only start-up device, took about 25 us to start. At 10 us ngate was still at 0.101 V and VCM at 0.122 V, so the fallback stopped the core half-started.

A start-up guard was added to the bias so that the core starts well inside those 10 us. XMSU pulls the guard node up weakly, XMSS pulls it down once ngate carries current, and XMSI, gated by the guard node, draws a few uA from pgate while the core is off. The PMOS mirrors then charge ncasc and the VCM replica at full strength. With the guard the core starts within 0.46 to 3.3 us at every corner. While the core runs, the guard leaks at most 5 nA, moves IREF by at most 0.16 % and VCM by at most 0.06 mV.

The guard was checked at 20 points on the schematic (five processes, -20 and 85 C, 1.08 and 1.32 V):

| check | result |
|---|---|
| operating point with a nodeset at the dead values | lands running at all 20 points |
| startup bench, from a fast ramp, a slow ramp and a release from the dead state | started = 1 at all 60 starts |

The startup figure is from `signoff sim signoff/retlag.toml startup --corner tt,ss,ff,sf,fs --schematic --samples 0 -j 2 --at temp=-20,85 --at vdd=1.08,1.32`. The bench takes its nominal from an operating point with no nodeset, which must itself be alive, and its third start holds the supply at VDD and releases the core from the node voltages of the dead state. The VCM nodeset is removed from the fixture of the command benches.
