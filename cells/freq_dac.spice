* ============================================================================
* freq_dac.spice - 5-bit frequency trim current DAC
* ============================================================================

.subckt freq_dac VDD VSS IREF FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 IF1 IF2 IFR

* ----------------------------------------------------------------------------
* PMOS unit array
* ----------------------------------------------------------------------------
* One unit is a 1u/10u finger carrying I_REF/58. The input holds 58 units and
* the output sum is 38 + FCODE units, so I_F = I_REF * (38 + FCODE) / 58.
* The step is 1.5 % of f90 at tt, finer than the 2 % that the function row
* needs, and FCODE 0 and 31 still leave codes spare at ff and ss.

XMPI   IREF      IREF      VDD       VDD       sg13_lv_pmos  w=58u   l=10u    ng=58   $ 58 units, low Vsg keeps the port above 0.5 V
XMPO   sum       IREF      VDD       VDD       sg13_lv_pmos  w=38u   l=10u    ng=38   $ offset, 38 units, f90 step under 2 % at code 0
XMP0   bit0      IREF      VDD       VDD       sg13_lv_pmos  w=1u    l=10u    ng=1    $ 1 unit
XMP1   bit1      IREF      VDD       VDD       sg13_lv_pmos  w=2u    l=10u    ng=2    $ 2 units
XMP2   bit2      IREF      VDD       VDD       sg13_lv_pmos  w=4u    l=10u    ng=4    $ 4 units
XMP3   bit3      IREF      VDD       VDD       sg13_lv_pmos  w=8u    l=10u    ng=8    $ 8 units
XMP4   bit4      IREF      VDD       VDD       sg13_lv_pmos  w=16u   l=10u    ng=16   $ 16 units

* ----------------------------------------------------------------------------
* Ratio reference
* ----------------------------------------------------------------------------
* IFR comes from a second unit array fed from I_MIX, a mix of I_REF and a
* Vgs/R current that falls about 0.13 %/K, so I01 still scales with FCODE but
* rises about 0.47 %/K at tt instead of 0.54 %/K, and gm1 tracks gm2.
* The slope is set by NC, the number of the 16 mix units that XMQC takes from
* Vgs/R (XMQA takes the other 16 - NC from I_REF). Each unit moved lowers the
* slope by about 0.04 %/K. The tap's f90 drift was 6.6 % at NC = 3 and 2.7
* to 3.8 % at NC = 1 to 2, because f90 moves about as much as gm1 does.
* XRQ makes one Vgs/R unit equal to I_REF/58 at tt, 27 C, so IFR is unchanged
* there. Over process it moves by about +-1.5 % at 27 C, which the RCODE range
* absorbs.
*
* A Vgs/R unit follows Vth/R while I_REF follows about 1/R^2, so the Vgs/R
* share of the mix is 7 % at ff and 10 % at ss (27 C, NC = 1.5), and I01
* rises faster with fast NMOS. NC = 1.75 takes out the cold tilt that this
* leaves at ff.
*
* The second array's offset is three units above the first, so I01 grows a
* little slower with FCODE than the other section currents. gm1 grows faster
* with current than gm2, and this holds the trimmed gain ratio within about
* 0.005 dB a code, so the trim's FCODE revisit leaves its RCODE step intact.

* Vgs over rppd
XMQP   slope_bias IREF       VDD       VDD       sg13_lv_pmos  w=5u    l=10u    ng=5    $ 5 units bias XMQ1
XMQ1   slope_bias slope_vgs  VSS       VSS       sg13_lv_nmos  w=5u    l=5u     ng=1    $ weak inversion, Vgs 0.24 V at tt
XMQ2   slope      slope_bias slope_vgs VSS       sg13_lv_nmos  w=10u   l=2u     ng=2    $ follower keeps 77 mV margin cold
XRQ    slope_vgs  VSS        VSS                 rppd          w=0.5u  l=346.5u         $ 8 units of Vgs/R at tt, 27 C
XMQD   slope      slope      VDD       VDD       sg13_lv_pmos  w=8u    l=10u    ng=8    $ 8 units

* mix of I_REF and Vgs/R
XMQA   mix        IREF       VDD       VDD       sg13_lv_pmos  w=14.25u l=10u   ng=14   $ NA = 14.25 units of I_REF
XMQC   mix        slope      VDD       VDD       sg13_lv_pmos  w=1.75u l=10u    ng=1    $ NC = 1.75 units of Vgs/R, the slope knob
XMQN   mix        mix        VSS       VSS       sg13_lv_nmos  w=20u   l=6u     ng=4    $ 16 units, near the output sink density
XMQB   mix_sink   mix        VSS       VSS       sg13_lv_nmos  w=20u   l=6u     ng=4    $ matches XMQN
XMQO   mix_ref    cascode    mix_sink  VSS       sg13_lv_nmos  w=15u   l=4u     ng=3    $ cascode, 57 mV margin at ss hot
XMRI   mix_ref    mix_ref    VDD       VDD       sg13_lv_pmos  w=16.9u l=10u    ng=17   $ 16.9 units, IFR equals I_F at FCODE 15

