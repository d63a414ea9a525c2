* ============================================================================
* section.spice - drawn allpass section with its common-mode loop
* ============================================================================

.subckt section VDD VSS INP INN OUTP OUTN GP GN DP DN WELL IBF IBR
xap    VDD VSS INP INN OUTP OUTN GP GN DP DN WELL IBF IBR allpass
xcm    VDD VSS INP INN OUTP OUTN WELL IBF cmfb
.ends section
