=============================
Retlag design review findings
=============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the specification and the plan, and each finding was worked as a concrete case by arithmetic. The table keeps every finding, the fix taken, the run that covers it and whether that run passed. Figures name their run: the whole signoff run is ``signoff run signoff/retlag.toml`` on the schematic netlist, and the one-off runs are make targets.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 24 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
     - Result
   * - DR1
     - The sensor's 1/gm_x in series with the multiplied capacitor lowers the flat gain and f90 against the tau = 0 formula.
     - high
     - Section equation with tau = Cgs2/gm_x; RCODE centred on the trimmed section at tt. The sensor pole reaches 26.4 MHz, short of the 50 MHz target.
     - ac bench prints the trimmed RCODE and the flat tap gain; ``make section`` prints gm_x, Cgs2 and the sensor pole. The run with the Mx bias at 1x and 2x was not made, because the loop sets the Mx current. The model bench is not built.
     - open: RCODE 11 and -10.0 dB flat gain at tt; sensor pole 26.4 MHz
   * - DR2
     - Noise of the K-multiplied sensor bias, the output sinks at low headroom and section 2 referred through section 1 exceed 200 uVrms.
     - high
     - K = 1, a removal sink ahead of the diode, VCM from a replica of the sinks. Not enough at this flat gain.
     - noise bench at tt and at ss, 85 C, 1.08 V, with the flat gain beside it. The per-device breakdown was dropped from the bench, because the per-device totals that ngspice reports for the PSP devices did not add up to its total.
     - failed: 222.0 uVrms at -10.0 dB (tt); 305.3 uVrms at -14.4 dB (ss, 85 C)
   * - DR3
     - A loop referenced to VCM moves section 1 alone when the input common mode is 30 mV off.
     - high
     - Each loop holds its output common mode equal to its input common mode.
     - ac bench with the input at VCM - 30 mV and + 30 mV, codes held, both sections printed; project row common_mode_f90 at the drift conditions.
     - failed: both sections now move together, but by 4.3 % at tt, 27 C and 103.3 % at ss, 85 C, 1.08 V
   * - DR4
     - The trim target lies on the 180-degree cut, so a bisection on the wrapped phase walks to a rail.
     - high
     - The procedure reads the phase of -H.
     - pytest cases with the wrap between codes 14 and 15 and between 13 and 14; the ac bench trims at every corner.
     - passed: pytest; no wrap fault at any corner of the whole run
   * - DR5
     - THD at the cold corners with gm1 trimmed low.
     - high
     - Vov1 near 0.2 V at 27 C; the rppd degeneration fallback is not built.
     - thd bench at every corner; ``make thd-cold`` at tt, -20 C.
     - failed at corners: -40.9 dBc at tt, -34.5 dBc at sf, and -35.4 dBc at tt, -20 C (one-off runs below)
   * - DR6
     - Hot, the output-node devices lose their margin at ss, 85 C, 1.08 V.
     - medium
     - VCM from a replica of the output sinks (0.200 to 0.308 V over the corners, startup bench in the whole run).
     - headroom bench at every corner at -20 and 85 C, at FCODE 16 and 31, as a project row of 50 mV.
     - passed: smallest margin 64.0 mV at sf, 85 C; 85.7 mV at ss, 85 C; 73.8 mV at tt, -20 C
   * - DR7
     - Output-node balance: currents that must be negative at some codes, and a matching rule that cannot hold.
     - high
     - Removal sink so the mirror carries about 8 uA; removal and injection share one reference; every output-node current positive.
     - headroom bench at three code pairs; offset and trim_yield rows.
     - offset passed (1.84 mV sigma at ss); trim_yield failed (0.075 at ss)
   * - DR8
     - The tap phase at typical has no margin once the buffer lag is added.
     - high
     - Target of 180 degrees plus half the buffer lag, 1.3 degrees from the ac bench at tt with the buffer at 150 uA a side.
     - tap bench at tt; ``make neighbours`` at the trimmed FCODE and one code either side.
     - passed: 0.39 deg at tt; FCODE 13 and 15 give 1.33 and 0.52 deg (one-off runs below)
   * - DR9
     - Trim steps coarser than stated at the ends of both DACs.
     - medium
     - FCODE offset of 28 units and RCODE offset of 56 units.
     - pytest cases with best codes 0, 1 and 2 of each DAC; ac bench at ff; the section deck run by hand at FCODE 0 and 1 (RCODE 8, 27 C, 1.2 V) at ff, tt and ss.
     - pytest passed; the largest f90 step, at FCODE 0 to 1, is 1.23 % at ff, 1.05 % at tt and 0.69 % at ss; RCODE moves the tap gain ratio by 0.30 dB a code at tt; ac at ff and sf ends at RCODE 15, flatness failed there
   * - DR10
     - M2 sized for 300 uS and 3 pF needs L past the model's limit and leaves gmb2 out.
     - medium
     - gm2 from gm2 + gmb2 = 2 pi f90 Cb with gmb2 from the operating point; M2 at L = 3 um beside a 10 um gate capacitor.
     - ``make section`` at tt.
     - passed: gm2 344 uS, gmb2 39 uS, 7.13 pF, f90 4.96 MHz untrimmed at mid-code

