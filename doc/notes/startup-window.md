# Start-up window against a fixed 10 uA

The start-up bench first judged the reference current against 10 uA within 25 % and VCM against 0.245 V within 50 mV at every corner. The constant-gm bias is meant to move: its current is 6.5 uA at ss, -20 C, 1.08 V and 15.9 uA at ff, 85 C, 1.32 V, and VCM follows the output sinks to 0.200 and 0.308 V there. A live bias failed the fixed window at ss and ff.

Fix: the nominal is now the operating point at the corner's own process, supply and temperature, found with the core held on by .nodeset, and it must itself carry at least 2 uA. After each ramp from zero the reference current must lie within 25 % of that nominal and VCM within 50 mV of it. A dead or stuck bias fails both windows, because its current is near zero.
