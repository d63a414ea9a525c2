# Bootstrap follow factor below 0.93

Retlag Architecture, section 3.1 sizes each bootstrap capacitor C_b so that its well follows its source by k = 0.93 or more at every well setting, because the spread of k costs flatness and f90 (Retlag design review, section 10, finding E3). With the drawn well's junction, k lies at 0.912 to 0.978 over the 80 crossings and is under 0.93 at 58 of them (`make sensor`, schematic).

Two capacitances set k. The bootstrap device xmbp (W 400 um, L 10 um, gate on G, source, drain and bulk on the well) runs in depletion over much of the wells' range. A what-if deck of the capacitor alone at tt, 27 C, with the gate at 0.75 V and the well swept, gave this C-V:

| well setting | capacitance |
|---|---|
| -0.55 V | 3.5 fF/um^2 |
| +0.15 V | 2.16 fF/um^2 (minimum) |
| +0.35 V | 6.8 fF/um^2 |
| +0.45 V | 10.0 fF/um^2 |

C_b of 4000 um^2 is therefore at least 8.6 pF. Against it stands the well's junction to the substrate, which the kit does not model. From the drawn well (8463 um^2 at 0.1 fF/um^2 and 373 um of perimeter at 0.5 fF/um) it is about 1.03 pF per well, four times the 255 fF assumed in the split-well what-if (Retlag design review, section 8.7). The schematic carries it as cjw1p, cjw1n, cjw2p and cjw2n in the tap's netlist. Near a setting of +0.15 V the capacitor sits at its minimum, and k is lowest there.

xmbp is kept at W 400 um, L 10 um. A larger capacitor grows its own well, and with it the junction, so k rises only slowly towards 2.16 / (2.16 + 0.1 / fill), near 0.94 for a well that the capacitor fills to 70 %. The follower's gain a_x, which the flat gain and noise rest on, stays at 0.959 to 0.978, over its target of 0.94 at every crossing (same run).

Note that M2's isolated p-well also has a junction, to nBuLay, of about 483 um^2 and 152 um of perimeter per side. Magic extracts the p-well as its own node, so the schematic carries no isolbox device, and that junction is simulated in neither view.
