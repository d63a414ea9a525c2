# Model bench read extracted fingers the wrong way round

The model bench's first run on the extracted section at tt put the model's 90-degree frequency at 11.4 MHz against the transistors' 5.10 MHz (123 % off), with g_o at 927 uS and a copy ratio K of 2. On the schematic the same bench was 0.48 % off.

Two causes were found in the extracted netlist. Magic lists about half of the fingers with drain and source swapped (a copy finger as `VSS DP OUTP VSS`), and the kit's PSP model reports gm, gds and the charge derivatives about the device's effective drain, whatever the instance's order. A probe of one NMOS listed both ways printed identical values. The bench summed them in the netlist's order, so those fingers' transconductance landed on the wrong node. The role test of the diode also asked for the drain on DP, which missed its swapped fingers and doubled K. A dummy rppd piece with all three terminals on VSS was taken for a second sense chain as well.

Fix: the bench prints the voltage of every net that a transistor's drain or source meets, and retlag/blockrun.py orients each finger by them (the higher side is the drain of an NMOS and the lower side that of a PMOS). It refuses a finger whose voltages were not printed. Roles are matched on either terminal, and pieces with both ends on one net are left out of the chains. The model then lay within 0.44 % at tt on the extracted section.
