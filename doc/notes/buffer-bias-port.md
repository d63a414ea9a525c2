# Buffer bias diode starved its reference

A long, narrow buffer bias diode (W = 2.5 um, L = 4 um) put the IREF_BUF port at 0.09 to 0.25 V, below what the cascoded reference sink in the bias needs. The buffer current fell by 1 to 4 percent at most corners and by 26 percent at ss, 85 C, 1.08 V.

Fix: the diode is W = 10 um, L = 2 um, which keeps the port at 0.55 V or more, and the follower current sources use the same L.
