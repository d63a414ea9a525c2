# Degenerated M1 pair stopped FCODE from moving f90

The first cut of the revised section split the M1 tail and put 1.6 to 2.1 kOhm of rppd between the two sources, so that M1 could run at low overdrive and the tail keep its margin hot. With gm1 * Rs / 2 near 1, the effective gm1 tends to 2 / Rs and hardly follows the bias current, while gm2 does. FCODE then changed the ratio gm1 / gm2 instead of scaling the section. On a copy of the tap at tt (RCODE 8) the 90-degree frequency moved only from 4.70 to 5.00 MHz over the whole FCODE range and the low-frequency gain swung by 4 dB, so the trim failed at the top of the FCODE range.

Fix: a plain pair on one long tail. M1 is W 40 um, L 1 um at 47 uA (overdrive near 0.18 V), the tail L = 4 um and wide for a low saturation voltage. f90 now moves from 4.3 to 6.0 MHz over FCODE with the section flat at RCODE 8, and the tail keeps at least 111 mV at 85 C, 1.08 V with the input at VCM (operating-point runs of the same copy). THD at tt is -44.2 dBc (thd bench, schematic).
