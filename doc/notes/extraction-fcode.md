# Extracted wiring moved the trim point

Once both sections used the drawn and extracted section, the trim point moved away from where the schematic put it. With the gate capacitor xmcp at W 54 um the ac bench at tt trimmed to FCODE 24, and with W 44 um to FCODE 9 and RCODE 3, so the slow or the fast corner would have run out of codes. The extracted wiring and junctions also lowered RCODE by about three codes against the schematic.

Fix: xmcp at W 48 um and the M1 tail at 85 uA with its sinks to match. The whole run on the extracted sections trims from FCODE 7 (ff) to 25 (ss) and RCODE 4 (ss) to 12 (ff), at least two codes from every end.
