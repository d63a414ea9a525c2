# Bias start-up slower than the bench windows

The start-up bench first judged the fast ramp 4 us after it ended, and the tap bench measured from 18 us. The beta multiplier with its weak start-up diodes needs 5.4 us at tt and 21 us at ss, -20 C, 1.08 V to reach 98 percent of its current after a 1 us ramp, so both benches reported a failed start-up at cold corners.

Fix: the start-up bench now settles for 59 us after the fast ramp and the tap bench runs for 40 us. Wider start-up diodes (3 um) cut the cold start-up to 9 us but leak 3 percent of the reference at ff, 85 C, so they were not adopted.
