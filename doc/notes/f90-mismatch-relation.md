# f90 mismatch relation followed the pole alone

`model.f90_sigma_pct` took the sigma of the output-node currents onto I02 and let f90 follow gm2 + gmb2 + g_o, the pole alone. The long record of the trim yield, drawing the kit's local mismatch device by device, showed that the model's own transfer function moves f90 by only -0.19 (ss) to -0.24 (tt) per unit change of ln gm2 at the codes of the trim. The zero at (gm1 - a_x gm2) / Ca falls as the pole rises, and with gm1 near 2 gm2 the two nearly cancel. The old relation gave 0.57 to 0.61 % for one half, close to the record's 0.62 % only by chance, because most of that sigma comes from the mirror gain K_eff and from gm1.

Fix: `model.f90_sensitivity` gives d ln f90 / d ln x from the model itself, and `f90_sigma_pct` uses it for gm2 and gmb2 together. Its hand-sum test moved to gm1 = 3 gm2, where f90 goes as the square root of gm2 (gm1 - gm2) and the sensitivity is exactly 0.25. The relation now gives 0.13 to 0.16 % for one half, and the record keeps the full draw beside it.
