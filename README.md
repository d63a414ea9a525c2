# Retlag

Retlag is a trimmed analog delay tap for the receive channel of an ultrasound imaging chip. It is a hard macro on IHP SG13G2, built from 1.2 V sg13_lv devices, that every beamforming channel instances. Two cascaded first-order MOS-only allpass sections each turn a 5.0 MHz tone by 90 degrees, so the tap delays it by 180 degrees (100 ns), and a source-follower buffer drives the 1 pF sampling load. The production tester trims each part once at 1.2 V and 27 C with the Python procedure in `retlag/trim.py`, and the two codes are then held on the macro's pins.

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

## 1 Results

The table gives each row of the specification from the whole `signoff run signoff/retlag.toml` made on a clean clone at 9ced0f4, with both sections drawn and extracted by Magic (capacitance only). The cmfb and headroom rows come from deck benches that instance the section's allpass and cmfb cells on their schematics. The offset and startup decks instance the whole tap, so they simulate the extracted sections too. Each figure is the worst over the row's corners and conditions, and `doc/datasheet.md` gives the bench behind each.

| Row | Limit | Figure (where) | Status |
|---|---|---|---|
| f90_trimmed | at most 2 % | 0.387 % at tt | met |
| f90_drift | at most 6 % | 2.43 % at ss, -20 C, 1.32 V | met |
| flatness | at most 0.4 dB | 0.343 dB at ss | met |
| flatness_crossings | at most 0.4 dB | 0.343 dB at ss, -20 C, 1.08 V | met |
| thd | at most -40 dBc | -34.6 dBc at sf | missed |
| noise_typical | at most 200 uVrms | 200.4 uVrms at tt | missed |
| noise_slow_hot | at most 200 uVrms | 211.0 uVrms at ss, 85 C, 1.08 V | missed |
| trim_yield | at least 0.95 | 0.975 (39 of 40 samples at ss) | met |
| offset_sigma | at most 4 mV | 2.17 mV at ss | met |
| power | at most 1.6 mW | 1.423 mW at tt | met |
| function_typical | at most 2.3 deg | 2.26 deg at tt | met |
| function_corners | at most 7.1 deg | 4.17 deg at sf | met |
| cmfb_phase_margin | at least 55 deg | no crossover at ff, 85 C, 1.32 V, FCODE 31 (schematic) | missed |
| bias_startup | at least 1 | 1 at every corner | met |
| model_f90 | at most 3 % | 0.235 % at fs | met |

The project adds headroom (-211 mV at fs, -20 C, against at least 50 mV, missed), cmfb_dc_gain (14.3 dB at fs, -20 C, against at least 30 dB, and no figure at ff, missed), power_corners (2.158 mW at ff, against at most 2.64 mW, met), common_mode_f90 (4.15 %, against at most 6 %, met) and common_mode_flatness (0.745 dB at ss, -20 C, 1.08 V, against at most 0.4 dB, missed). Every missed row stands in `signoff/pending` with its figure and cause, and the notes under doc/notes give the attempts.

