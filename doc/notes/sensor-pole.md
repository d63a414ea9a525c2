# Sensor pole too low for a flat section

With Mx at W = 40 um (gm_x = 0.84 mS) and 6.9 pF between G and the output, the series resistance 1/gm_x put the sensor pole near 19 MHz. The section gain fell from -3.5 dB at 200 kHz to -6.7 dB at 15 MHz (one section, tt, ideal bias currents), more than the ratio trim can flatten.

Fix: Mx is W = 100 um in 20 fingers (gm_x = 1.2 mS at 74 uA, section bench at tt, mid-code) and the gate capacitance is shared with an NMOS capacitor sized for 5 MHz at mid-code. The sensor pole sits near 26 MHz. The trimmed tap is flat within 0.34 dB at tt (ac bench, whole run, schematic), at a flat tap gain of -10.0 dB.
