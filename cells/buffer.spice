* ============================================================================
* buffer.spice - PMOS source-follower output buffer
* ============================================================================

.subckt buffer VDD VSS INP INN OUTP OUTN IBB

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb    IBB   IBB   VDD  VDD  sg13_lv_pmos w=10u  l=2u ng=2    $ 10 uA from the bias
xmcp   OUTP  IBB   VDD  VDD  sg13_lv_pmos w=150u l=2u ng=30   $ 15 units, 150 uA, the noise budget of the buffer
xmcn   OUTN  IBB   VDD  VDD  sg13_lv_pmos w=150u l=2u ng=30   $ 15 units, 150 uA

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Each follower sits in its own n-well tied to its source, so it has no body effect.
xmfp   VSS   INP   OUTP OUTP sg13_lv_pmos w=60u  l=0.5u ng=12 $ gm near 1.3 mS, pole above 180 MHz
xmfn   VSS   INN   OUTN OUTN sg13_lv_pmos w=60u  l=0.5u ng=12 $ matched to xmfp

* ----------------------------------------------------------------------------
* Dummy load
* ----------------------------------------------------------------------------
* Section 2 must see the load that section 1 sees: the next section's
* sense pair and its input gates.
xrdp   INP   DUMCM VSS  rppd w=0.5u l=193u                    $ copy of the sense pair
xrdn   INN   DUMCM VSS  rppd w=0.5u l=193u                    $ copy of the sense pair
xmdp   VDD   INP   VDD  VDD  sg13_lv_pmos w=35u  l=1u ng=7    $ pads the gate load
xmdn   VDD   INN   VDD  VDD  sg13_lv_pmos w=35u  l=1u ng=7    $ pads the gate load

.ends buffer
