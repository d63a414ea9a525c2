* ============================================================================
* freq_dac.spice - 5-bit frequency trim current DAC
* ============================================================================

.subckt freq_dac VDD VSS IREF FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 IF1 IF2 IFR

* ----------------------------------------------------------------------------
* PMOS unit array
* ----------------------------------------------------------------------------
* One unit is a 1u/10u finger carrying I_REF/43. The input holds 43 units and
* the output sum is 28 + FCODE units, so I_F = I_REF * (28 + FCODE) / 43.

XMPI   IREF      IREF      VDD       VDD       sg13_lv_pmos  w=43u   l=10u    ng=43   $ 43 units, low Vsg keeps the port near 0.5 V
XMPO   sum       IREF      VDD       VDD       sg13_lv_pmos  w=28u   l=10u    ng=28   $ offset, 28 units, f90 step under 2 % at code 0
XMP0   bit0      IREF      VDD       VDD       sg13_lv_pmos  w=1u    l=10u    ng=1    $ 1 unit
XMP1   bit1      IREF      VDD       VDD       sg13_lv_pmos  w=2u    l=10u    ng=2    $ 2 units
XMP2   bit2      IREF      VDD       VDD       sg13_lv_pmos  w=4u    l=10u    ng=4    $ 4 units
XMP3   bit3      IREF      VDD       VDD       sg13_lv_pmos  w=8u    l=10u    ng=8    $ 8 units
XMP4   bit4      IREF      VDD       VDD       sg13_lv_pmos  w=16u   l=10u    ng=16   $ 16 units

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

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------

XMND   sum       sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches the output sinks
XMO1   IF1       cascode   sink1     VSS       sg13_lv_nmos  w=50u   l=4u     ng=10   $ cascode, under 1 % loss at 0.40 V
XMB1   sink1     sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ 300 um2, 0.5 % sigma between outputs
XMO2   IF2       cascode   sink2     VSS       sg13_lv_nmos  w=50u   l=4u     ng=10   $ matches XMO1
XMB2   sink2     sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches XMB1
XMO3   IFR       cascode   sink3     VSS       sg13_lv_nmos  w=50u   l=4u     ng=10   $ matches XMO1
XMB3   sink3     sum       VSS       VSS       sg13_lv_nmos  w=50u   l=6u     ng=10   $ matches XMB1

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* The stacked diodes run from a fixed 10 units, not from the code, so the sink
* drains sit one diode Vgs above ground at every code.

XMPH   cascode   IREF      VDD       VDD       sg13_lv_pmos  w=8u    l=10u    ng=8    $ 8 units, I_REF/5.4
XMNH2  cascode   cascode   stack     VSS       sg13_lv_nmos  w=9.1u  l=4u     ng=2    $ XMO1 density at FCODE 15
XMNH1  stack     stack     VSS       VSS       sg13_lv_nmos  w=9.1u  l=6u     ng=2    $ XMND density at FCODE 15

.ends freq_dac
