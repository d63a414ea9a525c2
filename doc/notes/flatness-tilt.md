# Flatness at the flatness limit at ff, hot, and ss, cold

The whole run on the extracted sections gave a flatness of 0.41 dB at ff, 85 C, 1.32 V against the 0.4 dB limit, and the schematic gave 0.41 dB at ss, -20 C, 1.08 V.

Cause: the trim leaves the tap flat at 1.2 V and 27 C (0.05 dB at ff on the extracted sections), but with the codes held the low frequencies rise against the high ones at both temperature ends. At ff, 85 C, 1.32 V the tap falls from -10.82 dB at 0.2 MHz to -11.64 dB at 15 MHz (extracted, ac bench), and at ss, -20 C, 1.08 V from -10.62 to -11.44 dB (schematic). Both tilt the same way by about 0.8 dB, and half of that is the limit. One RCODE step moves the trimmed gain ratio of 200 kHz to 10 MHz by 0.30 to 0.33 dB (ff, ss and tt, ac bench), so the ratio lands anywhere within 0.15 dB of its target.

Attempts on the trim's ratio target, ac bench (ff on the extracted sections, the others on the schematic):

| attempt | ratio target | ff (85 C, 1.32 V) | ss (-20 C, 1.08 V) | tt | sf, fs |
|---|---|---|---|---|---|
| 0 | 0 dB | 0.410 dB (RCODE 12) | 0.411 dB (RCODE 7) | 0.052 dB | not run |
| 1 | -0.2 dB | 0.410 dB (RCODE 12 stays nearest) | 0.210 dB (RCODE 6) | 0.052 dB | 0.205, 0.142 dB |
| 2 | -0.3 dB | 0.264 dB (RCODE 11) | 0.210 dB | 0.211 dB | not run |
| 3 | -0.3 dB, with the whole buffer lag in the phase target (see the note on the trim yield) | 0.241 dB (whole run) | 0.210 dB | 0.199 dB (whole run) | 0.036, 0.055 dB |

Kept: attempt 3. A target of -0.3 dB sits near the middle of the tilt, so the trimmed ratio of -0.45 to -0.15 dB at 27 C turns into about +0.35 to +0.65 dB at the ends, and the tap at tt, trimmed at its own conditions, keeps about 0.2 dB. The common-mode flatness moves with it (0.93 to 0.84 dB at ss, 0.72 to 0.58 dB at tt on the schematic), but stays over the limit.

The whole run on the extracted sections with attempt 3 and the buffer at 120 uA a side gives a flatness of 0.199 dB at tt and at most 0.241 dB (ff), so the row is met at every corner.

## Revision 3

On the revision 3 section the -0.3 dB target left the tap over the limit at ss and ff, so the ratio target (RATIO_TARGET_DB in `retlag/trim.py`) was set to -0.5 dB. The ac bench on the schematic gave these flatness figures with the ratio reference at NC 1.5 (design note on the ratio reference slope):

