# Well settling measure voided the startup row at ff

The common-mode loops' settling after power-up was first read inside the startup bench, from its 60 us fast-ramp transient: the last time that each well's error fell through 5 mV. In the whole run at d76007c the wells were still 36 mV off their operating point at 60 us at ff, 85 C, 1.32 V (17 mV at ss and 103 mV at fs), so the measure found no crossing. signoff voids a run whose measure fails, and bias_startup had no value at ff, although its started flag was 1.

Fix: the settling is read by a bench of its own, bench/settling.sp (`make settling`), with a 1 ms transient from a 1 us ramp, and the startup bench judges start-up alone again. The wells settle within 5 mV after 8.9 us (sf) to 106 us (ff), and the whole run at 4b77b75 met bias_startup at every corner.
