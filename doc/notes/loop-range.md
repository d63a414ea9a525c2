# Common-mode loop runs out of range over temperature and process

The loop holds each section output at its input common mode by changing the current of the sensor follower Mx, so |Vgs| of Mx must meet Vgs of M2 at every corner. Mx runs near weak inversion and M2 in strong inversion, and NMOS and PMOS thresholds move apart at sf and fs. Operating points at fixed currents put Vgs2 - |Vgs_x| between -0.06 and +0.10 V over the corners, which Mx can only follow with a current ratio of about fifteen.

Seen in the full signoff run of the schematic: at tt, 85 C, 1.08 V the loop asked for 189 uA of Mx current, its steering PMOS fell out of saturation and the injected and removed currents parted by 9 uA. The multiplier diode dropped to 3.4 uA and f90 moved by 59 percent. At ss and fs, -20 C and FCODE 0, the loop wanted less Mx current than the fixed bias and its gain stayed below 0 dB.

Partial fix: the fixed Mx bias was cut from 40 to 20 uA and the steering devices widened to stay saturated up to 180 uA. The tt corner at 85 C, 1.08 V then gives 4.3 percent, but ss at 85 C, 1.08 V still gives 59 percent and tt at -20 C gives 9 to 19 percent (whole signoff run, schematic). The f90_drift, flatness, function_corners and cmfb_phase_margin rows stay open. A fix needs Mx and M2 at the same inversion level, or a level shift that does not rest on the Mx current.

Where the range goes (section bench at tt, FCODE 16, RCODE 8, schematic): the loop sets the Mx current to 24 uA at -20 C, 73 to 78 uA at 27 C and 238 to 256 uA at 85 C. Under the constant-gm bias I02 rises from 27 to 58 uA over the same span, so the overdrive of M2 grows while Mx, in moderate inversion, needs an exponential rise in current to follow. The sensor pole moves with it, from 14 MHz cold to 50 MHz hot, and the section f90 moves from 5.69 to 4.97 MHz at 1.32 V although gm2 + gmb2 rises. At -20 C the loop sits on its 20 uA floor. An operating-point run of one M2 and one Mx at fixed currents gives the same picture at every corner: the current that Mx needs roughly doubles from -20 to 85 C at any width from 10 to 100 um, so a narrower Mx does not take the spread out; it only scales every current and gm_x down together.

Attempt kept out: the fixed Mx bias cut from 20 to 10 uA, to lower the cold floor. The removal sink at the Mx drain stays at 10 uA, so the multiplier diode fell to 0.2 to 1 uA, I02 fell to 21 to 31 uA and the untrimmed f90 rose to 6.0 to 7.0 MHz; the loop at ss and fs, FCODE 0, still had 38 dB of loss (cmfb bench). The fixed bias, the removal sink and the output sinks would have to move together; the change was reverted.

The steering loop was replaced in the revised section: Mx runs at a fixed current and the loop drives its well (note on the well actuator range).
