# Common-mode flatness over 0.4 dB

The project row common_mode_flatness holds the tap's flatness within 0.4 dB with the input common mode 30 mV off VCM and the codes held. The whole run on the extracted sections gave 1.06 dB at ss, 85 C, 1.08 V.

Cause: each section's loop holds its output common mode to its input common mode by moving the Mx well, so a 30 mV step in the input common mode moves the well setting, the body effect of Mx and with it gm_x + gmb_x. The section's gain at high frequency follows gm_x against gm1, while its gain at low frequency follows gm2 against gm1, so the step tilts the tap. Hot at 1.08 V with the input at VCM + 30 mV the M1 tail also leaves saturation (see the note on tail headroom), and I01 falls.

Attempts, ac bench on the schematic unless named (the figure is the worst over -20 and 85 C, 1.08 and 1.32 V):

| attempt | change | ss | tt | others |
|---|---|---|---|---|
| 0 | design as it was | 0.93 dB | 0.72 dB | 0.80 dB at ff (extracted) |
| 1 | sensor diode and copy at 30 uA | 0.91 dB | not run | |
| 2 | the mirrors of IBF at four times the area | 0.98 dB | not run | |
| 3 | trim with the whole buffer lag and the gain ratio 0.3 dB low (kept, see the note on the flatness tilt) | 0.84 dB | 0.58 dB | 0.79 dB at ff (extracted), 0.61 dB at sf, 0.64 dB at fs |
| 4 | M1 at W 56 um, for a lower source-gate voltage and more tail margin | trim failed: RCODE 0 left the gain ratio 0.53 dB high | not run | |

Attempt 3 is kept for the flatness and trim-yield rows and lowers this row everywhere, but no attempt brings it under 0.4 dB. Holding the gain against the common mode needs a level actuator that leaves gm_x alone, the same need as the noise rows (see the note on flat gain). The row stays in the pending list with its whole-run figure.
