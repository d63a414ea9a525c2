# M2 sized for its capacitance alone misses the level shift

An M2 of W = 68 um and L = 10 um gives the section its 4.5 pF of Cgs2 and about 300 uS of gm2, but it runs in moderate inversion with Vgs2 = 0.35 V at tt, 27 C. The sensor follower Mx needs |Vgs| of about 0.47 V to carry a useful gm_x, so the section output settled 0.13 V above its input. The common-mode loop can move Mx only through its current, and 0.13 V would need about four times the current.

Fix: M2 is a smaller device in strong inversion (W = 16 um, L = 3 um, Vgs2 = 0.45 V at 42 uA when first tried), and the capacitance comes from an inverted NMOS gate capacitor beside it between G and the output (W = 64 um, L = 10 um in the present cut). The multiplier senses the current of both, since both hang on G. The loop then trims a residue of a few tens of millivolts.
