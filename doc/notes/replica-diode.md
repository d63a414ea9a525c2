# Replica-held sensor diode left its cascode in triode hot

Retlag Architecture, section 3.1 holds the sensor diode at a replica of the output voltage, so that K_eff comes within 2 % of K (Retlag design review, section 7, finding C9). The version tried added a cascode xmqp (W 40 um, L 0.5 um) from DP to the diode's drain EP, with its gate at VQ from a diode at the sinks' density, so that EP would sit at the output voltage.

At tt it did what it was meant to do, with K_eff at 0.94 to 0.96 and the DC ratio of copy to diode at 0.98. Hot, the cascode left saturation at every process, by -82 to -229 mV (headroom bench, schematic, 85 C). At tt, 85 C, FCODE 31 with the input at VCM + 30 mV, DP sat at 0.387 V, EP at 0.368 V and the output at 0.343 V, so xmqp had 19 mV of Vds against 199 mV of Vdsat. The diode's Vgs is only 40 to 100 mV above the output, which leaves no room for a cascode between them. EP also moved 0.1 V more than the output over -20 to 85 C.

The cascode was removed. The diode and its copy are plain devices at W 24 um, L 2 um and 30 uA, and K_eff taken from the operating point at tt falls to about 0.89. Other plain sizes, taken the same way at tt, gave little more:

| diode and copy | K_eff at tt |
|---|---|
| W 8 um, L 2 um | 0.86 |
| W 12 um, L 1 um | 0.87 |
| W 24 um, L 2 um (kept) | 0.89 |
| W 40 um, L 2 um | 0.90 |

The 2 % target is not met, as in revision 2 (design note on the sensor diode current), and the trim takes up the shortfall.
