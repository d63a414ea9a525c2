# Retlag model records

## 1 Description

The section model of the datasheet, section 8, gives each section's 90-degree frequency, flat gain and noise from the operating point of the same run, with both sections simulated from the extracted layout and the bias, the DACs and the buffer on their schematics. It is used here for the records that take too long for the sign-off run. Each record is made by one make target, which runs the model bench (and, for the trim yield, the ac bench) through `signoff sim` into `build/records/`, reads the run folders with `bench/records.py`, and writes its results between the markers of its section below. A record whose runs fail writes the failure in place of its tables, and its target exits non-zero.

The records are listed below.

| Target | Runs | Section |
|---|---|---|
| `make record-yield` | model and ac benches at ss and tt, 1.2 V, 27 C | 2 |
| `make record-temperature` | model bench at five processes and five temperatures, 1.2 V | 3 |
| `make record-noise` | model bench at tt, 1.2 V, 27 C and at ss, 1.08 V, 85 C | 4 |

The records were first made on revision 2 of the section. The assumptions that changed with revision 3 are listed below.

| Subject | Revision 2 | Revision 3 |
|---|---|---|
| Sensor well | one well shared by both Mx and driven by the common-mode loop, an AC ground, so Mx kept its whole body term | each Mx in its own well, which follows G by k through its bootstrap capacitor in the band (0.86 at tt) and is held by the loop through its 4 MOhm feed below a corner near 3 kHz, where the body term returns |
| M2's body term | gmb2 with M2's bulk at VSS | zero, since each M2 has its bulk on its source |
| Input's pull on G | Mx's gm alone | Mx's gm plus the body term of the well's share of the input, through Mx's gate-bulk capacitance (0.3 % of a_x) |
| Diode node | only Mx's current was mirrored, and Mx's gds was folded into the sensor | the node's capacitive couplings to the input, G and the output are mirrored with Mx's current, and its voltage acts back through Mx's gds and its couplings to G and the output |
| Resistors | each sense and feed serpentine as its resistance alone | the kit's end capacitance of every piece is added, and each net inside a serpentine moves with its ends in proportion to its place, which puts about 25 fF on each end of a sense resistor |
| Load on section 1 | section 2's input with its G at a_x times the input and its other nodes still, read from the devices at section 2's input | section 2's input read from its whole positive half, with its G, output and diode node moving as the model's own section does, and its output loaded by the buffer in the held form |
| Noise | both sections referred through the flat gain at 1 MHz, the buffer left out | the buffer as a third stage, and each stage referred frequency by frequency (design note on the buffer in the model's noise) |
| Mismatch | the bootstrap capacitors did not exist | they carry no current and are not drawn, and the next section, which loads the drawn one, keeps its values |
| Trim yield | the yield was set against the trim_yield row's 40 of 40 on the transistors | the row's figure on revision 3 is not part of the record, which gives the chance that 38 of 40 samples pass at the model's yield |

## 2 Trim yield from the mismatch of the output node

Each section's 90-degree frequency is set by the currents that meet at its output node. I02, the current of the follower M2, is what the output sinks and the K copy take from the node less I01, so the mismatch of each of those currents moves I02 whole. The record draws that mismatch device by device from the kit's own local mismatch model, moves each half's gm2, gm1 and mirror gain K_eff with it, and finds the section's f90 through the model. The parts are then trimmed as the tester trims them and counted against the f90_trimmed limit.

The kit draws every sg13_lv_nmos and sg13_lv_pmos instance with a threshold shift of sigma delvto_mm / sqrt(m W L) and a mobility factor of sigma factuo_mm / sqrt(m W L), W and L in um, plus absolute width and length deviations of sigma dw_mm and dl_mm (subcircuits sg13_lv_nmos and sg13_lv_pmos of the kit's `sg13g2_moslv_mod_mismatch.lib`, added by the mos_*_mismatch sections of `cornerMOSlv.lib`). The record reads the four constants from the kit's `sg13g2_moslv_mismatch.lib` at run time and lists them with its results. The global spread of `sg13g2_moslv_stat.lib` belongs to the process corner, not to mismatch, and is not drawn.

The record rests on the assumptions below.
1. Each extracted finger is an instance of its own and is drawn alone. Its current error at fixed terminal voltages is gm times its threshold shift plus its current times its mobility, width and length deviations, with gm and the current from the operating point that the model bench prints.
2. The output sinks and the K copy move I02 by their own errors. The removal sink, the sensor bias Mg and the sensor diode reach it through the diode node and the copy, scaled by gm_k / gm_d. Mx carries the current that Mg sets, and Mc and the bootstrap capacitors carry none, so none of them is drawn. M2's own mobility moves gm2 at its fixed current.
3. The M1 pair splits a common tail, so its mismatch moves the two halves oppositely. A section's f90 is the mean of its two halves, which are drawn alike in size and operating point from the printed positive half.
4. gm follows the current with the exponent of the EKV interpolation at the printed gm/Id, with the slope factor taken as 1 + gmb/gm. The model gives d ln f90 / d ln gm2, d ln f90 / d ln gm1 and d ln f90 / d ln K_eff with the next section, which loads the drawn one, unmoved, and the draws are combined linearly.
5. The tester emulation sets FCODE to the code whose tap phase at 5 MHz lies nearest the target, from the trimmed part of the ac bench at the same corner. Its tap phase per FCODE step is fitted to the trim's own readings within three codes of the trimmed FCODE at the trimmed RCODE, and split between the two sections by the model's phase slope at 5 MHz. Section 1 and section 2 start from their own trimmed f90 in that run. RCODE is held at its trimmed value.
6. Flatness is not modelled, so a part counts when both sections meet the f90_trimmed limit alone. The trim_yield row also counts flatness.
7. Mismatch common to both halves of one section is not drawn: the local bias diodes, the M1 tail, and the DAC outputs that feed the section. These move a section's f90 without averaging over its halves, and the transistor-level run of the trim_yield row holds them.

<!-- record yield begin -->

Made by `make record-yield` at commit 9ced0f4, which ran the command below in 216 s.

    signoff sim signoff/retlag.toml model ac --corner ss,tt --samples 0 -j 2 --out build/records/yield --at vdd=1.2 --at temp=27

The kit's local mismatch constants that the record used are listed below.

| Model | delvto_mm | factuo_mm | dw_mm | dl_mm |
|---|---|---|---|---|
| sg13_lv_nmos | 3.9 mV um | 0.5 % um | 4 nm | 2 nm |
| sg13_lv_pmos | 2.2 mV um | 0.33 % um | 4 nm | 2 nm |

The yield over 1000 parts drawn with seed 1234 is given below, each part counted when both sections end within the f90_trimmed limit of 2 %.

| Corner | Trimmed FCODE, RCODE | Tap phase per FCODE step | f90 per FCODE step | Section f90 sigma | Difference sigma | Worst section after trim | Parts within limit | Yield |
|---|---|---|---|---|---|---|---|---|
| ss, 27 C, 1.2 V | 26, 4 | 0.909 deg | 0.73 % | 0.384 % | 0.532 % | 1.33 % | 1000 of 1000 | 1.000 |
| tt, 27 C, 1.2 V | 15, 7 | 1.087 deg | 0.89 % | 0.378 % | 0.524 % | 1.19 % | 1000 of 1000 | 1.000 |

The trim_yield row draws 40 mismatch samples at ss, 27 C, 1.2 V and needs 38 of them. At the model's yield of 1.000, 38 or more pass with a chance of 1.000, and all 40 with a chance of 1.000.

The share of each device group in the sigma of I02 of one half at ss, 27 C, 1.2 V is listed below, with its current, finger count and kit sigmas per finger.

| Role | Fingers | Current | Vt sigma | Current factor sigma | gm/Id | d ln gm / d ln I | Sigma on I02 |
|---|---|---|---|---|---|---|---|
| sinks | 14 | 49.2 uA | 0.487 to 1.007 mV | 0.084 to 0.168 % | 11.21 /V |  | 0.318 % |
| mk | 4 | 23.0 uA | 1.126 mV | 0.188 % | 14.66 /V | 0.64 | 0.592 % |
| md | 4 | 24.0 uA | 1.126 mV | 0.188 % | 14.46 /V | 0.63 | 0.592 % |
| mr | 14 | 56.9 uA | 0.975 mV | 0.168 % | 11.18 /V |  | 0.504 % |
| mg | 20 | 81.0 uA | 0.984 mV | 0.261 % | 12.21 /V |  | 0.669 % |
| m1 | 16 | 39.9 uA | 0.984 mV | 0.261 % | 14.63 /V | 0.64 | 0.320 % |
| m2 | 4 | 32.3 uA | 1.007 mV | 0.166 % | 10.46 /V | 0.59 | acts on gm2 alone |

The model's sensitivities of f90 and the inputs of the trim emulation at each corner are listed below.

| Corner | d ln f90 / d ln gm2 | d ln f90 / d ln gm1 | d ln f90 / d ln K_eff | Section phase per unit ln f | Half f90 sigma | f90_sigma_pct of one half | Trimmed f90, sections 1 / 2 | Trim phase residual |
|---|---|---|---|---|---|---|---|---|
| ss, 27 C, 1.2 V | -0.239 | +1.289 | -0.530 | 62.1 deg | 0.596 % | 0.152 % | 5.0123 / 5.0171 MHz | +0.094 deg |
| tt, 27 C, 1.2 V | -0.288 | +1.333 | -0.531 | 61.3 deg | 0.590 % | 0.171 % | 5.0175 / 5.0194 MHz | +0.446 deg |

<!-- record yield end -->

`model.f90_sigma_pct` takes every output-node current onto I02 and then onto f90 through the model's own sensitivity to gm2. That sensitivity is small, because the zero at (gm1 - a_x gm2) / Ca falls as the pole rises, so the column of that name is well under the half's sigma from the full draw. Most of a half's sigma comes from the mirror gain K_eff (the copy against the diode) and from gm1, which the relation of I02 alone does not hold. The 1.20 % sigma of the section difference in the design note on the trim yield came from 40 schematic samples of an earlier design with every device drawn, so it also holds the common sources of assumption 7.

## 3 Model against transistors over temperature

The model bench compares the model with section 1's own AC response in the same run, at the codes of reset (FCODE 16, RCODE 8). This record runs it at each process from -20 to 85 C at 1.2 V, against the model_f90 limit, and gives the error of the model's flat section gain at 1 MHz beside it.

<!-- record temperature begin -->

Made by `make record-temperature` at commit 9ced0f4, which ran the command below in 1186 s.

    signoff sim signoff/retlag.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 2 --out build/records/temperature --at vdd=1.2 --at temp=-20,0,27,55,85

Section 1's 90-degree frequency from the model and from the transistors at each process and temperature is given below, at 1.2 V and the codes of reset, with the error of the model's flat section gain at 1 MHz.

| Process | Temperature | f90 model | f90 transistors | Error | Within 3 % | Flat gain error |
|---|---|---|---|---|---|---|
| tt | -20 C | 5.1712 MHz | 5.1604 MHz | 0.209 % | yes | 0.166 % |
| tt | 0 C | 5.1429 MHz | 5.1320 MHz | 0.212 % | yes | 0.170 % |
| tt | 27 C | 5.1384 MHz | 5.1274 MHz | 0.215 % | yes | 0.172 % |
| tt | 55 C | 5.1637 MHz | 5.1525 MHz | 0.216 % | yes | 0.170 % |
| tt | 85 C | 5.1848 MHz | 5.1751 MHz | 0.187 % | yes | 0.156 % |
| ss | -20 C | 4.9768 MHz | 4.9661 MHz | 0.214 % | yes | 0.153 % |
| ss | 0 C | 4.9281 MHz | 4.9172 MHz | 0.221 % | yes | 0.159 % |
| ss | 27 C | 4.8969 MHz | 4.8858 MHz | 0.226 % | yes | 0.162 % |
| ss | 55 C | 4.8967 MHz | 4.8855 MHz | 0.229 % | yes | 0.162 % |
| ss | 85 C | 4.9205 MHz | 4.9093 MHz | 0.228 % | yes | 0.159 % |
| ff | -20 C | 5.4053 MHz | 5.3944 MHz | 0.203 % | yes | 0.186 % |
| ff | 0 C | 5.4007 MHz | 5.3897 MHz | 0.205 % | yes | 0.189 % |
| ff | 27 C | 5.4272 MHz | 5.4160 MHz | 0.207 % | yes | 0.192 % |
| ff | 55 C | 5.4551 MHz | 5.4451 MHz | 0.184 % | yes | 0.184 % |
| ff | 85 C | 5.4724 MHz | 5.4660 MHz | 0.117 % | yes | 0.157 % |
| sf | -20 C | 5.2761 MHz | 5.2665 MHz | 0.182 % | yes | 0.150 % |
| sf | 0 C | 5.2492 MHz | 5.2394 MHz | 0.187 % | yes | 0.153 % |
| sf | 27 C | 5.2430 MHz | 5.2332 MHz | 0.187 % | yes | 0.153 % |
| sf | 55 C | 5.1712 MHz | 5.1656 MHz | 0.107 % | yes | 0.118 % |
| sf | 85 C | 5.2103 MHz | 5.2057 MHz | 0.088 % | yes | 0.105 % |
| fs | -20 C | 5.0660 MHz | 5.0542 MHz | 0.234 % | yes | 0.184 % |
| fs | 0 C | 5.0355 MHz | 5.0236 MHz | 0.236 % | yes | 0.188 % |
| fs | 27 C | 5.0294 MHz | 5.0174 MHz | 0.240 % | yes | 0.191 % |
| fs | 55 C | 5.0548 MHz | 5.0427 MHz | 0.240 % | yes | 0.192 % |
| fs | 85 C | 5.1102 MHz | 5.0980 MHz | 0.239 % | yes | 0.191 % |

The error runs from 0.088 % (sf, 85 C, 1.2 V) to 0.240 % (fs, 55 C, 1.2 V). The model_f90 limit of 3 % holds at all 25 points.

<!-- record temperature end -->

## 4 Noise density

The model's density refers three stages to the input, frequency by frequency. Section 1's own output noise is summed from its generators and referred through the model's response. Section 2 is taken to add the same and is referred through the model's response twice. The buffer's own noise at the tap's output is summed from its generators and referred through its gain in the same run's AC and through both sections. The model's integrated figure is that of its density. The transistors' density is the whole tap's, input-referred, from the same run. Both are at the codes of reset, not at the trimmed codes of the noise rows.

<!-- record noise begin -->

Made by `make record-noise` at commit 9ced0f4, which ran the commands below in 214 s.

    signoff sim signoff/retlag.toml model --corner tt --samples 0 -j 1 --out build/records/noise_tt

    signoff sim signoff/retlag.toml model --corner ss --samples 0 -j 1 --out build/records/noise_ss --at temp=85 --at vdd=1.08

The input-referred noise density of the model (both sections and the buffer) and of the transistors (the whole tap) is given below in nV/sqrt(Hz), at the codes of reset.

| Frequency | Model, tt, 27 C, 1.2 V | Transistors, tt, 27 C, 1.2 V | Model, ss, 85 C, 1.08 V | Transistors, ss, 85 C, 1.08 V |
|---|---|---|---|---|
| 0.2 MHz | 109.1 | 109.6 | 108.2 | 108.6 |
| 0.5 MHz | 91.3 | 91.7 | 90.3 | 90.5 |
| 1 MHz | 83.7 | 84.1 | 82.8 | 83.1 |
| 2 MHz | 76.8 | 77.3 | 76.6 | 77.0 |
| 5 MHz | 60.6 | 61.2 | 62.5 | 63.0 |
| 10 MHz | 43.7 | 44.3 | 46.8 | 47.5 |
| 20 MHz | 32.9 | 33.6 | 36.6 | 37.4 |

The figures integrated from 0.5 to 10 MHz, as the model bench prints them, are listed below.

| Condition | Model | Transistors | Model against transistors |
|---|---|---|---|
| tt, 27 C, 1.2 V | 193.6 uVrms | 195.2 uVrms | -0.8 % |
| ss, 85 C, 1.08 V | 197.5 uVrms | 199.1 uVrms | -0.8 % |

<!-- record noise end -->
