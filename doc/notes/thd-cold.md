# THD short of -40 dBc cold at sf and ss

The whole run on the extracted sections gives -39.4 dBc at sf and -39.7 dBc at ss, both -20 C, 1.08 V (thd bench). The schematic gives -38.3 and -38.5 dBc there.

Cause, from a copy of the thd deck at sf that writes each stage's differential output (schematic, codes held at the trimmed FCODE 9, RCODE 10): section 1 alone reaches -40.4 dBc of third harmonic on its 50 mV input, and section 2 takes the tap to -38.3 dBc. Even harmonics stay below -150 dBc. With the codes held, M1 at W 80 um gave -37.4 dBc at section 1's output and M1 at W 20 um gave -43.1 dBc, while Mx at W 200 um left it at -40.5 dBc, so the M1 pair is the source. Cold, the constant-gm reference holds gm1, so M1's overdrive falls as its mobility rises. The section's flat gain of 0.5 is the difference of M1's current and the follower path, which raises M1's third harmonic against the fundamental.

Three attempts, each on a copy of the cells, trimmed by the bench (thd bench on the schematic; tail margin from the headroom bench at fs):

| attempt | change | THD sf / ss | cost |
|---|---|---|---|
| 1 | M1 W 34 um with I01 raised 18 % (tail W 320 um, output sinks W 80 um), gm1 near its old value | -39.1 / -39.3 dBc | the M1 tail margin at fs, 85 C falls from -76 to -106 mV; the sf trim moves from RCODE 10 to 7; f90_trimmed at tt rises to 2.08 % (ac bench, section 1 at 5.104 MHz) |
| 2 | M1 W 28 um with I01 raised 41 % (tail W 384 um, output sinks W 96 um) | -39.7 / -40.3 dBc | ss trims at RCODE 0 with its gain ratio 0.40 dB off target; tail margin -137 mV at fs, 85 C |
| 3 | ideal bootstrapped Mx wells (a voltage source per side, a what-if) with M1 at W 64 um | -34.0 / -34.1 dBc | a larger gm1 balances the higher follower gain, and its distortion grows with it |

None was kept. THD and the M1 tail's margin pull against each other at 1.08 V: the overdrive that makes M1 linear cold is the source-gate voltage that the tail lacks hot (see the note on tail headroom). Attempt 1 is the nearest: it gains 0.8 dB on the schematic and would place the extracted figure near the limit, but it loses RCODE range, f90 accuracy and 30 mV more of tail margin. The row stays in the pending list with -39.4 dBc (whole run).

Revision 3 splits the sensor wells, and its THD attempts are in the design note on THD with the split wells.
