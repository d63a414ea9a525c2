* ============================================================================
* ratio_dac.spice - 4-bit ratio trim current DAC
* ============================================================================

.subckt ratio_dac VDD VSS IF RCODE0 RCODE1 RCODE2 RCODE3 IR1 IR2

* ----------------------------------------------------------------------------
* PMOS unit array
* ----------------------------------------------------------------------------
* One unit is a 1u/10u finger carrying I_F/64. The input holds 64 units and
* the output sum is 56 + RCODE units, so I_R = I_F * (56 + RCODE) / 64.

XMPI   IF        IF        VDD       VDD       sg13_lv_pmos  w=64u    l=10u    ng=64   $ 64 units, low Vsg keeps the port above 0.5 V
XMPO   sum       IF        VDD       VDD       sg13_lv_pmos  w=56u    l=10u    ng=56   $ offset, 56 units
XMP0   bit0      IF        VDD       VDD       sg13_lv_pmos  w=1u     l=10u    ng=1    $ 1 unit
XMP1   bit1      IF        VDD       VDD       sg13_lv_pmos  w=2u     l=10u    ng=2    $ 2 units
XMP2   bit2      IF        VDD       VDD       sg13_lv_pmos  w=4u     l=10u    ng=4    $ 4 units
XMP3   bit3      IF        VDD       VDD       sg13_lv_pmos  w=8u     l=10u    ng=8    $ 8 units

* ----------------------------------------------------------------------------
* Code switches
* ----------------------------------------------------------------------------

* inverters
XMI0P  rcode0_b  RCODE0    VDD       VDD       sg13_lv_pmos  w=0.5u   l=0.13u  ng=1    $ minimum, static input
XMI0N  rcode0_b  RCODE0    VSS       VSS       sg13_lv_nmos  w=0.3u   l=0.13u  ng=1    $ minimum, static input
XMI1P  rcode1_b  RCODE1    VDD       VDD       sg13_lv_pmos  w=0.5u   l=0.13u  ng=1    $ minimum, static input
XMI1N  rcode1_b  RCODE1    VSS       VSS       sg13_lv_nmos  w=0.3u   l=0.13u  ng=1    $ minimum, static input
XMI2P  rcode2_b  RCODE2    VDD       VDD       sg13_lv_pmos  w=0.5u   l=0.13u  ng=1    $ minimum, static input
XMI2N  rcode2_b  RCODE2    VSS       VSS       sg13_lv_nmos  w=0.3u   l=0.13u  ng=1    $ minimum, static input
XMI3P  rcode3_b  RCODE3    VDD       VDD       sg13_lv_pmos  w=0.5u   l=0.13u  ng=1    $ minimum, static input
XMI3N  rcode3_b  RCODE3    VSS       VSS       sg13_lv_nmos  w=0.3u   l=0.13u  ng=1    $ minimum, static input

* transmission gates
XMS0P  bit0      rcode0_b  sum       VDD       sg13_lv_pmos  w=0.5u   l=0.13u  ng=1    $ 0.5u per unit
XMS0N  bit0      RCODE0    sum       VSS       sg13_lv_nmos  w=0.5u   l=0.13u  ng=1    $ 0.5u per unit
XMS1P  bit1      rcode1_b  sum       VDD       sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ 0.5u per unit
XMS1N  bit1      RCODE1    sum       VSS       sg13_lv_nmos  w=1u     l=0.13u  ng=1    $ 0.5u per unit
XMS2P  bit2      rcode2_b  sum       VDD       sg13_lv_pmos  w=2u     l=0.13u  ng=1    $ 0.5u per unit
XMS2N  bit2      RCODE2    sum       VSS       sg13_lv_nmos  w=2u     l=0.13u  ng=1    $ 0.5u per unit
XMS3P  bit3      rcode3_b  sum       VDD       sg13_lv_pmos  w=4u     l=0.13u  ng=1    $ 0.5u per unit
XMS3N  bit3      RCODE3    sum       VSS       sg13_lv_nmos  w=4u     l=0.13u  ng=1    $ 0.5u per unit

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------

XMND   sum       sum       VSS       VSS       sg13_lv_nmos  w=50u    l=6u     ng=10   $ matches the output sinks
XMO1   IR1       cascode   sink1     VSS       sg13_lv_nmos  w=50u    l=4u     ng=10   $ cascode, under 1 % loss at 0.40 V
XMB1   sink1     sum       VSS       VSS       sg13_lv_nmos  w=50u    l=6u     ng=10   $ 300 um2, 0.5 % sigma between outputs
XMO2   IR2       cascode   sink2     VSS       sg13_lv_nmos  w=50u    l=4u     ng=10   $ matches XMO1
XMB2   sink2     sum       VSS       VSS       sg13_lv_nmos  w=50u    l=6u     ng=10   $ matches XMB1

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

XMPH   cascode   IF        VDD       VDD       sg13_lv_pmos  w=8u     l=10u    ng=8    $ 8 units, I_F/8
XMNH2  cascode   cascode   stack     VSS       sg13_lv_nmos  w=5.5u   l=4u     ng=2    $ above XMO1 density, sinks keep 57 mV hot
XMNH1  stack     stack     VSS       VSS       sg13_lv_nmos  w=6.25u  l=6u     ng=2    $ XMND density at RCODE 8

.ends ratio_dac
