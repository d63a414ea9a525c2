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
xmcc   VSS   CTL   VSS   VSS   sg13_lv_nmos w=10u l=10u ng=2   $ dominant pole, about 0.6 pF

* ----------------------------------------------------------------------------
* Steering into G, removal at the sensor drains
* ----------------------------------------------------------------------------
xms0   STP   CTL   VSS   VSS   sg13_lv_nmos w=4u  l=2u ng=1    $ quarter-size reference leg
xmsd   STP   STP   VDD   VDD   sg13_lv_pmos w=5u  l=1u ng=1    $ steering mirror diode
xmsgp  GP    STP   VDD   VDD   sg13_lv_pmos w=20u l=1u ng=4    $ 4x into GP
xmsgn  GN    STP   VDD   VDD   sg13_lv_pmos w=20u l=1u ng=4    $ 4x into GN
xmsrp  DP    CTL   VSS   VSS   sg13_lv_nmos w=16u l=2u ng=4    $ removes what xmsgp adds
xmsrn  DN    CTL   VSS   VSS   sg13_lv_nmos w=16u l=2u ng=4    $ removes what xmsgn adds

.ends cmfb
