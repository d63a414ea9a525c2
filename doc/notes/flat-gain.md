# Flat section gain 0.5 and noise 297 uVrms

With the sensor well driven by the common-mode loop, the well is an AC ground for the differential signal, so each Mx follower loses gmb_x / (gm_x + gmb_x), about 17 %, of its gain. Above the sensor pole the section gain is further limited by (K_eff + 1)(gm_x + gmb_x) against gm1. After trim each section has a flat gain of 0.5 (-6.0 dB), and the tap's flat gain is -12.1 dB at tt (noise bench, whole run on the extracted sections).

Section 2 and the buffer are then referred to the input through a low gain. The noise bench gives 296.5 uVrms at tt and 341.4 uVrms at ss, 85 C, 1.08 V. At tt section 2 contributes 68 % of the noise power, section 1 17 % and the buffer 15 % (generator sums). Raising the Mx current to 140 uA a side raised the flat gain by only 0.4 dB for 0.2 mW on the schematic, so it was not kept. The noise rows stay in the pending list with their figures. Closing them needs a follower gain near 1, which the shared-well actuator cannot give without a bootstrapped well.

## Further attempts

Each on a copy of the cells, trimmed by the noise bench on the schematic at tt, where the design as committed gives 277.6 uVrms with each section at -5.55 dB:

| attempt | change | noise at tt | section gain |
|---|---|---|---|
| 1 | Mx at 140 uA a side (above) | not run on the noise bench | +0.4 dB |
| 2 | sensor diode and copy at 30 uA (W 24 um), removal sink at 70 uA (W 112 um), fixed output sink at 7.5 uA (W 12 um) | 272.5 uVrms | -5.39 dB |
| 3 | the mirrors of IBF at half width (Mx bias W 50 um at 100 uA, so its overdrive rises by about 1.4 and its noise current falls) | 271.6 uVrms | -5.50 dB |
| what-if | ideal bootstrapped Mx wells, one voltage source a side that moves each well with its own follower's source differentially, with M1 at W 64 um to rebalance the trim | 217.3 uVrms | -4.32 dB |

The what-if bounds what a bootstrapped well can give: the follower gain rises to near 1, but the section's flat gain is limited at high frequency by ((1 + K_eff) gm_x - gm1) / ((1 + K_eff)(gm_x + gmb_x) + gmb2), and M1 must grow to keep the allpass balance. Meeting 200 uVrms needs a flat section gain near 0.8, so gm_x several times gm1, which is more Mx current than the power row leaves. A real bootstrap also fights the common-mode loop: a coupling capacitor from each source to its well puts a pole in the actuator's path below the signal band. None was kept, and both noise rows stay in the pending list with their whole-run figures.
