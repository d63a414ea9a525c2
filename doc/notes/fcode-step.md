# Tap phase error over 2.3 degrees from the FCODE step

With the 43-unit frequency DAC (I_F = I_REF * (28 + FCODE) / 43, design note on the FCODE range), the tap bench at tt gave 2.60 degrees of phase error against the 2.3 degrees of the function_typical row (`signoff sim signoff/retlag.toml tap --corner tt --schematic --samples 0`). The tap's AC lag error is 1.2 degrees, which is the buffer's lag, and the transient at 100 mVpp adds about 1.4 degrees to it.

The unit array now holds 58 input units with an offset of 38, so I_F = I_REF * (38 + FCODE) / 58. One code is 1/38 of the bottom code's current instead of 1/28, and the trim lands nearer its target. The tap bench at tt then gives 2.18 degrees (same command).

The finer step narrows the range. The top code gives 69/58 = 1.19 times the input current against 59/43 = 1.37 before, while the bottom code stays near 0.65 times. The trimmed codes that the ac bench prints at ss and ff must therefore keep the two spare codes of Retlag Architecture, section 3.3. With the 58-unit DAC the ss trim first landed at RCODE 1 to 2 (design note on the flatness tilt).

The finer step did not hold the row. Once I02 was raised for the wells' floor (design note on the wells' window), the tt trim moved to FCODE 16 and the tap bench gave 2.77 degrees. Two trim targets were tried on that design (ac and tap benches at all five corners, schematic):

| phase target of the trim | tap error at tt | f90_trimmed, worst | trim_yield at ss, 40 samples |
|---|---|---|---|
| the whole buffer lag (kept) | 2.77 deg | 0.58 % | see the whole run |
| half the buffer lag | 1.67 deg | 1.11 % (ss) | 0.90 (36 of 40) |
| none of the lag | 1.67 deg | 1.48 % (fs) | not run |

Half the lag meets the function row but misses trim_yield, which is a binding row of the specification, so the whole lag stays in the target. The remaining error is the buffer's lag of 1.2 degrees plus about 1.4 degrees that the 100 mVpp transient adds against the small-signal response. That part comes from M2's current swing, 51 to 122 % of its bias peak to peak over the crossings (sensor bench), the same cause as THD (design note on THD with the split wells). On the extracted sections the trim at tt reads the phase of -H at +0.54 degrees against its target of -1.2 degrees (tap bench's trim at 7d26920), so the tap's small-signal lag is 179.5 degrees and the transient's extra lag brings it near 180 degrees; the row is judged there by the whole run.
