* ============================================================================
* retlag_tap.spice - Retlag delay tap top level
* ============================================================================

.subckt retlag_tap VDD VSS INP INN OUTP OUTN VCM
+ FCODE4 FCODE3 FCODE2 FCODE1 FCODE0 RCODE3 RCODE2 RCODE1 RCODE0

* ----------------------------------------------------------------------------
* Bias and trim DACs
* ----------------------------------------------------------------------------
xbias  VDD VSS VCM IREF_DAC IREF_BUF bias
xfdac  VDD VSS IREF_DAC FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 IF1 IF2 IFR freq_dac
xrdac  VDD VSS IFR RCODE0 RCODE1 RCODE2 RCODE3 IR1 IR2 ratio_dac

* ----------------------------------------------------------------------------
* Section 1
* ----------------------------------------------------------------------------
xsec1  VDD VSS INP INN S1P S1N G1P G1N D1P D1N W1P W1N IF1 IR1 section

* ----------------------------------------------------------------------------
* Section 2
* ----------------------------------------------------------------------------
xsec2  VDD VSS S1P S1N S2P S2N G2P G2N D2P D2N W2P W2N IF2 IR2 section

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
xbuf   VDD VSS S2P S2N OUTP OUTN IREF_BUF buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Inter-block routing before layout, at about 0.1 fF/um on Metal2 and Metal3.
* The drawn sections bring their own extracted wiring.
cwi1p  INP      VSS 30f                                        $ 300 um input run
cwi1n  INN      VSS 30f
cws1p  S1P      VSS 20f                                        $ 200 um between sections
cws1n  S1N      VSS 20f
cws2p  S2P      VSS 20f                                        $ 200 um into the buffer
cws2n  S2N      VSS 20f
cwf1   IF1      VSS 40f                                        $ bias runs from the DACs
cwf2   IF2      VSS 40f
cwr1   IR1      VSS 40f
cwr2   IR2      VSS 40f
cwfr   IFR      VSS 20f
cwrd   IREF_DAC VSS 20f
cwrb   IREF_BUF VSS 40f
cwop   OUTP     VSS 30f                                        $ 300 um to the pins
cwon   OUTN     VSS 30f

* Sensor well junctions to the substrate
cjw1p  W1P      VSS 1.03p
cjw1n  W1N      VSS 1.03p
cjw2p  W2P      VSS 1.03p
cjw2n  W2N      VSS 1.03p

.ends retlag_tap
