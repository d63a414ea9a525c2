# Retlag model records

## 1 Description

The section model of the datasheet, section 8, gives each section's 90-degree frequency, flat gain and noise from the operating point of the same run, with section 1 simulated from the extracted layout and the bias, the DACs and the buffer on their schematics. It is used here for the records that take too long for the sign-off run. Each record is made by one make target, which runs the model bench (and, for the trim yield, the ac bench) through `signoff sim` into `build/records/`, reads the run folders with `bench/records.py`, and writes its results between the markers of its section below. A record whose runs fail writes the failure in place of its tables, and its target exits non-zero.

The records are listed below.

| Target | Runs | Section |
|---|---|---|
| `make record-yield` | model and ac benches at ss and tt, 1.2 V, 27 C | 2 |
| `make record-temperature` | model bench at five processes and five temperatures, 1.2 V | 3 |
| `make record-noise` | model bench at tt, 1.2 V, 27 C and at ss, 1.08 V, 85 C | 4 |

## 2 Trim yield from the mismatch of the output node

Each section's 90-degree frequency is set by the currents that meet at its output node. I02, the current of the follower M2, is what the output sinks and the K copy take from the node less I01, so the mismatch of each of those currents moves I02 whole. The record draws that mismatch device by device from the kit's own local mismatch model, moves each half's gm2, gm1 and mirror gain K_eff with it, and finds the section's f90 through the model. The parts are then trimmed as the tester trims them and counted against the f90_trimmed limit.

