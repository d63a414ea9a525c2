* ============================================================================
* cmfb.spice - section common-mode loop on the sensor well
* ============================================================================

.subckt cmfb VDD VSS SIP SIN SOP SON WELL IBF

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------
xrip   SIP   CMIN  VSS rppd w=0.5u l=770u                  $ 400 kOhm, 2.5 uS on the node
xrin   SIN   CMIN  VSS rppd w=0.5u l=770u                  $ 400 kOhm
xrop   SOP   CMOUT VSS rppd w=0.5u l=770u                  $ 400 kOhm
xron   SON   CMOUT VSS rppd w=0.5u l=770u                  $ 400 kOhm

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The output side is the CMIN device, so ERR rises with the output common
* mode and the second stage pulls WELL down.
xmct   CTAIL IBF   VDD   VDD   sg13_lv_pmos w=10u l=1u ng=2    $ 10 uA tail
xmco   CMIR  CMOUT CTAIL CTAIL sg13_lv_pmos w=20u l=2u ng=4    $ weak inversion, long for gain
xmci   ERR   CMIN  CTAIL CTAIL sg13_lv_pmos w=20u l=2u ng=4    $ matched to xmco
xmli   CMIR  CMIR  VSS   VSS   sg13_lv_nmos w=4u  l=8u ng=1    $ mirror load, long for gain
xmlo   ERR   CMIR  VSS   VSS   sg13_lv_nmos w=4u  l=8u ng=1    $ mirror load
xmcc   VSS   ERR   VSS   VSS   sg13_lv_nmos w=100u l=10u ng=20 $ dominant pole, about 6 pF, crossover under the sense pole

* ----------------------------------------------------------------------------
* Well driver
* ----------------------------------------------------------------------------
* A resistor load lets WELL reach within a few tens of mV of VDD, which the
* reverse-bias end of the range needs at 1.08 V.
xmw    WELL  ERR   VSS   VSS   sg13_lv_nmos w=24u l=8u ng=6    $ six mirror units, ERR near CMIR at 15 uA
xrw    VDD   WELL  VSS rppd w=0.5u l=96u                   $ 50 kOhm, WELL near 0.45 V at tt

.ends cmfb
