# Extracted section made every operating point singular

The first whole run on the extracted sections spent 20 s to 4.5 min on each trim measurement. ngspice reported a singular matrix at the nodes between the rppd segments of the sense serpentines and fell back to gmin stepping for the operating point of every analysis, and each trim measurement runs four of them.

Fix: `rshunt=1e12` in the configuration's [spice] options, which signoff writes into the header of every deck and command bench, puts 1 TOhm from every node to ground. A trim measurement then takes about 7 s, and its readings agree with the slow run to five digits. The whole run of the tap takes 42 minutes on 8 cores.
