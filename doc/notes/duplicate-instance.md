# Duplicate instance name in the section

The section netlist held two devices named xmrn, a PMOS bias leg and an NMOS removal sink. ngspice read the file without an error. The bias legs are now xmfl and xmrl, and every cell file was checked for repeated instance names with a one-line awk count.