* second unit array
XMRO   sum_ratio  mix_ref    VDD       VDD       sg13_lv_pmos  w=41u   l=10u    ng=41   $ offset, 41 units
XMR0   ratio0     mix_ref    VDD       VDD       sg13_lv_pmos  w=1u    l=10u    ng=1    $ 1 unit
XMR1   ratio1     mix_ref    VDD       VDD       sg13_lv_pmos  w=2u    l=10u    ng=2    $ 2 units
XMR2   ratio2     mix_ref    VDD       VDD       sg13_lv_pmos  w=4u    l=10u    ng=4    $ 4 units
XMR3   ratio3     mix_ref    VDD       VDD       sg13_lv_pmos  w=8u    l=10u    ng=8    $ 8 units
XMR4   ratio4     mix_ref    VDD       VDD       sg13_lv_pmos  w=16u   l=10u    ng=16   $ 16 units

* ----------------------------------------------------------------------------
* Code switches
* ----------------------------------------------------------------------------
* Transmission gates are scaled with the bit weight, so every unit sees the
* same switch drop and the steps stay binary.

* inverters
XMI0P  fcode0_b  FCODE0    VDD       VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ minimum, static input
XMI0N  fcode0_b  FCODE0    VSS       VSS       sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ minimum, static input
XMI1P  fcode1_b  FCODE1    VDD       VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ minimum, static input
XMI1N  fcode1_b  FCODE1    VSS       VSS       sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ minimum, static input
XMI2P  fcode2_b  FCODE2    VDD       VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ minimum, static input
XMI2N  fcode2_b  FCODE2    VSS       VSS       sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ minimum, static input
XMI3P  fcode3_b  FCODE3    VDD       VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ minimum, static input
XMI3N  fcode3_b  FCODE3    VSS       VSS       sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ minimum, static input
XMI4P  fcode4_b  FCODE4    VDD       VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ minimum, static input
XMI4N  fcode4_b  FCODE4    VSS       VSS       sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ minimum, static input

* transmission gates
XMS0P  bit0      fcode0_b  sum       VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ 0.5u per unit
XMS0N  bit0      FCODE0    sum       VSS       sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ 0.5u per unit
XMS1P  bit1      fcode1_b  sum       VDD       sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ 0.5u per unit
XMS1N  bit1      FCODE1    sum       VSS       sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ 0.5u per unit
XMS2P  bit2      fcode2_b  sum       VDD       sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ 0.5u per unit
XMS2N  bit2      FCODE2    sum       VSS       sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ 0.5u per unit
XMS3P  bit3      fcode3_b  sum       VDD       sg13_lv_pmos  w=4u    l=0.13u  ng=1    $ 0.5u per unit
XMS3N  bit3      FCODE3    sum       VSS       sg13_lv_nmos  w=4u    l=0.13u  ng=1    $ 0.5u per unit
XMS4P  bit4      fcode4_b  sum       VDD       sg13_lv_pmos  w=8u    l=0.13u  ng=2    $ 0.5u per unit
XMS4N  bit4      FCODE4    sum       VSS       sg13_lv_nmos  w=8u    l=0.13u  ng=2    $ 0.5u per unit

* transmission gates of the second array
XMT0P  ratio0    fcode0_b  sum_ratio VDD       sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    $ as XMS0P
XMT0N  ratio0    FCODE0    sum_ratio VSS       sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ as XMS0N
XMT1P  ratio1    fcode1_b  sum_ratio VDD       sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ as XMS1P
XMT1N  ratio1    FCODE1    sum_ratio VSS       sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ as XMS1N
XMT2P  ratio2    fcode2_b  sum_ratio VDD       sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ as XMS2P
XMT2N  ratio2    FCODE2    sum_ratio VSS       sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ as XMS2N
XMT3P  ratio3    fcode3_b  sum_ratio VDD       sg13_lv_pmos  w=4u    l=0.13u  ng=1    $ as XMS3P
XMT3N  ratio3    FCODE3    sum_ratio VSS       sg13_lv_nmos  w=4u    l=0.13u  ng=1    $ as XMS3N
XMT4P  ratio4    fcode4_b  sum_ratio VDD       sg13_lv_pmos  w=8u    l=0.13u  ng=2    $ as XMS4P
XMT4N  ratio4    FCODE4    sum_ratio VSS       sg13_lv_nmos  w=8u    l=0.13u  ng=2    $ as XMS4N

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------

XMND   sum       sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches the output sinks
XMO1   IF1       cascode   sink1     VSS       sg13_lv_nmos  w=50u   l=4u     ng=10   $ cascode, under 1 % loss at 0.40 V
XMB1   sink1     sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ 300 um2, 0.5 % sigma between outputs
XMO2   IF2       cascode   sink2     VSS       sg13_lv_nmos  w=50u   l=4u     ng=10   $ matches XMO1
XMB2   sink2     sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches XMB1
XMO3   IFR       cascode   sink3     VSS       sg13_lv_nmos  w=50u   l=4u     ng=10   $ matches XMO1
XMB3   sink3     sum_ratio VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches XMB1, from the second array
XMNR   sum_ratio sum_ratio VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches XMND

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* The stacked diodes run from a fixed 10 units, not from the code, so the sink
* drains sit one diode Vgs above ground at every code.

XMPH   cascode   IREF      VDD       VDD       sg13_lv_pmos  w=11u   l=10u    ng=11   $ 11 units, I_REF/5.3
XMNH2  cascode   cascode   stack     VSS       sg13_lv_nmos  w=9.1u  l=4u     ng=2    $ XMO1 density at FCODE 15
XMNH1  stack     stack     VSS       VSS       sg13_lv_nmos  w=9.1u  l=6u     ng=2    $ XMND density at FCODE 15

.ends freq_dac
