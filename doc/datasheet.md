# Retlag trimmed analog delay tap

## 1 Description

Retlag delays the receive signal of one ultrasound beamforming channel by 180 degrees at 5.0 MHz (100 ns). It is a hard macro on IHP SG13G2 built from 1.2 V sg13_lv devices only. Two cascaded first-order MOS-only allpass sections each turn a 5.0 MHz tone by 90 degrees, and a source-follower buffer drives the sampling load. Each section's capacitor is the gate capacitance between its G node and its output, enlarged by a current mirror of ratio K = 1 that senses its current through the follower Mx, after the capacitance multiplier of "Design Considerations of MOS-Only Allpass Filters" (Yildiz, Toker, Kilinc, Ozoguz), section 5. Each Mx sits in its own n-well, bootstrapped to its own G by a MOS capacitor, and each M2 in its own isolated p-well with its bulk on its source.

The production tester trims each part once at 1.2 V and 27 C with the procedure of section 5. The two codes are then held on the macro's pins. FCODE scales every section current and moves the 90-degree frequency, and RCODE scales the input pair's current alone and sets the balance of the allpass.

## 2 Block diagram and ports

The bias block makes VCM and the reference currents, the two DACs turn the codes into the section currents, and each section carries its own common-mode loop. The section with its loop is drawn once and placed twice.

```
            FCODE[4:0]      RCODE[3:0]
                |               |
   +------+   +----------+   +-----------+
   | bias |-->| freq_dac |-->| ratio_dac |      IF1, IF2 follow FCODE;
   +------+   +----------+   +-----------+      IR1, IR2 follow FCODE and RCODE
      |  VCM       | IF1, IF2       | IR1, IR2
      v            v                v
 INP  +-----------+   +-----------+   +--------+  OUTP
 ---->| section 1 |-->| section 2 |-->| buffer |------> 1 pF per side
 INN  +-----------+   +-----------+   +--------+  OUTN
```

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | differential signal, 100 mVpp nominal, common mode at VCM within 30 mV |
| OUTP, OUTN | output | buffered differential output, each side loaded by 1 pF |
| VCM | output | common-mode reference for the preceding stage, no DC load |
| FCODE4 to FCODE0 | input | frequency trim code, static CMOS levels |
| RCODE3 to RCODE0 | input | balance trim code, static CMOS levels |

## 3 Operating conditions

