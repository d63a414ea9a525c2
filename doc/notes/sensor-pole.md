# Sensor pole too low for a flat section

With Mx at W = 40 um (gm_x = 0.84 mS) and 6.9 pF between G and the output, the series resistance 1/gm_x put the sensor pole near 19 MHz. The section gain fell from -3.5 dB at 200 kHz to -6.7 dB at 15 MHz (one section, tt, ideal bias currents), more than the ratio trim can flatten.

Fix: Mx is W = 100 um in 20 fingers (gm_x = 1.3 mS at 88 uA) and the gate capacitance is shared with an NMOS capacitor sized for 5 MHz at mid-code. The trimmed section is flat within 0.06 dB over 0.2 to 15 MHz at tt, at a flat gain near -4.6 dB.
