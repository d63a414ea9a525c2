* ============================================================================
* cmfb.spice - section common-mode loop, output held to input
* ============================================================================

.subckt cmfb VDD VSS SIP SIN SOP SON GP GN DP DN IBF

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------
xrip   SIP   CMIN  VSS rppd w=0.5u l=193u                  $ 100 kOhm, least load allowed
xrin   SIN   CMIN  VSS rppd w=0.5u l=193u                  $ 100 kOhm
xrop   SOP   CMOUT VSS rppd w=0.5u l=193u                  $ 100 kOhm
xron   SON   CMOUT VSS rppd w=0.5u l=193u                  $ 100 kOhm

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
xmct   CTAIL IBF   VDD   VDD   sg13_lv_pmos w=20u l=1u ng=4    $ 20 uA tail
xmco   CTL   CMOUT CTAIL CTAIL sg13_lv_pmos w=20u l=1u ng=4    $ weak inversion for gain
xmci   CMIR  CMIN  CTAIL CTAIL sg13_lv_pmos w=20u l=1u ng=4    $ matched to xmco
xmli   CMIR  CMIR  VSS   VSS   sg13_lv_nmos w=4u  l=8u ng=1    $ mirror load, long for gain
xmlo   CTL   CMIR  VSS   VSS   sg13_lv_nmos w=4u  l=8u ng=1    $ mirror load
xmcc   VSS   CTL   VSS   VSS   sg13_lv_nmos w=40u l=10u ng=8   $ dominant pole, about 2.4 pF

* ----------------------------------------------------------------------------
* Steering into G, removal at the sensor drains
* ----------------------------------------------------------------------------
* The removal mirror takes its reference from the same PMOS diode as the
* injection, and its own diode sits near the sensor drain voltage, so the two
* currents agree and the multiplier diode keeps its bias.

xms0   STP   CTL   VSS   VSS   sg13_lv_nmos w=12u l=2u ng=3    $ reference leg
xmsd   STP   STP   VDD   VDD   sg13_lv_pmos w=15u l=1u ng=3    $ steering mirror diode
xmsgp  GP    STP   VDD   VDD   sg13_lv_pmos w=60u l=1u ng=12   $ 4x into GP, saturated up to 180 uA
xmsgn  GN    STP   VDD   VDD   sg13_lv_pmos w=60u l=1u ng=12   $ 4x into GN
xmsc   SRM   STP   VDD   VDD   sg13_lv_pmos w=15u l=1u ng=3    $ 1x copy for the removal mirror
xmsm   SRM   SRM   VSS   VSS   sg13_lv_nmos w=12u l=2u ng=3    $ removal diode
xmsrp  DP    SRM   VSS   VSS   sg13_lv_nmos w=48u l=2u ng=12   $ removes what xmsgp adds
xmsrn  DN    SRM   VSS   VSS   sg13_lv_nmos w=48u l=2u ng=12   $ removes what xmsgn adds

.ends cmfb
