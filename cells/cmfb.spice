* ============================================================================
* cmfb.spice - section common-mode loop on the sensor wells
* ============================================================================

.subckt cmfb VDD VSS SIP SIN SOP SON WP WN IBF

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------
xrip   SIP   CMIN  VSS rppd  w=0.5u l=770u                      $ 400 kOhm, 2.5 uS on the node
xrin   SIN   CMIN  VSS rppd  w=0.5u l=770u                      $ 400 kOhm
xrop   SOP   CMOUT VSS rppd  w=0.5u l=770u                      $ 400 kOhm
xron   SON   CMOUT VSS rppd  w=0.5u l=770u                      $ 400 kOhm

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The output side is the CMIN device, so ERR rises with the output common
* mode and the driver pulls LEVEL down.
xmct   CTAIL IBF   VDD   VDD   sg13_lv_pmos w=10u l=1u ng=2    $ 10 uA tail
xmco   CMIR  CMOUT CTAIL CTAIL sg13_lv_pmos w=20u l=2u ng=4    $ weak inversion, long for gain
xmci   ERR   CMIN  CTAIL CTAIL sg13_lv_pmos w=20u l=2u ng=4    $ matched to xmco
xmli   CMIR  CMIR  VSS   VSS   sg13_lv_nmos w=4u  l=8u ng=1    $ mirror load, long for gain
xmlo   ERR   CMIR  VSS   VSS   sg13_lv_nmos w=4u  l=8u ng=1    $ mirror load

* ----------------------------------------------------------------------------
* Well driver
* ----------------------------------------------------------------------------
* The feed resistors and the bootstrap capacitors set the dominant pole near
* 4 kHz, so the driver stays small and keeps ERR's pole above 1 MHz. A
* resistor pull-up lets LEVEL reach within tens of mV of VDD.
xmw    LEVEL ERR   VSS   VSS   sg13_lv_nmos w=6u  l=2u ng=2    $ small gate for a fast ERR node
xrw    VDD   LEVEL VSS rppd  w=0.5u l=96u                      $ 50 kOhm pull-up

* ----------------------------------------------------------------------------
* Well feeds
* ----------------------------------------------------------------------------
xrfp   LEVEL WP    VSS rhigh w=0.5u l=1400u                     $ 4 MOhm, corner with the bootstrap near 4 kHz
xrfn   LEVEL WN    VSS rhigh w=0.5u l=1400u                     $ matched to xrfp

.ends cmfb
