# Common-mode loop margin without the compensation capacitor

With the wells split, each well is fed from LEVEL through its own rhigh of about 4 MOhm (W 0.5 um, L 1400 um) and held to its G by a bootstrap capacitor of at least 8.6 pF. That pair puts a pole near 4 kHz in the loop, and it is the dominant one. The 6 pF capacitor xmcc that made ERR dominant in revision 2 (design note on the common-mode loop gain) was therefore removed.

The first cut without xmcc kept revision 2's well driver xmw at W 24 um, L 8 um. Its gate held ERR's pole at 134 kHz, below the loop's crossover, while the dominant pole sat near 3 kHz. The cmfb bench on the schematic gave 28.6 to 45.2 degrees of phase margin against the 55 degrees of Retlag Architecture, section 3.2, with 28.6 degrees at tt (FCODE 0), 31.8 at sf and 42.9 at ff.

xmw is now W 6 um, L 2 um in two fingers, a sixteenth of the old gate area, so ERR's pole sits well above crossover. The cmfb bench at tt then gives 64.0 to 72.4 degrees and 33.6 to 35.2 dB of DC gain (`signoff sim signoff/retlag.toml cmfb --corner tt --schematic --samples 0`). Only the tt figures of the small driver are recorded here, and the cmfb bench over every corner gives the rest.
