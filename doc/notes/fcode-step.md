# Tap phase error over 2.3 degrees from the FCODE step

With the 43-unit frequency DAC (I_F = I_REF * (28 + FCODE) / 43, design note on the FCODE range), the tap bench at tt gave 2.60 degrees of phase error against the 2.3 degrees of the function_typical row (`signoff sim signoff/retlag.toml tap --corner tt --schematic --samples 0`). The tap's AC lag error is 1.2 degrees, which is the buffer's lag, and the transient at 100 mVpp adds about 1.4 degrees to it.

The unit array now holds 58 input units with an offset of 38, so I_F = I_REF * (38 + FCODE) / 58. One code is 1/38 of the bottom code's current instead of 1/28, and the trim lands nearer its target. The tap bench at tt then gives 2.18 degrees (same command).

The finer step narrows the range. The top code gives 69/58 = 1.19 times the input current against 59/43 = 1.37 before, while the bottom code stays near 0.65 times. The trimmed codes that the ac bench prints at ss and ff must therefore keep the two spare codes of Retlag Architecture, section 3.3. With the 58-unit DAC the ss trim first landed at RCODE 1 to 2 (design note on the flatness tilt).
