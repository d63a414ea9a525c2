# Sensor wells' window short of the level span

The common-mode loop sets each well's DC through its feed resistor, and at 1.08 V the wells can reach from about 0.1 V to the loop's ceiling near 0.93 V, a window of about 0.83 V. Retlag design review, section 10, finding E1 had already put the window below the span that the crossings need.

The span was measured by an operating-point sweep of section 1 in the manner of the sensor bench, on a what-if copy of the first revision 3 cut with the ideal slope source of the design note on the ratio reference slope (schematic). The two ends are these:

| end | crossing | setting needed (well minus G) | well | common-mode error |
|---|---|---|---|---|
| floor | fs, -20 C | -530 mV | at its floor, 0.03 V | 8 to 28 mV |
| top | sf, 85 C, FCODE 31 | +150 to +218 mV | 0.92 to 1.0 V | -19 to -22 mV at 1.08 V |

That is about 0.75 V of setting. With the input common mode 30 mV either way and the FCODE range it becomes about 0.97 V of absolute well, against the window of about 0.83 V. Mx's size shifts the whole span, so no size centres it. In the same what-if sweep Mx at W 100 um and at W 50 um moved the setting 60 to 250 mV further forward and made the cold floor worse, and W 200 um is kept.

I02 was raised by about 20 % (xmsf from W 4 um to W 12 um), which lifts G and with it the setting by about 90 mV (at tt from -268 to -179 mV, same what-if sweep). That relieves the cold floor and costs the hot top at 1.08 V. Retlag Architecture, section 3.1 keeps I02 at revision 2's value, so this is a departure from it. Its effect on THD is in the design note on THD with the split wells.

The crossings at the two ends stay out of reach, fs at -20 C at the floor and sf at 85 C, 1.08 V, FCODE 31 at the top, and the I02 rise brings the floor crossings nearer the window and takes the top ones further from it. The final setting, spare and common-mode error of the section as built at every crossing come from the sensor bench over the crossings (`make sensor`). These crossings stay in the project's rows with their figures.
