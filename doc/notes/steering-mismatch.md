# Steering injection and removal parted

With the removal sinks on the error amplifier output and the injection through a PMOS mirror from a separate NMOS leg, the two currents differed by 7 percent at tt (75 uA injected, 70 uA removed). The difference flowed into the multiplier diode, which then carried 16.7 uA instead of 10 uA, raised I02 through the K copy and moved the trimmed RCODE to its top code.

Fix: the removal mirror takes its reference from a copy of the same PMOS diode that feeds the injection, and its own NMOS diode sits near the sensor drain voltage. The diode current is 8.4 uA at tt (section bench). The first version of this used large removal devices whose gate node made a pole near 2.5 MHz, and the loop went unstable (phase margin -75 to -114 degrees). Smaller removal devices at a 4:1 ratio and 2.4 pF on the error amplifier output give 67 to 70 degrees at tt.