2 One-off runs
==============

The one-off runs were made once on the schematic, with the buffer at 150 uA a side, at the commit that last changed this table.

.. list-table::
   :header-rows: 1

   * - Target
     - Conditions
     - Result
   * - ``make section``
     - tt, FCODE 16, RCODE 8
     - gm1 594 uS, gm2 344 uS, gmb2 39 uS, gm_x 1.18 mS, 7.13 pF from G to the output, I01 82.5 uA, I02 37.8 uA, Ix 74.5 uA, diode 8.4 uA, sensor pole 26.4 MHz, f90 4.96 MHz
   * - ``make neighbours``
     - tt, trimmed codes and FCODE one code either side
     - FCODE 14, RCODE 11; whole-tap phase error 1.33 deg at FCODE 13, 0.39 deg at FCODE 14 and 0.52 deg at FCODE 15
   * - ``make thd-cold``
     - tt, -20 C, 1.2 V
     - trimmed to FCODE 14, RCODE 11 at 27 C; -35.4 dBc at -20 C, against -40.9 dBc at 27 C

3 Second review
===============

A second reading of the plan raised four more cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Case
     - Run
     - Result
   * - R1
     - Flatness with codes held needs gm1/gm2 to track within 1.6 percent from -20 to 85 C; one beta multiplier stabilises one device type.
     - ac bench at tt, -20 and 85 C, codes held.
     - holds and is open: 3.81 and 4.99 dB of ripple at tt, -20 C (1.08 and 1.32 V) and 4.22 dB at 85 C, 1.08 V; most of it comes from the loop range (note: common-mode loop runs out of range over temperature and process). The PMOS and NMOS constant-gm cells are not built.
   * - R2
     - The noise budget used a flat section gain of 0.72 where its formula gives 0.65.
     - noise bench with the flat gain.
     - holds and is open: the tap flat gain is -10.0 dB (0.56 a section) at tt and noise is 222.0 uVrms at tt and 305.3 uVrms at ss, 85 C.
   * - R3
     - An input 30 mV off VCM takes the M1 tail below its headroom at ss, 85 C, 1.08 V.
     - ac bench at VCM - 30 mV and + 30 mV at the drift conditions; headroom bench prints the tail margin.
     - holds and is open: 103.3 % f90 error at ss, 85 C, 1.08 V (project row common_mode_f90). The tail is out of saturation hot even with the input at VCM: its margin is -62 mV at tt, 85 C and -99 to -135 mV at sf, ss and fs, 85 C, 1.08 V (headroom bench, whole run; listed as tail_headroom).
   * - R4
     - Section 1 drives two sense pairs and section 2 one, so section 1 sits high.
     - ac bench prints both sections' f90.
     - fixed in part: the buffer carries a copy of the sense pair and a gate load, and the sections still sit 0.68 % apart at tt, 5.04 and 5.01 MHz (listed as section_balance).
