# Common-mode loop gain short of 30 dB

The first well driver was an NMOS of twice the mirror's size under a 50 kOhm rppd. At tt the well needs about 16 uA through that resistor, so the error node ERR sat 115 mV above the mirror's diode and the loop pair xmci had only 0.16 V across it. Its output conductance then set the first stage's gain, and the loop gave 26 to 29 dB at tt (cmfb bench, with the estimated wire loads).

Fix: the well driver is six mirror units long at L = 8 um, so ERR sits near the mirror voltage at the tt current, and the pair and mirror are L = 2 um and L = 8 um. The dominant capacitor grew to about 6 pF to keep the crossover under the pole of the 400 kOhm sense network. The loop now gives 32 to 34 dB and 60 to 68 degrees at tt, 32 to 36 dB and 57 to 78 degrees at ss, and 32 to 34 dB at sf (cmfb bench, schematic). At ff and fs the well actuator is at its end (see the note on the well actuator range) and the loop has no crossover.
