# Wide single fingers raise the threshold

The first sizing of the sensor follower Mx (W = 60 um, L = 0.5 um, one finger) gave |Vgs| = 0.70 V at 70 uA and the M1 pair (W = 100 um, one finger) a threshold of 0.60 V, where 0.35 V was expected. The kit's PSP model moves the PMOS threshold up by 0.1 to 0.25 V once a single finger is wider than about 10 um, and the NMOS behaves alike.

Fix: every device in the project keeps each finger at or below 5 um (ng = W / 5 um or more). With fingers the same Mx gives |Vgs| = 0.47 V at 70 uA, at tt and 27 C.
