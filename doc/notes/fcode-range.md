# FCODE range short at slow

In the whole signoff run with the frequency DAC offset at 40 units (I_F = I_REF * (40 + FCODE) / 55), the trim at ss ended at the top code 31 and each section's 90-degree frequency stayed 2.51 % off 5.0 MHz, so f90_trimmed was missed at ss. The top code gave only 71 / 55 = 1.29 times the current of the input, and the slow corner needed more than that.

Fix: the offset is 28 units of a 43-unit input (I_F = I_REF * (28 + FCODE) / 43), so the top code gives 59 / 43 = 1.37 times the current of the input and the bottom code 0.65 times. The price is a coarser step at the bottom code: the section deck run by hand at FCODE 0 and 1 (RCODE 8, 27 C, 1.2 V) gives an f90 step of 1.23 % at ff, 1.05 % at tt and 0.69 % at ss, inside the 2 % of the DAC's requirement. The next whole run met f90_trimmed at every corner (1.23 % at fs, 0.54 % at ss, which still trims to FCODE 31).
