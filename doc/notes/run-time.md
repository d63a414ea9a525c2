# Sign-off run time and the tap bench's time-out

The whole `signoff run signoff/retlag.toml` of revision 3 at 7d26920 failed after 5123 s on 8 cores. The tap bench's transient ran 40 us from power-up on both extracted sections, and at tt it had not finished when signoff's 30-minute limit for one run ran out, so function_typical and function_corners had no value. Run alone at tt on a quiet machine, the same bench timed out in the same way.

The run folders of a clean-clone run at 7d26920 show where the time went before that run was stopped. Spans are from the first to the last file of each run folder, with up to eight runs at once.

| Bench | Runs read | Sum of spans | Longest run |
|---|---|---|---|
| ac, 40 mismatch samples | 40 | 15,120 s | 454 s |
| ac, corners and conditions | 30 | 9,453 s | 404 s (sf) |
| thd | 5 | 4,913 s | 1,027 s (sf) |
| tap | 5, none finished | 1,147 s | 239 s (ss) |
| noise | 2 | 807 s | 426 s (tt) |
| offset | 40 | 378 s | 12 s |
| power | 1, not finished | 240 s | 240 s (tt) |
| startup | 2 | 164 s | 95 s (tt) |
| cmfb | 5 | 22 s | 5 s |

Three causes stood behind these spans:

- Every run of every bench trimmed the part again, 97 trims in one run, although a trim depends only on the process and the mismatch sample (the trims of the six ac runs at tt gave the same codes and the same residual phase to six digits).
- A trim measurement was one ngspice run with an operating point and three single-point AC analyses, and ngspice solves the operating point again for each AC analysis. One measurement took 27 s alone (4 s to read the netlist and four operating points of about 4 s each, with dynamic gmin stepping every time).
- The tap bench ran 40 us from power-up at a 1 ns step and the thd bench 12 periods of 2 MHz at 0.5 ns, where each reads 10 and 4 periods.

## Fix

- A trim measurement is one `ac lin 50 200k 10meg` sweep, whose 0.2 MHz grid holds 0.2, 5 and 10 MHz exactly. The readings were the same to ten digits as the three separate analyses at FCODE 0, RCODE 8, tt, and one measurement takes 8 s alone.
- The trim runs in one ngspice session in pipe mode, which reads the netlist once and alters the code pins between measurements, so a mismatch sample keeps its draw. A trim at tt takes 74 s alone, against 378 s before.
- The runs of one signoff sim or run that share a process and a mismatch sample share one trim, under trim/ of the output folder. The first run trims and the others wait on its lock, and each run folder keeps a trim.json that names where the trim was made. The codes and every figure of the ac bench at tt and its five conditions are the same as in the separate trims.
- The ac bench's three sweeps (input common mode at VCM and 30 mV either side) run in one session.
- The tap and power transients start from the operating point, which is the single DC state that the start-up guard leaves (startup bench). The tap runs 1 us to settle and the 10 periods it reads. At tt its phase error was 2.1653 degrees in 3 us and 2.1647 degrees in 20 us from the operating point (signoff sim of the tap bench at tt, extracted), and the 5-period phase stays within 0.03 degrees of 2.165 from 4 us on. The power bench's 2 us transient takes a 20 ns step, since nothing moves in it, and gives 1.423 mW at tt as before.
- The thd bench runs one period to settle and the 4 that it reads, 2.5 us in place of 6 us: -38.79 dBc at tt and -34.60 dBc at sf, against -38.71 and -34.53 dBc from 12 periods at 7d26920.
- Every command bench reads the reference current and VCM of the operating point behind its figures and stops with an error for the dead state (under 2 uA or 0.15 V, the windows of the startup bench).

No bench dropped a corner, a condition, a sample or a row.

## Result

`.ci/run` on a clean clone with an empty HOME at 4b77b75 took 1387 s on 8 cores, with nothing else on the machine. The retlag configuration's spec check took 1208 s of it and its fault 68 s, and the section configuration about a minute. The spans of its run folders are given below. A run that waits on a shared trim counts the wait in its span.

| Bench | Runs | Sum of spans | Longest run |
|---|---|---|---|
| ac, 40 mismatch samples | 40 | 3,405 s | 109 s |
| startup | 5 | 1,331 s | 343 s (ss) |
| ac, corners and conditions | 30 | 1,152 s | 104 s (tt, -20 C, 1.08 V) |
| thd | 5 | 1,132 s | 233 s (fs) |
| tap | 5 | 804 s | 163 s (fs) |
| offset | 40 | 327 s | 11 s |
| model | 5 | 265 s | 61 s (sf) |
| power | 5 | 65 s | 17 s (sf) |
| noise | 2 | 42 s | 22 s (ss, 85 C) |
| headroom | 10 | 30 s | 4 s |
| cmfb | 5 | 22 s | 5 s |

The f90, flatness, trim_yield, noise, offset, headroom and common-mode rows gave the same worst figures as the runs of 7d26920 that finished, THD moved by less than 0.1 dB with the shorter window, and function_typical, function_corners, power and power_corners, which had none, are met (2.17, 4.72 degrees, 1.423 and 2.156 mW).

