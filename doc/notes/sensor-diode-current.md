# Multiplier gain 0.65 from Mx's output conductance

The sensed capacitor current leaves the drain of Mx into the multiplier diode, and the diode shares it with everything else at the D node. With the diode at 10 uA (Mx 100 uA less a 90 uA removal sink), its gm was only a few times the output conductance of Mx, whose drain sits 0.35 V below its source at L = 0.5 um. The sensor bench gave K_eff = 0.63 to 0.65 at tt, FCODE 0 and 31.

Fix: the removal sink takes 80 uA and the diode and its copy carry 20 uA at the same density. K_eff is now 0.76 to 0.80 over tt at -20 and 85 C (sensor bench, schematic), and the flat section gain rose by 0.4 dB. The 2 % target of the architecture is not met: a longer Mx would raise |Vgs_x| and push the well actuator further out of range, and a cascode at the Mx drain has no room under G. The multiplier's shortfall is taken up by the trim and by the size of the gate capacitor.