The kit draws every sg13_lv_nmos and sg13_lv_pmos instance with a threshold shift of sigma delvto_mm / sqrt(m W L) and a mobility factor of sigma factuo_mm / sqrt(m W L), W and L in um, plus absolute width and length deviations of sigma dw_mm and dl_mm (subcircuits sg13_lv_nmos and sg13_lv_pmos of the kit's `sg13g2_moslv_mod_mismatch.lib`, added by the mos_*_mismatch sections of `cornerMOSlv.lib`). The record reads the four constants from the kit's `sg13g2_moslv_mismatch.lib` at run time and lists them with its results. The global spread of `sg13g2_moslv_stat.lib` belongs to the process corner, not to mismatch, and is not drawn.

The record rests on the assumptions below.
1. Each extracted finger is an instance of its own and is drawn alone. Its current error at fixed terminal voltages is gm times its threshold shift plus its current times its mobility, width and length deviations, with gm and the current from the operating point that the model bench prints.
2. The output sinks and the K copy move I02 by their own errors. The removal sink, the sensor bias Mg and the sensor diode reach it through the diode node and the copy, scaled by gm_k / gm_d. Mx carries the current that Mg sets and Mc carries none, so neither is drawn. M2's own mobility moves gm2 at its fixed current.
3. The M1 pair splits a common tail, so its mismatch moves the two halves oppositely. A section's f90 is the mean of its two halves, which are drawn alike in size and operating point from the printed positive half.
4. gm follows the current with the exponent of the EKV interpolation at the printed gm/Id, with the slope factor taken as 1 + gmb/gm. The model gives d ln f90 / d ln gm2 (with gmb2), d ln f90 / d ln gm1 and d ln f90 / d ln K_eff, and the draws are combined linearly.
5. The tester emulation sets FCODE to the code whose tap phase at 5 MHz lies nearest the target, from the trimmed part of the ac bench at the same corner. Its tap phase per FCODE step is fitted to the trim's own readings within three codes of the trimmed FCODE at the trimmed RCODE, and split between the two sections by the model's phase slope at 5 MHz. Section 1 and section 2 start from their own trimmed f90 in that run. RCODE is held at its trimmed value.
6. Flatness is not modelled, so a part counts when both sections meet the f90_trimmed limit alone. The trim_yield row also counts flatness.
7. Mismatch common to both halves of one section is not drawn: the local bias diodes, the M1 tail, and the DAC outputs that feed the section. These move a section's f90 without averaging over its halves, and the transistor-level run of the trim_yield row holds them.

<!-- record yield begin -->

Made by `make record-yield` at commit ad758d6, which ran the command below in 157 s.

    signoff sim signoff/retlag.toml model ac --corner ss,tt --samples 0 -j 2 --out build/records/yield --at vdd=1.2 --at temp=27

The kit's local mismatch constants that the record used are listed below.

| Model | delvto_mm | factuo_mm | dw_mm | dl_mm |
|---|---|---|---|---|
| sg13_lv_nmos | 3.9 mV um | 0.5 % um | 4 nm | 2 nm |
| sg13_lv_pmos | 2.2 mV um | 0.33 % um | 4 nm | 2 nm |

The yield over 1000 parts drawn with seed 1234 is given below, each part counted when both sections end within the f90_trimmed limit of 2 %.

| Corner | Trimmed FCODE, RCODE | Tap phase per FCODE step | f90 per FCODE step | Section f90 sigma | Difference sigma | Worst section after trim | Parts within limit | Yield |
|---|---|---|---|---|---|---|---|---|
| ss, 27 C, 1.2 V | 25, 3 | 1.047 deg | 0.88 % | 0.399 % | 0.545 % | 1.36 % | 1000 of 1000 | 1.000 |
| tt, 27 C, 1.2 V | 15, 7 | 1.293 deg | 1.09 % | 0.394 % | 0.539 % | 1.36 % | 1000 of 1000 | 1.000 |

The trim_yield row's transistor-level run gave 40 of 40 at ss, 1.2 V, 27 C. At the model's yield of 1.000, a run of 40 samples passes whole with a chance of 1.000.

The share of each device group in the sigma of I02 of one half at ss, 27 C, 1.2 V is listed below, with its current, finger count and kit sigmas per finger.

| Role | Fingers | Current | Vt sigma | Current factor sigma | gm/Id | d ln gm / d ln I | Sigma on I02 |
|---|---|---|---|---|---|---|---|
| sinks | 25 | 51.7 uA | 0.975 to 1.042 mV | 0.168 to 0.183 % | 14.12 /V |  | 0.508 % |
| mk | 4 | 14.9 uA | 1.379 mV | 0.226 % | 14.76 /V | 0.64 | 0.530 % |
| md | 4 | 15.6 uA | 1.379 mV | 0.226 % | 14.53 /V | 0.63 | 0.530 % |
| mr | 32 | 72.4 uA | 0.975 mV | 0.168 % | 13.90 /V |  | 0.587 % |
| mg | 20 | 88.0 uA | 0.984 mV | 0.261 % | 11.79 /V |  | 0.787 % |
| m1 | 8 | 37.8 uA | 0.984 mV | 0.261 % | 11.48 /V | 0.61 | 0.380 % |
| m2 | 4 | 28.8 uA | 1.126 mV | 0.188 % | 9.99 /V | 0.58 | acts on gm2 alone |

The model's sensitivities of f90 and the inputs of the trim emulation at each corner are listed below.

| Corner | d ln f90 / d ln gm2 | d ln f90 / d ln gm1 | d ln f90 / d ln K_eff | Section phase per unit ln f | Half f90 sigma | f90_sigma_pct of one half | Trimmed f90, sections 1 / 2 | Trim phase residual |
|---|---|---|---|---|---|---|---|---|
| ss, 27 C, 1.2 V | -0.191 | +1.249 | -0.500 | 59.8 deg | 0.627 % | 0.132 % | 5.0053 / 5.0082 MHz | -0.105 deg |
| tt, 27 C, 1.2 V | -0.244 | +1.301 | -0.503 | 59.4 deg | 0.622 % | 0.157 % | 4.9908 / 4.9909 MHz | -0.223 deg |

<!-- record yield end -->

`model.f90_sigma_pct` takes every output-node current onto I02 and then onto f90 through the model's own sensitivity to gm2 and gmb2. That sensitivity is small, because the zero at (gm1 - a_x gm2) / Ca falls as the pole rises, so the column of that name is well under the half's sigma from the full draw. Most of a half's sigma comes from the mirror gain K_eff (the copy against the diode) and from gm1, which the relation of I02 alone does not hold. The 1.20 % sigma of the section difference in the design note on the trim yield came from 40 schematic samples of an earlier design with every device drawn, so it also holds the common sources of assumption 7.

## 3 Model against transistors over temperature

The model bench compares the model with section 1's own AC response in the same run, at the codes of reset (FCODE 16, RCODE 8). This record runs it at each process from -20 to 85 C at 1.2 V, against the model_f90 limit.

<!-- record temperature begin -->

Made by `make record-temperature` at commit ad758d6, which ran the command below in 234 s.

    signoff sim signoff/retlag.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 2 --out build/records/temperature --at vdd=1.2 --at temp=-20,0,27,55,85

Section 1's 90-degree frequency from the model and from the transistors at each process and temperature is given below, at 1.2 V and the codes of reset.

| Process | Temperature | f90 model | f90 transistors | Error | Within 3 % |
|---|---|---|---|---|---|
| tt | -20 C | 5.0659 MHz | 5.0442 MHz | 0.430 % | yes |
| tt | 0 C | 5.0907 MHz | 5.0688 MHz | 0.433 % | yes |
| tt | 27 C | 5.1267 MHz | 5.1044 MHz | 0.437 % | yes |
| tt | 55 C | 5.1647 MHz | 5.1421 MHz | 0.441 % | yes |
| tt | 85 C | 5.2149 MHz | 5.1918 MHz | 0.443 % | yes |
| ss | -20 C | 4.8583 MHz | 4.8368 MHz | 0.444 % | yes |
| ss | 0 C | 4.8760 MHz | 4.8544 MHz | 0.444 % | yes |
| ss | 27 C | 4.9016 MHz | 4.8799 MHz | 0.446 % | yes |
| ss | 55 C | 4.9280 MHz | 4.9061 MHz | 0.447 % | yes |
| ss | 85 C | 4.9541 MHz | 4.9320 MHz | 0.449 % | yes |
| ff | -20 C | 5.2919 MHz | 5.2695 MHz | 0.425 % | yes |
| ff | 0 C | 5.3272 MHz | 5.3046 MHz | 0.427 % | yes |
| ff | 27 C | 5.3785 MHz | 5.3554 MHz | 0.432 % | yes |
| ff | 55 C | 5.4375 MHz | 5.4138 MHz | 0.438 % | yes |
| ff | 85 C | 5.5439 MHz | 5.5196 MHz | 0.440 % | yes |
| sf | -20 C | 5.0312 MHz | 5.0089 MHz | 0.445 % | yes |
| sf | 0 C | 5.0650 MHz | 5.0426 MHz | 0.445 % | yes |
| sf | 27 C | 5.1153 MHz | 5.0925 MHz | 0.449 % | yes |
| sf | 55 C | 5.1720 MHz | 5.1487 MHz | 0.452 % | yes |
| sf | 85 C | 5.2672 MHz | 5.2435 MHz | 0.452 % | yes |
| fs | -20 C | 5.1404 MHz | 5.1191 MHz | 0.417 % | yes |
| fs | 0 C | 5.1539 MHz | 5.1323 MHz | 0.421 % | yes |
| fs | 27 C | 5.1699 MHz | 5.1480 MHz | 0.425 % | yes |
| fs | 55 C | 5.1876 MHz | 5.1654 MHz | 0.430 % | yes |
| fs | 85 C | 5.2073 MHz | 5.1848 MHz | 0.434 % | yes |

The error runs from 0.417 % (fs, -20 C, 1.2 V) to 0.452 % (sf, 55 C, 1.2 V). The model_f90 limit of 3 % holds at all 25 points.

<!-- record temperature end -->

## 4 Noise density

The model's density refers section 1's own output noise, generator by generator, through the model's response and counts section 2 alike. It leaves out the buffer. The transistors' density is the whole tap's, input-referred, from the same run. Both are at the codes of reset, not at the trimmed codes of the noise rows.

<!-- record noise begin -->

Made by `make record-noise` at commit ad758d6, which ran the commands below in 40 s.

    signoff sim signoff/retlag.toml model --corner tt --samples 0 -j 1 --out build/records/noise_tt

    signoff sim signoff/retlag.toml model --corner ss --samples 0 -j 1 --out build/records/noise_ss --at temp=85 --at vdd=1.08

The input-referred noise density of the model (both sections) and of the transistors (the whole tap) is given below in nV/sqrt(Hz), at the codes of reset.

| Frequency | Model, tt, 27 C, 1.2 V | Transistors, tt, 27 C, 1.2 V | Model, ss, 85 C, 1.08 V | Transistors, ss, 85 C, 1.08 V |
|---|---|---|---|---|
| 0.2 MHz | 157.4 | 166.1 | 164.4 | 171.9 |
| 0.5 MHz | 131.3 | 137.3 | 136.6 | 141.6 |
| 1 MHz | 120.0 | 125.0 | 124.7 | 128.8 |
| 2 MHz | 109.3 | 114.2 | 113.9 | 118.2 |
| 5 MHz | 83.0 | 89.5 | 88.1 | 94.9 |
| 10 MHz | 55.8 | 64.5 | 60.6 | 70.4 |
| 20 MHz | 37.4 | 48.5 | 41.7 | 54.6 |

The figures integrated from 0.5 to 10 MHz, as the model bench prints them, are listed below.

| Condition | Model | Transistors | Model against transistors |
|---|---|---|---|
| tt, 27 C, 1.2 V | 273.0 uVrms | 286.8 uVrms | -4.8 % |
| ss, 85 C, 1.08 V | 275.9 uVrms | 302.1 uVrms | -8.7 % |

<!-- record noise end -->