The benches hold the macro to the conditions in the table below. Every figure of section 6 was taken under them.

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Process corners | tt, ss, ff, sf, fs (ss and ff with the kit's worst and best resistor and capacitor corners) |
| Source | 1 kOhm per side, biased from VCM |
| Input common mode | VCM - 30 mV to VCM + 30 mV |
| Load | 1 pF cap_cmim per side (25.8 um square), plus 30 fF of wire |
| Trim | 1.2 V and 27 C, once per part |

## 4 Integration notes

VCM is 0.264 V at tt, 27 C, and 0.216 to 0.331 V over the corners (startup bench, both sections extracted, at 4b77b75). The preceding stage must set its output common mode from VCM and must draw no DC current from it. Each section's loop holds its output common mode to its own input common mode, so an input common mode up to 30 mV off VCM is followed through the tap. The output common mode sits one follower gate-source voltage above section 2's, near 0.8 V.

The outputs are source followers at 120 uA a side, sized for the 1 pF sampling load and its 30 fF of wire. The trim takes off a buffer lag of 1.2 degrees, the lag with this load, so a heavier load moves the tap's phase by its extra lag.

The code pins are static. They must be held at the trimmed codes from the channel's register before the tap is used.

At power-up the bias block starts by itself. A start-up guard pulls the PMOS mirror's gate down while the core carries no current, so the core starts within 3.3 us at every corner and no half-started state is left for a supply dip to land in. With the supply and the code pins ramped from zero in 1 us or 200 us, and from a state held at the dead values, the reference current settles within 25 % and VCM within 50 mV of the operating point at every corner (startup bench, both sections extracted). The tap therefore has one DC state, and the tap, power and thd benches start from it and check its reference current and VCM.

Each section's common-mode loop then settles its wells through their 4 MOhm feeds. After a 1 us supply ramp every well stays within 5 mV of its operating point from the times in the table below (settling bench, `make settling`, both sections extracted, on the circuit of 4b77b75). The tap should not be used before the loops have settled.

| Corner | Supply, temperature | Wells within 5 mV after |
|---|---|---|
| tt | 1.2 V, 27 C | 10.2 us |
| ss | 1.08 V, -20 C | 58.7 us |
| ff | 1.32 V, 85 C | 106.1 us |
| sf | 1.08 V, -20 C | 8.9 us |
| fs | 1.08 V, -20 C | 95.7 us |

## 5 Trim procedure

The tester calls `retlag.trim.trim(measure)` once per part at 1.2 V and 27 C. `measure(fcode, rcode)` sets the codes, measures the tap's small-signal complex response at 5 MHz, 10 MHz and 200 kHz (the benches take it by AC analysis), and returns them as a mapping of frequency in Hz to the complex output over input. A tone as large as the nominal 100 mVpp input reads more lag at 5 MHz and moves FCODE, so the readings must be taken with a small tone. The procedure returns a `TrimResult` with the codes to store, the number of measurements, and the residual phase and gain-ratio errors.

The procedure runs in three steps:
1. FCODE is found by bisection, with RCODE at 8, so that the phase of the inverted tap at 5 MHz equals minus the buffer's lag of 1.2 degrees. Each section's 90-degree frequency is then centred on 5 MHz.
2. RCODE is found by bisection at that FCODE, so that the gain at 200 kHz lies 0.45 dB below the gain at 10 MHz. The offset is set against the tilt that the tap takes at the temperature ends with its codes held.
3. FCODE is revisited from its first value at the new RCODE.

The procedure takes at most 20 measurements, 14 at tt. It raises `TrimError`, and the part must be binned, in the cases below.

| Case | Message names |
|---|---|
| A measurement is missing, not a mapping, or lacks one of the three frequencies | the codes and the missing frequency |
| A reading is not a finite complex number, or has zero magnitude | the codes and the reading |
| The phase does not rise with FCODE, or the ratio does not rise with RCODE, beyond 0.05 degrees or 0.01 dB | both codes and both readings |
| The target lies beyond an end code by more than that tolerance | the end code, the reading and the target |
| The revisit would need more than the 20 measurements | the codes reached |

## 6 Electrical characteristics

The table gives each row of the specification from the whole sign-off run (`signoff run signoff/retlag.toml` on a clean clone at commit 9ced0f4). The ac, thd, noise, power, tap and model benches simulate both sections drawn and extracted by Magic (capacitance only), with the bias, DACs and buffer on their schematics. The offset and startup benches are decks that instance the whole tap, so they simulate the extracted sections as well. The cmfb and headroom benches are decks that instance the section's allpass and cmfb cells directly, so their rows come from the schematic. The figure is the worst over every corner and condition of the row.

| Row | Limit | Figure (where) | Bench | Sections | Status |
|---|---|---|---|---|---|
| f90_trimmed | at most 2 % | 0.387 % at tt, 27 C, 1.2 V | ac | extracted | met |
| f90_drift | at most 6 % | 2.43 % at ss, -20 C, 1.32 V | ac | extracted | met |
| flatness | at most 0.4 dB | 0.343 dB at ss | ac | extracted | met |
| flatness_crossings | at most 0.4 dB | 0.343 dB at ss, -20 C, 1.08 V | ac | extracted | met |
| thd | at most -40 dBc | -34.6 dBc at sf | thd | extracted | missed |
| noise_typical | at most 200 uVrms | 200.4 uVrms at tt | noise | extracted | missed |
| noise_slow_hot | at most 200 uVrms | 211.0 uVrms at ss, 85 C, 1.08 V | noise | extracted | missed |
| trim_yield | at least 0.95 | 0.975, 39 of 40 samples at ss, 27 C, 1.2 V | ac | extracted | met |
| offset_sigma | at most 4 mV | 2.17 mV at ss, 27 C, 1.2 V, sigma of 40 samples | offset | extracted | met |
| power | at most 1.6 mW | 1.423 mW at tt | power | extracted | met |
| function_typical | at most 2.3 deg | 2.26 deg at tt | tap | extracted | met |
| function_corners | at most 7.1 deg | 4.17 deg at sf | tap | extracted | met |
| cmfb_phase_margin | at least 55 deg | no crossover at ff, FCODE 31 | cmfb | schematic | missed |
| bias_startup | at least 1 flag | 1 at every corner | startup | extracted | met |
| model_f90 | at most 3 % | 0.235 % at fs | model | extracted | met |
| thd_stretch | at most -46 dBc | -34.6 dBc at sf | thd | extracted | stretch, missed |
| noise_typical_stretch | at most 120 uVrms | 200.4 uVrms at tt | noise | extracted | stretch, missed |
| noise_slow_hot_stretch | at most 120 uVrms | 211.0 uVrms at ss, 85 C, 1.08 V | noise | extracted | stretch, missed |

The project adds five rows of its own, which the same run judges.

| Row | Limit | Figure (where) | Bench | Sections | Status |
|---|---|---|---|---|---|
| headroom | at least 50 mV | -211 mV at fs, -20 C | headroom | schematic | missed |
| cmfb_dc_gain | at least 30 dB | no figure at ff, where the loop does not cross over; 14.3 dB at fs, -20 C, FCODE 0 | cmfb | schematic | missed |
| power_corners | at most 2.64 mW | 2.158 mW at ff | power | extracted | met |
| common_mode_f90 | at most 6 % | 4.15 % at ss, -20 C, 1.32 V | ac | extracted | met |
| common_mode_flatness | at most 0.4 dB | 0.745 dB at ss, -20 C, 1.08 V | ac | extracted | missed |

## 7 Rows not yet met

The rows below stand in `signoff/pending`, each with its figure and the design notes that record the attempts.

| Row | Figure | Cause, in short |
|---|---|---|
| thd | -34.6 dBc at ss and sf | M2's current swings 95 to 115 % of its bias peak to peak cold at 50 mV peak, and the split wells raise the section gain that feeds section 2 |
| noise_typical | 200.4 uVrms at tt | the drawn section's wiring (216 fF between GP and GN, 218 fF between OUTP and OUTN, 100 fF from each G to the other output) lowers each section's flat gain on the extracted netlist, so section 2 and the buffer are referred through less gain |
| noise_slow_hot | 211.0 uVrms at ss, 85 C, 1.08 V | as noise_typical |
| cmfb_phase_margin | no crossover at ff, 85 C, 1.32 V, FCODE 31 | the wells sit at the top of their range there and section 1's loop gain is -0.5 dB |
| headroom | -211 mV at fs, -20 C | the loop's well driver leaves saturation where the wells' span runs past the window, at the cold floor (fs, tt, ss) and the hot top at 1.08 V |
| cmfb_dc_gain | 14.3 dB at fs, -20 C, FCODE 0 | the loop sits near an end of the wells' range at fs, -20 C, FCODE 0 and at ff, 85 C, FCODE 31 |
| common_mode_flatness | 0.745 dB at ss, -20 C, 1.08 V | a 30 mV common-mode step moves the output node, and through the sinks' and the copy's output conductance of 12 to 20 % of gm2, the gain ratio |

## 8 Section model

The section model (`retlag/model.py`) solves the node equations of one section, at the sensor's G node, the output, the diode node and the mirror, with the parameters of Retlag Architecture, section 3.1 and the corrections of the allpass paper's section 4 (Cgd1 and Co; gmb2 is zero, since each M2 has its bulk on its source). Each sensor well follows its G node in the band through its bootstrap capacitor and is held by the loop below a corner near 3 kHz. Section 2's input is the load on section 1. The model bench takes every parameter from the operating point of the tap at the codes of reset (FCODE 16, RCODE 8) on the extracted netlist and compares the model with section 1's own AC response in the same run. Its noise is a cascade of section 1, section 2 and the buffer, each stage's own output noise taken from its generators in the same run's .noise and referred to the input frequency by frequency.

The table gives the model's error against the transistors at each corner (model bench in the whole run at 9ced0f4).

| Corner | f90 | Flat gain at 1 MHz | Input noise, 0.5 to 10 MHz |
|---|---|---|---|
| tt, 27 C, 1.2 V | 0.215 % | 0.172 % | 0.82 % (193.6 against 195.2 uVrms) |
| ss, -20 C, 1.08 V | 0.216 % | 0.154 % | 0.93 % (170.2 against 171.8 uVrms) |
| ff, 85 C, 1.32 V | 0.110 % | 0.155 % | 0.53 % (193.5 against 194.5 uVrms) |
| sf, -20 C, 1.08 V | 0.184 % | 0.150 % | 0.83 % (169.6 against 171.0 uVrms) |
| fs, -20 C, 1.08 V | 0.235 % | 0.185 % | 0.92 % (190.8 against 192.6 uVrms) |

At ss, 85 C, 1.08 V, the noise rows' condition, the model bench run alone at aca2f2a gives 0.229 % on f90, 0.161 % on flat gain and 0.77 % on noise (197.5 against 199.1 uVrms). The model's long records over temperature and mismatch are in `doc/records.md`.

## 9 Typical curves

The plots below are drawn by `doc/plots.py` from the runs that `make datasheet` makes, with both sections extracted. Each names its bench and corner in its caption. Every run was made at 9ced0f4.

The tap's response after trim at tt is shown below. Each section turns 90 degrees at 5 MHz and the tap 180 degrees, with a flat gain of -8.78 dB.

![Tap magnitude and phase after trim at tt](tap_response.png)

Each section's 90-degree frequency with the codes held from the trim at 27 C is shown below, at 1.2 V and each process. It stays within 4.93 and 5.08 MHz from -20 to 85 C, against the f90_drift limit of 4.7 to 5.3 MHz.

![f90 against temperature at each process](f90_temperature.png)

The input-referred noise density at tt is shown below, for the trimmed tap (noise bench) and at the codes of reset for the tap and the section model (model bench).

![Input-referred noise density at tt](noise_density.png)

THD at 2 MHz against the input amplitude is shown below at tt and at the THD row's worst corner. It rises about 12 dB for each doubling of the amplitude, so it is third-order, and at the nominal 50 mV peak it is -38.8 dBc at tt and -34.6 dBc at sf, -20 C, 1.08 V.

![THD against input amplitude](thd_amplitude.png)

The codes that the trim chooses at each process are shown below. FCODE runs from 5 (ff) to 26 (ss) and RCODE from 4 (ss) to 10 (ff), inside both ranges.

![Trimmed codes at each process](trim_codes.png)

## 10 Layout

The section with its common-mode loop is drawn by `layout/section.py` in 246.8 um by 476.2 um and placed twice. Each sensor follower sits with its bootstrap capacitor in its own n-well and guard, each M2 in its own isolated p-well on a shared nBuLay, and the feed resistors of the wells are a matched rhigh pair with dummies. It passes the kit's DRC and matches its schematic in LVS (`signoff run signoff/section.toml`).

![Drawn section](section_layout.png)
