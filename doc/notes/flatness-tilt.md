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

On the revision 3 section the -0.3 dB target left the tap over the limit at ss and ff, so the ratio target (RATIO_TARGET_DB in `retlag/trim.py`) is now -0.5 dB. The ac bench on the schematic gave these flatness figures with the ratio reference at NC 1.5 (design note on the ratio reference slope):

| ratio target | frequency DAC | I02 | flatness |
|---|---|---|---|
| -0.3 dB | 43 units | first cut | 0.495 dB at ss, 0.426 dB at ff |
| -0.5 dB | 43 units | first cut | within 0.28 dB |
| -0.5 dB | 58 units (design note on the FCODE step) | first cut | 0.44 to 0.65 dB at ss, trimmed at RCODE 1 to 2 |
| -0.5 dB | 58 units | about 20 % up (design note on the sensor wells' window) | within 0.26 dB |

The -0.5 dB target is kept, with the 58-unit DAC and I02 raised by about 20 %. Targets of -0.4 and -0.6 dB on the 58-unit DAC before the I02 rise gave 0.44 and 0.65 dB (ac bench, schematic). With Mx then widened to W 300 um for the loop (design note on the sensor wells' window) the same bench gave 0.27 dB at worst (ss).

The common-mode flatness, the tap's flatness with the input 30 mV off VCM, stays over its 0.4 dB limit through all of these. Its worst figure on the same runs was 0.89 dB (NC 1.5, -0.3 dB), 0.99 dB (NC 2), 0.75 dB (NC 1), 0.84, 0.81 and 0.83 dB (targets -0.4, -0.5 and -0.6 dB), 0.88 dB (I02 raised) and 0.75 dB (Mx at W 300 um). A 30 mV step moves the output node's voltage and with it the sinks' and the copy's currents through their output conductance, 12 to 20 % of gm2 (sensor bench), so gm2 and K_eff, and with them the gain ratio, move with the common mode.
