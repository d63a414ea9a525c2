* ============================================================================
* section.spice - drawn allpass section with its common-mode loop
* ============================================================================

.subckt section VDD VSS INP INN OUTP OUTN GP GN DP DN WP WN IBF IBR
xap    VDD VSS INP INN OUTP OUTN GP GN DP DN WP WN IBF IBR allpass
xcm    VDD VSS INP INN OUTP OUTN WP WN IBF cmfb
.ends section
