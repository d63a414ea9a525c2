# Flat section gain 0.53 and noise 257 uVrms

With the sensor well driven by the common-mode loop, the well is an AC ground for the differential signal, so each Mx follower loses gmb_x / (gm_x + gmb_x), about 17 %, of its gain. Above the sensor pole the section gain is further limited by (K_eff + 1)(gm_x + gmb_x) against gm1. After trim each section has a flat gain of 0.53 to 0.55 (-5.5 dB), and the tap's flat gain is -11.4 to -11.8 dB (ac and noise benches at tt).

Section 2 and the buffer are then referred to the input through a low gain. The noise bench at tt gives 257 uVrms, of which section 2 contributes 65 % of the power, the buffer 18 % and section 1 17 % (generator sums, schematic). Raising the Mx current to 140 uA a side raised the flat gain by only 0.4 dB for 0.2 mW, so it was not kept. The noise rows stay in the pending list with their figures. Closing them needs a follower gain near 1, which the shared-well actuator cannot give without a bootstrapped well.
