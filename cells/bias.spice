* ============================================================================
* bias.spice - constant-gm bias, start-up and VCM reference
* ============================================================================

.subckt bias VDD VSS VCM IREF_DAC IREF_BUF

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The PMOS cascode gate comes from its own diode branch, so XMC2 returns to
* pgate instead of sitting one rppd drop below it. This keeps the NMOS stack
* in saturation at 1.08 V, 85 C. Each PMOS cascode sits in its own n-well tied
* to its source, which lowers its Vsg by about 0.1 V.

* PMOS mirror
XMP1   psrc1     pgate     VDD       VDD       sg13_lv_pmos  w=14u     l=4u     ng=2    $ 1.5 uA/sq, Vsg spans both Vdsat at ff hot
XMPC1  ncasc     pcasc     psrc1     psrc1     sg13_lv_pmos  w=80u     l=0.5u   ng=16   $ weak inversion for low Vsg
XMP2   psrc2     pgate     VDD       VDD       sg13_lv_pmos  w=14u     l=4u     ng=2    $ matches XMP1
XMPC2  pgate     pcasc     psrc2     psrc2     sg13_lv_pmos  w=80u     l=0.5u   ng=16   $ matches XMPC1

* PMOS cascode bias
* The diode is short-channel because its Vsg then drifts with temperature as
* the cascode's does. An rppd drop grows by 80 % from ss cold to ff hot, more
* than the window between XMP2 and XMPC2 allows.
XMPD   pcasc     pcasc     VDD       VDD       sg13_lv_pmos  w=0.45u   l=0.25u  ng=1    $ XMP2 Vsd 53 to 65 mV over Vdsat
XMNP   pcasc     ngate     VSS       VSS       sg13_lv_nmos  w=10u     l=4u     ng=2    $ XMN1 / 2, 2.6 uA

* NMOS pair
XRC    ncasc     ngate     VSS                 rppd          w=0.5u    l=72u            $ 0.19 V cascode drop at 5 uA
XMN1   ngate     ngate     VSS       VSS       sg13_lv_nmos  w=20u     l=4u     ng=4    $ 1 uA/sq at 5 uA
XMC2   pgate     ncasc     mid       VSS       sg13_lv_nmos  w=160u    l=4u     ng=32   $ low Vgs leaves XMN2 its margin cold
XMN2   mid       ngate     degen     VSS       sg13_lv_nmos  w=80u     l=4u     ng=16   $ K = 4
XRS    degen     VSS       VSS                 rppd          w=0.5u    l=20.75u         $ sets 5 uA per branch at tt

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* While the core is off, XMNP is off and pcasc floats up to VDD less one
* diode, so XMS1 pulls ncasc and then ngate up. Running, pcasc sits at most
* 0.39 V above ncasc (ff, -20 C, 1.32 V), which leaks under 10 nA.
*
* XMS1 alone started the core in about 25 us at ss, -20 C, 1.08 V, longer
* than the 10 us of ngspice's transient operating point, which then stopped
* half-started with VCM near 0.12 V. While XMSS sees no current on ngate, the
* guard pulls pgate down, so the PMOS mirrors charge ncasc and the replica at
* full strength and the core starts within 3.3 us at every corner. Running,
* guard stays under 10 mV and XMSI leaks at most 5 nA into pgate.

XMS1   ncasc     ncasc     pcasc     VDD       sg13_lv_pmos  w=0.3u    l=4u     ng=1    $ weak, nA leakage when running
XMSU   guard     VSS       VDD       VDD       sg13_lv_pmos  w=0.3u    l=40u    ng=1    $ 0.15 to 0.42 uA pull-up
XMSS   guard     ngate     VSS       VSS       sg13_lv_nmos  w=10u     l=4u     ng=2    $ XMN1 / 2, five times the pull-up
XMSI   pgate     guard     VSS       VSS       sg13_lv_nmos  w=0.5u    l=2u     ng=1    $ a few uA into pgate while off

* ----------------------------------------------------------------------------
* Reference outputs
* ----------------------------------------------------------------------------

XMO1   IREF_DAC  ncasc     sink1     VSS       sg13_lv_nmos  w=160u    l=10u    ng=32   $ long for under 1 % loss, wide for low Vgs
XMB1   sink1     ngate     VSS       VSS       sg13_lv_nmos  w=40u     l=4u     ng=8    $ 2 x XMN1 for 10 uA
XMO2   IREF_BUF  ncasc     sink2     VSS       sg13_lv_nmos  w=160u    l=10u    ng=32   $ matches XMO1
XMB2   sink2     ngate     VSS       VSS       sg13_lv_nmos  w=40u     l=4u     ng=8    $ matches XMB1

* ----------------------------------------------------------------------------
* VCM reference
* ----------------------------------------------------------------------------
* VCM is the Vgs of a replica of the section output sink (W=40u L=1u ng=8 at
* 115 uA, scaled to 5u/1u at 14.4 uA) less the Vgs of a wide follower in weak
* inversion. The thresholds cancel, so VCM follows the replica's overdrive and
* stays 70 to 100 mV above the sink's saturation voltage at every corner
* without an rppd drop.

XMP3   psrc3     pgate     VDD       VDD       sg13_lv_pmos  w=40.32u  l=4u     ng=6    $ 2.88 x XMP2 gives 14.4 uA
XMPC3  replica   pcasc     psrc3     psrc3     sg13_lv_pmos  w=230.4u  l=0.5u   ng=48   $ 2.88 x XMPC2
XMR    replica   replica   VSS       VSS       sg13_lv_nmos  w=4u      l=1u     ng=1    $ above the sink density, margin at FCODE 31
XMF    VDD       replica   VCM       VSS       sg13_lv_nmos  w=80u     l=1u     ng=16   $ weak inversion at 0.6 uA
XMFB   VCM       ngate     VSS       VSS       sg13_lv_nmos  w=2.5u    l=4u     ng=1    $ XMN1 / 8, 0.6 uA
XCV    VCM       VSS                           cap_cmim      w=20u     l=20u            $ 0.6 pF against gate kickback

.ends bias
