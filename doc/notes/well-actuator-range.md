# Sensor well actuator runs out of range at the skewed corners

The common-mode loop of each section now drives the shared n-well of the two sensor followers Mx, so the level shift |Vgs_x| moves by body effect while Mx keeps its fixed current. The body moves |Vgs_x| by only about 0.2 V per volt, and the level error it must cancel spans the NMOS to PMOS threshold skew, the temperature drift of a weak-inversion Mx against a strong-inversion M2, and the FCODE scaling of both currents.

Three sizings were run on a copy of the tap with the loop closed (operating point and AC at FCODE 16, RCODE 8, and at FCODE 0 and 31 at both supplies and both temperatures):

| attempt | Mx | well setting needed (well minus G) | result |
|---|---|---|---|
| 1 | W 40 um, L 0.5 um, 70 uA | -0.37 V at tt, 27 C | too far forward, cold corners out of range |
| 2 | W 100 um, L 0.5 um, 100 uA | -0.51 V (fs, -20 C) to +0.38 V (sf, 85 C, 1.32 V, FCODE 31) | kept; the well driver reaches its rails only at fs cold and at sf and ff hot |
| 3 | W 40 or 20 um, L 1 um, 100 uA (nearer M2's inversion level) | below -0.58 V at every corner | loop on its lower rail everywhere, flat gain down by 3 to 5 dB |

A wider M2 (W 32 um) with a wider Mx (W 200 to 300 um) cut the temperature part of the span by about a quarter, but the flat gain at RCODE 8 fell by 6 dB and the section needed more I01, so it was not taken.

Kept: attempt 2. The well spans about 0.9 V of the 1.08 V supply, so the loop saturates where the corners need most. There the output common mode misses its input by up to 25 mV at sf, 85 C, 1.08 V, FCODE 31, the loop gain falls below 0 dB at fs, -20 C and ff, 85 C (cmfb bench), and the well driver and loop mirror leave saturation (headroom bench). These cases stay in the pending list. Both missing ends cannot be reached by one more actuator. A resistor in the Mx gate or the body of an isolated M2 raises the output, so either could take the hot end as a second, one-way stage of the loop. Neither can lower it at fs cold, where the well is already forward-biased by 0.5 V.