| ratio target | frequency DAC | I02 | flatness |
|---|---|---|---|
| -0.3 dB | 43 units | first cut | 0.495 dB at ss, 0.426 dB at ff |
| -0.5 dB | 43 units | first cut | within 0.28 dB |
| -0.5 dB | 58 units (design note on the FCODE step) | first cut | 0.44 to 0.65 dB at ss, trimmed at RCODE 1 to 2 |
| -0.5 dB | 58 units | about 20 % up (design note on the sensor wells' window) | within 0.26 dB |

The -0.5 dB target was kept then, with the 58-unit DAC and I02 raised by about 20 %. Targets of -0.4 and -0.6 dB on the 58-unit DAC before the I02 rise gave 0.44 and 0.65 dB (ac bench, schematic). With Mx then widened to W 300 um for the loop (design note on the sensor wells' window) the same bench gave 0.27 dB at worst (ss).

The common-mode flatness, the tap's flatness with the input 30 mV off VCM, stays over its 0.4 dB limit through all of these. Its worst figure on the same runs was 0.89 dB (NC 1.5, -0.3 dB), 0.99 dB (NC 2), 0.75 dB (NC 1), 0.84, 0.81 and 0.83 dB (targets -0.4, -0.5 and -0.6 dB), 0.88 dB (I02 raised) and 0.75 dB (Mx at W 300 um). A 30 mV step moves the output node's voltage and with it the sinks' and the copy's currents through their output conductance, 12 to 20 % of gm2 (sensor bench), so gm2 and K_eff, and with them the gain ratio, move with the common mode.

## Fast corner at the cold end

The row flatness_crossings judges the same ripple at 1.08 and 1.32 V and -20 and 85 C at tt, ss and ff. On the circuit of 8b98c5e the ac bench gave 0.417 dB at ff, -20 C, 1.32 V with the trimmed codes (FCODE 5, RCODE 10) held. With mismatch, 7 of 10 samples trimmed at ff missed there, by up to 0.55 dB.

Cause, from the ac bench at the 20 ends of the five corners and from a copy of the model bench set to the trimmed codes: with the codes held the tap's gain ratio of 200 kHz to 10 MHz rises at every end except ff cold, where it falls (by 0.05 dB at 1.08 V and 0.19 dB at 1.32 V from its value at 27 C). Two things in the ratio reference put ff there.

- The trim sets RCODE at the FCODE of its first search and then revisits FCODE, which moved by 3 codes at ff and 6 at ss. I01 scaled with FCODE like every other section current, but gm1 grows faster with current than gm2, so the gain ratio moved by 0.044 dB a code at ff, 0.030 at tt and 0.019 at ss. The revisit left ff at -0.62 dB against the -0.5 dB target and ss at -0.21 dB.
- A Vgs/R unit of the mix follows Vth/R while I_REF follows about 1/R^2, so the Vgs/R share of the mix was 7.4 % at ff and 10.3 % at ss (27 C, operating point of the ac bench). I01 therefore rose faster with temperature at ff. From 27 to -20 C, gm1/gm2 fell by 1.5 % at ff (1.32 V) and rose by 0.7 % at ss (1.08 V).

Attempts, each on a what-if copy of the tap with real devices, ac bench at the 20 supply and temperature ends of the five corners (both sections extracted):

| attempt | change | worst flatness | ff, -20 C, 1.32 V | ff trim ratio |
|---|---|---|---|---|
| 0 | design as it was | 0.417 dB (ff, -20 C, 1.32 V) | 0.417 dB | -0.62 dB |
| 1 | ratio array offset of 41 units, diode at 16.9 units | 0.414 dB (ff, 85 C, 1.08 V) | 0.245 dB | -0.32 dB |
| 2 | NC of 1.75 | 0.475 dB (ss, -20 C, 1.08 V) | 0.381 dB | -0.64 dB |
| 3 | attempts 1 and 2 | 0.343 dB (ss, -20 C, 1.08 V) | 0.233 dB | -0.38 dB |
| 4 | attempt 3 with an RCODE step of 1/96 of I_F (offset 87) | 0.360 dB (ss, -20 C, 1.08 V) | 0.352 dB | -0.61 dB |
| 5 | attempt 3 with the ratio target at -0.45 dB (kept) | 0.343 dB (ss, -20 C, 1.08 V) | 0.233 dB | -0.38 dB |

Attempt 1 holds the ratio within 0.005 dB a code through the revisit, but ff then landed on the other RCODE of the step, 0.18 dB above its target, and the hot end went over. Attempt 2 lowers I01's slope by about 0.01 %/K (0.47 %/K at tt), which takes out the cold fall at ff, and raised ss, -20 C to 0.475 dB where ss still landed 0.29 dB high. Attempt 4 lands closer to the target but leaves ss three codes from the bottom of the RCODE range, and it was not kept.

The ac bench between the ends (0, 55 and 70 C at 1.08 and 1.32 V, and 55 C at 1.2 V) found one more miss on the copy of attempt 3. At sf the gain ratio falls from 27 to 55 C and rises again towards 85 C, and sf trimmed to RCODE 4 (-0.68 dB), whose reading at the first FCODE lay 0.21 dB below the -0.5 dB target against 0.22 dB above it for RCODE 5. The flatness was 0.507 dB at sf, 55 C, 1.32 V and 0.432 dB at 70 C, 1.32 V, against 0.222 dB at 55 C, 1.2 V on the design as it was (sf at RCODE 5). Attempt 5 moves the target to -0.45 dB, the middle of the landings that keep each process within the limit over its ends, so sf trims to RCODE 5 (-0.27 dB) and every other process keeps the codes of attempt 3. At sf its flatness is at most 0.276 dB over -20, 27, 55, 70 and 85 C at 1.08, 1.2 and 1.32 V, and the other four processes stay within 0.294 dB between their ends (copy of attempt 3, whose codes they share).

With mismatch, 10 samples trimmed at ff on the copies of attempts 3 and 4 each left one sample over the limit at ff, -20 C, 1.32 V (0.464 and 0.452 dB), and none at the other three ends of ff. These samples were not run again with the target of attempt 5. On the copy of attempt 3, trim_yield at ss was 39 of 40 (one sample with its two sections 3.5 % apart), thd -34.64 dBc at ss and -34.73 dBc at sf, and noise 200.4 uVrms at tt and 211.0 uVrms at ss, 85 C, 1.08 V. Every operating point of these runs had its reference current between 6.5 and 15.9 uA and VCM between 0.21 and 0.33 V.

Kept: attempt 5, in `cells/freq_dac.spice` and `retlag/trim.py`. The whole run at 9ced0f4 gives a flatness of at most 0.343 dB at the ends of tt, ss and ff (ss, -20 C, 1.08 V), 0.233 dB at ff, -20 C, 1.32 V and 0.243 dB at sf, -20 C, 1.08 V. Against the whole run at 4b77b75, f90_drift went from 2.72 to 2.43 %, common_mode_flatness from 0.790 to 0.745 dB, thd from -34.6 dBc to -34.61 dBc (sf) and -34.64 dBc (ss), noise from 200.2 to 200.4 uVrms at tt and from 208.0 to 211.0 uVrms at ss, 85 C, function_typical from 2.17 to 2.26 degrees (tt trims 0.09 degrees nearer its phase target), function_corners from 4.72 to 4.17 degrees, and trim_yield from 40 to 39 of 40. The whole run of attempt 3 at aca2f2a gave the same figures but at sf. The share of Vgs/R still depends on process, so the tilt at ff spans about 1 dB between its temperature ends, and the landing of the 0.4 dB RCODE step decides how close its ends come to the limit.
