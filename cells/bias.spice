* ============================================================================
* bias.spice - constant-gm bias, start-up and VCM reference
* ============================================================================

.subckt bias VDD VSS VCM IREF_DAC IREF_BUF

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* Both mirrors are self-biased wide-swing cascodes. Each cascode gate sits one
* rppd drop from its mirror gate, so the core needs no extra bias branch.

* PMOS mirror
XMP1   psrc1     pgate     VDD       VDD       sg13_lv_pmos  w=40u     l=4u     ng=8    $ 0.5 uA/sq, long L against VDD drift
XMPC1  ncasc     pcasc     psrc1     VDD       sg13_lv_pmos  w=10u     l=0.5u   ng=2    $ dense cascode for Vsd margin when hot
XMP2   psrc2     pgate     VDD       VDD       sg13_lv_pmos  w=40u     l=4u     ng=8    $ matches XMP1
XMPC2  pgate     pcasc     psrc2     VDD       sg13_lv_pmos  w=10u     l=0.5u   ng=2    $ matches XMPC1
XRP    pgate     pcasc     VSS                 rppd          w=0.5u    l=62u            $ 0.16 V cascode drop at 5 uA

* NMOS pair
XRC    ncasc     ngate     VSS                 rppd          w=0.5u    l=77u            $ 0.2 V cascode drop at 5 uA
XMN1   ngate     ngate     VSS       VSS       sg13_lv_nmos  w=20u     l=4u     ng=4    $ 1 uA/sq at 5 uA
XMC2   pcasc     ncasc     mid       VSS       sg13_lv_nmos  w=80u     l=4u     ng=16   $ low Vth keeps loop gain above 1 near zero current
XMN2   mid       ngate     degen     VSS       sg13_lv_nmos  w=80u     l=4u     ng=16   $ K = 4
XRS    degen     VSS       VSS                 rppd          w=0.5u    l=20.5u          $ sets 5 uA per branch at tt

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The stacked diodes see about 0.85 V while the core is off and pull it on.
* Running, pcasc sits less than 0.25 V above ncasc, so under 10 nA flows.

XMS1   pcasc     pcasc     chain     VSS       sg13_lv_nmos  w=0.3u    l=1u     ng=1    $ weak, nA leakage when running
XMS2   chain     chain     ncasc     VSS       sg13_lv_nmos  w=0.3u    l=1u     ng=1    $ second diode for the 1.32 V margin

* ----------------------------------------------------------------------------
* Reference outputs
* ----------------------------------------------------------------------------

XMO1   IREF_DAC  ncasc     sink1     VSS       sg13_lv_nmos  w=80u     l=10u    ng=16   $ long cascode, under 1 % loss at 0.40 V
XMB1   sink1     ngate     VSS       VSS       sg13_lv_nmos  w=40u     l=4u     ng=8    $ 2 x XMN1 for 10 uA
XMO2   IREF_BUF  ncasc     sink2     VSS       sg13_lv_nmos  w=80u     l=10u    ng=16   $ matches XMO1
XMB2   sink2     ngate     VSS       VSS       sg13_lv_nmos  w=40u     l=4u     ng=8    $ matches XMB1

* ----------------------------------------------------------------------------
* VCM reference
* ----------------------------------------------------------------------------
* VCM is the Vgs of a replica of the section output sink (W=40u L=1u ng=8 at
* 115 uA, scaled to 5u/1u at 14.4 uA) less the Vgs of a wide follower in weak
* inversion. The thresholds cancel, so VCM follows the replica's overdrive and
* stays 70 to 100 mV above the sink's saturation voltage at every corner
* without an rppd drop.

XMP3   psrc3     pgate     VDD       VDD       sg13_lv_pmos  w=115.2u  l=4u     ng=24   $ 2.88 x XMP2 gives 14.4 uA
XMPC3  replica   pcasc     psrc3     VDD       sg13_lv_pmos  w=28.8u   l=0.5u   ng=6    $ 2.88 x XMPC2
XMR    replica   replica   VSS       VSS       sg13_lv_nmos  w=5u      l=1u     ng=1    $ sink finger and current density
XMF    VDD       replica   VCM       VSS       sg13_lv_nmos  w=80u     l=1u     ng=16   $ weak inversion at 0.6 uA
XMFB   VCM       ngate     VSS       VSS       sg13_lv_nmos  w=2.5u    l=4u     ng=1    $ XMN1 / 8, 0.6 uA
XCV    VCM       VSS                           cap_cmim      w=20u     l=20u            $ 0.6 pF against gate kickback

.ends bias
