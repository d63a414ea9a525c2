# Section model's noise without the buffer and at the flat gain

The model bench refers the tap's noise to its input from section 1's own output noise and the model's section gain, and compares it with the transistors' input noise from the same run at the codes of reset. On revision 3 as first drawn, the model read 185.0 against 194.7 uVrms at tt (4.9 % low) and 177.4 against 198.0 uVrms at ss, 85 C, 1.08 V (10.4 % low), with both sections extracted (`signoff sim signoff/retlag.toml model --corner tt --samples 0 -j 1`, and `--corner ss --at temp=85 --at vdd=1.08` for the second).

Two causes were found from the generator sums of the same runs. The buffer was left out, and it gives 9.1 % of the tap's output noise power at tt and 8.5 % at ss, 85 C, 1.08 V. Each section was also referred through its flat gain at 1 MHz, while its gain falls over the band, from 0.69 at 1 MHz to 0.64 at 10 MHz at ss, 85 C, 1.08 V. The noise of section 2 and of the buffer at the top of the band was therefore referred through too much gain. With the buffer added at the flat gains, the model still read 5.9 % low at ss, 85 C, 1.08 V (186.3 against 198.0 uVrms).

The buffer is now a third stage. Its own noise at the tap's output is summed from its generators in the tap's .noise, and it is referred through its own gain in the same run's AC and through both sections. Every stage is referred frequency by frequency through the model's response before the density is integrated. Section 2 is still taken to add the same output noise as section 1, which the generator sums of the same runs bear out within 1.1 % of the noise power.

The figures after the fix are listed below (same commands, the model as it now stands).

| Condition | Model | Transistors | noise_error_pct |
|---|---|---|---|
| tt, 27 C, 1.2 V | 193.1 uVrms | 194.7 uVrms | 0.82 % |
| ss, 85 C, 1.08 V | 196.5 uVrms | 198.0 uVrms | 0.77 % |
