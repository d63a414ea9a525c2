# THD short of -40 dBc with the split wells

The split and bootstrapped sensor wells raise each section's flat gain, and THD at 2 MHz misses the -40 dBc limit at every process tried. The section as built gives -38.6 dBc at tt, -34.6 dBc at sf and -34.5 dBc at ss (thd bench, schematic, codes trimmed by the bench, `signoff sim signoff/retlag.toml thd --corner C --schematic --samples 0`).

M2 sets the cold harmonic (Retlag Architecture, section 3.1). At sf, -20 C, 1.08 V with 50 mV peak differential at 2 MHz, M2's current swings by 95 to 117 % of its bias peak to peak (sensor bench, first cut). That swing goes as the input over M2's overdrive, so the levers are M2's overdrive and M1's, and both meet the level budget. A higher Vgs2 raises G, each mV of Vgs2 moves the wells' setting by about 5 mV (Retlag design review, section 8.8), and the wells' window is already short of the span (design note on the sensor wells' window). A smaller M2 at the same current leaves too little gm2 for the f90, and more I02 at the same M2 takes the trim out of its RCODE range.

The attempts were each run on a copy of the cells, on the thd bench on the schematic with the codes trimmed by the bench (figures in dBc):

| attempt | change | tt | sf | ss | note |
|---|---|---|---|---|---|
| first cut | M1 W 80 um, M2 W 20 um, L 3 um, I02 about 34 uA | -39.2 | -34.5 | -34.4 | noise 180 uVrms at tt |
| 1 | M1 W 60 um, for a higher overdrive | not recorded | -35.4 | -35.3 | RCODE 14 of 15 at sf and ss |
| 1b | M1 W 60 um with the tail raised 10 % | -40.0 | -35.3 | -20.6 | ss trims at FCODE 22 and clips, noise 180 uVrms at tt and 189 uVrms at ss, 85 C |
| 2 | M2 W 12 um for a higher overdrive, M1 W 45 to 60 um | trim out of range | | | FCODE 31 or RCODE 0, gm2 too low for the f90 |
| 3 | I02 1.3 times with M2 W 15 um, L 3 um (gm2 held) | -39.2 | -35.7 | -23.6 | ss trims at FCODE 25 |
| 4 | I02 40 % up with M2 W 20 um (xmsf W 16 um) | trim out of range | | | RCODE out of range at tt, ff and fs |
| as built | I02 20 % up (xmsf W 12 um) | -38.6 | -34.6 | -34.5 | |

Attempt 1b reaches the limit at tt only, and its ss trim clips. Attempt 3 gains about 1 dB at sf and loses ss, which trims at FCODE 25. The section as built, with the I02 rise kept for the wells' cold floor, lies within 0.1 dB of the first cut at sf and ss and 0.6 dB worse at tt.

The wells were split for noise, which the first cut meets at 180 uVrms at tt (noise bench, schematic) and attempt 1b at 189 uVrms at ss, 85 C, against 200 uVrms. The same higher section gain raises M2's swing and section 2's input, so noise and THD pull against each other. Retlag Architecture, section 3.1 puts the two noise rows first where both cannot be met. THD therefore stays in the pending list with its whole-run figure, these attempts and this analysis. Revision 2's record is the design note on cold THD.
