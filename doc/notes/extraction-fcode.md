# Extracted wiring moved the trim to FCODE 24

Once both sections used the drawn and extracted section, the wiring and junction capacitance of the layout lowered every section's f90 by about 13 % at a given code, and the ac bench at tt trimmed to FCODE 24 (schematic: FCODE 16 to 20). The slow corner would have run out of codes.

Fix: the gate capacitor xmcp went from W 54 um to W 44 um, so the extracted section sits near the middle of the FCODE range at tt again.
