# Common-mode loop phase margin below 55 degrees

The first loop (quarter-size PMOS pair, NMOS mirror load at L = 2 um, no compensation) reached its unity gain near 27 MHz, close to the pole of the 50 kOhm sense node, and showed 46 to 52 degrees of margin at tt on both sections and at FCODE 0 and 31 (cmfb bench, schematic).

Fix: an NMOS gate capacitor of about 0.6 pF on the error amplifier output makes that node the dominant pole. The unity gain falls to 3 to 5 MHz and the margin rises to 76 to 87 degrees at tt. The pair was widened to W = 20 um and the loads lengthened to L = 8 um for gain at the same time.
