# FCODE revisit ran out of codes

At tt the first FCODE search at RCODE 8 ended at FCODE 16, the ratio search then chose RCODE 3, and the revisit walked up one code at a time until it stopped 8 codes away, short of the target (TrimError in the ac bench). Untrimmed, each section has its zero away from its pole, so RCODE moves the tap phase at 5 MHz as well as the gain ratio, and the revisit had to cover the phase that the ratio search had moved.

Fix: the revisit starts at the code that the slope of the first search predicts (the end readings at FCODE 0 and 31 give degrees per code) and walks from there. The section was also recentred so that RCODE near 8 is flat at tt. FCODE still moves the gain ratio by about 0.1 dB a code, and the one revisit leaves up to 0.85 dB of ratio error at the corners (ac bench, schematic).
