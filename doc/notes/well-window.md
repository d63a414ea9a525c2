# Sensor wells' window short of the level span

The common-mode loop sets each well's DC through its feed resistor, and at 1.08 V the wells can reach from about 0.1 V to the loop's ceiling near 0.93 V, a window of about 0.83 V. Retlag design review, section 10, finding E1 had already put the window below the span that the crossings need.

The span was measured by an operating-point sweep of section 1 in the manner of the sensor bench, on a what-if copy of the first revision 3 cut with the ideal slope source of the design note on the ratio reference slope (schematic). The two ends are these:

| end | crossing | setting needed (well minus G) | well | common-mode error |
|---|---|---|---|---|
| floor | fs, -20 C | -530 mV | at its floor, 0.03 V | 8 to 28 mV |
| top | sf, 85 C, FCODE 31 | +150 to +218 mV | 0.92 to 1.0 V | -19 to -22 mV at 1.08 V |

That is about 0.75 V of setting. With the input common mode 30 mV either way and the FCODE range it becomes about 0.97 V of absolute well, against the window of about 0.83 V. Mx's size shifts the whole span, so no size centres it. In the same what-if sweep Mx at W 100 um and at W 50 um moved the setting 60 to 250 mV further forward and made the cold floor worse.

I02 was raised by about 20 % (xmsf from W 4 um to W 12 um), which lifts G and with it the setting by about 90 mV (at tt from -268 to -179 mV, same what-if sweep). That relieves the cold floor and costs the hot top at 1.08 V. Retlag Architecture, section 3.1 keeps I02 at revision 2's value, so this is a departure from it. Its effect on THD is in the design note on THD with the split wells.

With I02 raised and Mx at W 200 um the loop at fs, -20 C, 1.08 V, FCODE 0 still had no gain (-25.9 and -23.3 dB, no crossover, cmfb bench, schematic), so the cmfb_phase_margin row could not be shown there. Mx's width then placed the span (cmfb bench at all five corners, schematic, each width a copy of the cells):

| Mx width | fs, -20 C, FCODE 0 | ff, 85 C, 1.32 V, FCODE 31 |
|---|---|---|
| W 120 um | -28.8 dB, no crossover | 18.5 dB |
| W 150 um | -25.9 dB, no crossover | 14.5 dB |
| W 200 um | -25.9 dB, no crossover | 16.8 dB |
| W 300 um (kept) | 10.4 dB, 106 degrees | 1.6 dB, 147 degrees |
| W 400 um | 21.0 dB, 90 degrees | -3.9 dB, no crossover |

A wider Mx needs less forward setting, which lifts the cold floor and takes the hot top nearer VDD. At W 300 um every loop crossed over at every corner, and the two ends shared what is left of the window. Once the floating capacitor and the tail were resized for the drawn section's wiring, section 1's loop at ff, 85 C, 1.32 V, FCODE 31 fell to -0.4 dB with no crossover, while fs, -20 C, FCODE 0 rose to 14.5 dB (cmfb bench, schematic, at the commit that resized them), so cmfb_phase_margin stands in the pending list; a width between 200 and 300 um would share the window between the two ends again, and was not run.

The sensor bench over the 80 crossings (`make sensor`, schematic, as built) gives the setting from -473 mV (fs, -20 C, 1.32 V, FCODE 0) to +416 mV (sf, 85 C, 1.32 V, FCODE 31). The spare at the floor is under 20 % of the range at 29 crossings, the worst -36 % at fs, -20 C, 1.08 V, FCODE 0, VCM - 30 mV, and at the top under 20 % at 11 crossings, the worst 2.7 % at sf, 85 C, 1.08 V, FCODE 31, VCM + 30 mV. The common-mode error is within 5 mV at 57 crossings and reaches -42.4 mV at that top crossing and +10.0 mV at fs, -20 C. These crossings stay in the project's rows (headroom, cmfb_dc_gain, common_mode_flatness) with their figures.
