# Flat section gain 0.5 and noise 297 uVrms

With the sensor well driven by the common-mode loop, the well is an AC ground for the differential signal, so each Mx follower loses gmb_x / (gm_x + gmb_x), about 17 %, of its gain. Above the sensor pole the section gain is further limited by (K_eff + 1)(gm_x + gmb_x) against gm1. After trim each section has a flat gain of 0.5 (-6.0 dB), and the tap's flat gain is -12.1 dB at tt (noise bench, whole run on the extracted sections).

Section 2 and the buffer are then referred to the input through a low gain. The noise bench gives 296.5 uVrms at tt and 341.4 uVrms at ss, 85 C, 1.08 V. At tt section 2 contributes 68 % of the noise power, section 1 17 % and the buffer 15 % (generator sums). Raising the Mx current to 140 uA a side raised the flat gain by only 0.4 dB for 0.2 mW on the schematic, so it was not kept. The noise rows stay in the pending list with their figures. Closing them needs a follower gain near 1, which the shared-well actuator cannot give without a bootstrapped well.