The project needs `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF OPEN at best.

## 2 Design

The capacitor of each section is the gate capacitance between the G node and the output, enlarged by a current mirror of ratio K = 1 that senses its current through the follower Mx, after the capacitance multiplier of "Design Considerations of MOS-Only Allpass Filters" (Yildiz, Toker, Kilinc, Ozoguz), section 5. Mx runs at a fixed current that nothing moves. Each Mx sits in its own n-well, which a PMOS capacitor from its own G bootstraps in the band, so the follower keeps 0.96 to 0.98 of its input. Each section's common-mode loop holds its output common mode to its input common mode by setting the DC of both wells through 4 MOhm rhigh feeds, so the level shift moves by body effect alone. Each M2 sits in its own isolated p-well with its bulk on its source. The bias carries a start-up guard, and the ratio DAC takes its current from a reference with its own temperature slope, so that gm1 tracks gm2 with the codes held. The section with its loop is drawn by `layout/section.py`, passes the kit's DRC and an LVS match, and both sections of the tap simulate its extracted netlist.

The model bench (`bench/modelbench.py`) builds the section model of `retlag/model.py` from the operating point of the tap at the codes of reset, reading every transistor by its terminal nets in the extracted netlist, and compares it with section 1's own response and the tap's noise from the same run. In the whole run at 9ced0f4 the model lies within 0.235 % of the transistors on f90, 0.19 % on flat gain and 0.93 % on input noise at every corner.

The wells' window at 1.08 V is shorter than the span of settings that the crossings need (Retlag design review findings, E1). The sensor bench over the 80 crossings (`make sensor`, schematic, at Mx at W 300 um, before the floating capacitor and the tail were resized for the drawn wiring) gives settings from -473 to +416 mV, and the spare falls under 20 % of the range at 29 crossings at the cold floor and at 11 at the hot top at 1.08 V. The follower keeps 0.959 to 0.978 of its input, and the flat section gain is 0.58 to 0.79, under its 0.65 target at 16 cold crossings at FCODE 0.

## 3 Setting up and running

The project needs the tools of the `chip` machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic and netgen, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module (`requirements.txt`), GNU make, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF OPEN.

Two commands do all the set-up and checking on a fresh machine:

```
make tap      # draws the section, trims and characterises the tap at typical
make check    # pytest, the kit-rule scripts on the drawn section, then signoff run on each configuration
```

`make tap` runs the ac, thd, noise, power, tap, cmfb, startup and headroom benches at tt into `build/typical` and prints each row's figure. It exits 0 once every run has finished and given its figures, even where rows are printed as missed (those rows stand in `signoff/pending`), and ends with "make tap: finished". It exits non-zero when a run failed or a row has no figure, and then prints "make tap: FAILED" with the reason. It takes about 6 minutes on 8 cores.

`make layout` writes `build/layout/section.gds`, and `make rules` measures LU.b and the wide-metal spacing on it with `layout/kitrules.py`. `signoff/section.toml` checks the drawn section alone (DRC, LVS, extraction and one row), and `signoff/retlag.toml` judges every row of the specification with both sections extracted. Three planted faults in tests/faults are patches that signoff applies to a copy of the project. The section's configuration must refuse a K copy wired to the wrong output in the layout (by LVS) and the common-mode loop's pair inputs swapped in both views (by its common-mode row), and the tap's configuration must refuse the negative half's K copy drawn 18 um wide instead of 24 um in both views (by model_f90). `make lock` copies the locked limits from the shared folder beside the checkout; CI uses the copy in `signoff/`. The one-off runs of the design review are `make section`, `make sensor` and `make settling` (the common-mode loops after power-up); their results stand in the design review findings, section 4 (One-off runs). `make datasheet` reruns the benches behind the datasheet's plots and draws them, and `make record-yield`, `make record-temperature` and `make record-noise` make the model's long records in `doc/records.md`; none of these is part of CI. CI took 1387 s on 8 cores at 4b77b75, and `.ci/run` prints its run time on its last line.

## 4 Layout of the repository

Each block is one hand-written SPICE subcircuit, and the benches are plain ngspice decks or Python command benches that trim first.

| Path | Content |
|---|---|
| cells/ | bias, freq_dac, ratio_dac, allpass, cmfb, section (allpass with its cmfb, the drawn cell), buffer and the top retlag_tap |
| layout/ | the klayout.db script of the section and the kit-rule scripts |
| retlag/ | the trim procedure (`trim.py`), the benches' measurements (`measure.py`), the section model (`model.py`) and its parameters from a run's operating point (`blockrun.py`) |
| bench/ | `tapbench.py` and `tapsim.py` (trimmed benches), `modelbench.py` (the section model against the transistors), `records.py` (the model's long records) and the decks offset, cmfb, startup, headroom, sensor, section and section_op |
| signoff/ | the two configurations, the copy of the locked limits and the pending list |
| tests/ | pytest cases of the trim procedure, the measurements, the section model, its block-run reader and the kit-rule scripts; drawn rule cases and a reduced section netlist in tests/cases, the planted faults in tests/faults |
| doc/ | the datasheet with its plots and their generator (`plots.py`), the model records, the design review table and the notes on design failures |
