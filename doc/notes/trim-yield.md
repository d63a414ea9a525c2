# Trim yield short of 38 of 40 at ss

The whole run on the extracted sections before this change gave 0.80 of 40 mismatch samples at ss, 1.2 V, 27 C (ac bench): each miss had one section 2.0 to 2.5 % off 5 MHz while the other met.

Cause, from the same 40 samples on the schematic (0.675 there), reading each sample's two 90-degree frequencies: section 1 sat at +1.61 % on average and section 2 at +0.76 %. Their mean, the part the trim moves, was +1.18 % with 0.31 % sigma, and it followed the trim's phase residual (correlation 0.995). Their difference, which no code moves, was +0.86 % with 1.20 % sigma. The +1.18 % is mostly the trim target: 180 degrees plus half the buffer's lag, after the architecture (Retlag Architecture, section 5.4), leaves the two sections a quarter of the 1.9-degree lag each short of 90 degrees at 5 MHz, about 0.8 % of f90 per section, so every part starts 0.8 % towards the limit.

Attempts, each on a copy, ac bench at ss with 40 samples on the schematic:

| attempt | change | trim_yield |
|---|---|---|
| 0 | design as it was | 0.675 |
| 1 | sensor diode and copy at 30 uA, removal sink at 70 uA, so the removal's mismatch is a smaller part of the diode current | 0.675 |
| 2 | the mirrors of IBF (Mx bias, NMOS reference feed, loop tail) at L = 2 um and twice the width, four times the area | 0.700 |
| 3 | sensor diode and copy at W 32 um, L 4 um, four times the area | 0.725 |
| 4 | trim target of 180 degrees plus the whole buffer lag | 0.900 |
| 5 | attempt 4 with the gain ratio trimmed 0.3 dB low (see the note on the flatness tilt) | 0.925 |

Kept: attempt 5, in `retlag/trim.py`; the device changes of attempts 1 to 3 were not kept. With it the mean of the two sections fell to +0.38 % and the three misses left on the schematic are section 1 at 2.08, 2.14 and 2.30 % with section 2 within 0.7 %. The section difference, +0.86 % on average on the schematic against 0.08 % at tt on the extracted sections (whole run), is what remains.

## Whole run and what it cost

Taking off the whole lag raised the tap's own phase error at 5 MHz, which the function_typical row bounds at 2.3 degrees: the whole run gave 2.81 degrees at tt with the buffer at 75 uA a side. The buffer now runs at 120 uA a side with followers of W 100 um (the same current density), so its lag at 5 MHz is 1.21 degrees instead of 1.91 (ac bench, tt) and the trim takes off 1.2 degrees. The whole run on the extracted sections then gives trim_yield 1.0 (40 of 40 at ss), function_typical 2.155 degrees, power 1.43 mW at tt and 2.18 mW at ff.

The project row common_mode_f90 went the other way. With the sections centred at 27 C, the low side at ss, 85 C, 1.08 V with the input 30 mV off VCM reaches 6.57 % against the row's 6 %:

| attempt | trim target, buffer | trim_yield | function_typical | common_mode_f90 |
|---|---|---|---|---|
| 1 | half the lag, 75 uA (the design as it was) | 0.80 | 1.37 deg | 5.83 % (sf, 85 C, 1.32 V) |
| 2 | the whole lag, 75 uA | 0.975 | 2.81 deg | 6.57 % (ss, 85 C, 1.08 V) |
| 3 | the whole lag, 120 uA (kept) | 1.0 | 2.155 deg | 6.57 % (ss, 85 C, 1.08 V) |

All three are whole runs on the extracted sections. Attempt 3 meets every binding row of the three and leaves the project row in the pending list: its low side is set by the M1 tail, which leaves saturation hot at 1.08 V with the input 30 mV high (see the note on tail headroom).
