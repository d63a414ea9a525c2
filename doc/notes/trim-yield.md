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
