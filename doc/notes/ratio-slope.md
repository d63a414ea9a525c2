# Ratio reference slope of 0.2 %/K overcorrects the section

Retlag Architecture, section 3.3 feeds the ratio DAC from a current with its own temperature slope and sets it at +0.2 %/K. That figure came from a what-if in which the bias currents themselves were ideal (Retlag design review, section 8.6), not from a slope on I01 alone, and on this section it overcorrects by a wide margin.

The slope was measured on a what-if copy of the first revision 3 cut, in which an ideal controlled source scaled the ratio DAC's input by (1 + s dT) / (1 + 0.0066 dT). I01 then rose by s per kelvin in place of the constant-gm bias's 0.66 %/K. This is a what-if with an ideal slope source, not a circuit. The table gives the f90 error at the temperature ends of tt (ac bench, schematic):

| I01 slope | f90 error at tt, -20 C | f90 error at tt, 85 C |
|---|---|---|
| 0.66 %/K (constant-gm bias) | 4.3 % (low) | 4.7 to 6.1 % (high) |
| 0.55 %/K | 1.5 to 3.3 % | 0.5 to 2.2 % |
| 0.40 %/K | 8.9 to 11.1 % | 3.4 to 4.9 % |
| 0.20 %/K (Retlag Architecture, section 3.3) | 18 to 21 % | 11 to 13 % |
| 0.00 %/K | 26 to 29 % | 20 to 22 % |

At 0.55 %/K the same what-if kept the drift within 3.4 % at all five corners. The section needs about 0.5 %/K. Its zero is set by the difference gm1 - a_x gm2, so f90 moves about as much as gm1 does, and 0.1 %/K of I01's slope is already worth several percent of f90.

In the circuit the slope is set by NC, the number of the 16 mix units of the frequency DAC that come from the Vgs/R current instead of I_REF. NC 9 gives the architecture's 0.20 %/K at tt. The worst f90 drift of the tap over the five corners (ac bench, schematic) follows NC closely:

| NC | worst f90 drift |
|---|---|
| 3 | 6.64 % (ss, -20 C, 1.32 V) |
| 2 | 3.82 % |
| 1.5 (kept) | 3.19 % |
| 1 | 2.69 % |

NC 1.5 was kept then. NC 1 left the flatness row at 0.47 dB at ff and NC 2 at 0.41 dB at sf (ac bench, the same runs, ratio target -0.3 dB), and NC 1.5 sits between them; the flatness that remains is taken up by the trim's ratio target (design note on the flatness tilt).

NC is now 1.75, together with a ratio array offset of 41 units, because the Vgs/R share of the mix is smaller at ff than at ss and left the tap's flatness over the limit at ff, -20 C, 1.32 V (design note on the flatness tilt).
