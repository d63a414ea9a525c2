# M1 tail out of saturation hot

The headroom bench prints the margin Vds - Vdsat of the M1 tail in each section beside that of the output-node devices. In the whole signoff run the tail margin is 201 mV at tt, -20 C but -62 mV at tt, 85 C, 1.2 V, and -99 to -135 mV at sf, ss and fs, 85 C, 1.08 V, with the input held at VCM. Hot, VCM and the section common mode rise (0.30 V and 0.31 to 0.35 V at tt, 85 C), the PMOS M1 pair needs more Vsg for the larger constant-gm current, and the tail, 160 um at L = 1 um, has no room left under the supply. The tail then no longer holds I01 against the input common mode, which adds to the hot f90 drift and to the common-mode rows.

Not fixed yet: a wider tail lowers its Vdsat by tens of millivolts only; a wider M1 pair at lower overdrive lowers Vsg but costs THD (design review finding DR5); a VCM that rises less hot takes margin from the output sinks, whose smallest margin is 64 mV. The case stays open in the pending list as tail_headroom.

Revised section: M1 now runs at an overdrive near 0.17 V on one tail of W 272 um, L = 4 um, and the headroom bench judges the tail in its row. The tail keeps its margin with the input at VCM, but hot at 1.08 V, FCODE 31 and VCM + 30 mV it keeps -76 mV at fs and -65 mV at ss (whole run, extracted sections). The raised VCM that gave the output sinks their margin at FCODE 31 took about 20 mV from the tail, so the case stays open under the headroom row.

Further attempts on the tail's margin, headroom bench at fs on the schematic, where the design as committed keeps -76 mV in the section 1 tail hot (FCODE 31, input at VCM + 30 mV; the loop mirror xmlo is lower still, at -113 mV, see the note on the well actuator range):

| attempt | change | tail margin at fs, 85 C | other effect |
|---|---|---|---|
| 1 | M1 at W 56 um, I01 unchanged, so the source-gate voltage falls | -44 mV | the trim fails at sf: RCODE 0 leaves the gain ratio 0.53 dB high |
| 2 | M1 at W 34 um with I01 up 18 % (the THD attempt) | -106 mV | THD 0.8 dB better |
| 3 | M1 at W 28 um with I01 up 41 % | -137 mV | THD 1.4 dB better, ss trims at RCODE 0 |

The tail's margin and THD pull against each other at 1.08 V (see the note on THD cold), and a wider pair leaves the RCODE range. The headroom row stays in the pending list.
