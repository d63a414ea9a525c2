* ============================================================================
* buffer.spice - PMOS source-follower output buffer
* ============================================================================

.subckt buffer VDD VSS INP INN OUTP OUTN IBB

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb    IBB   IBB   VDD  VDD  sg13_lv_pmos w=10u  l=2u ng=2    $ 10 uA from the bias
xmcp   OUTP  IBB   VDD  VDD  sg13_lv_pmos w=120u l=2u ng=24   $ 12 units, 120 uA, for the 5 MHz lag
xmcn   OUTN  IBB   VDD  VDD  sg13_lv_pmos w=120u l=2u ng=24   $ 12 units, 120 uA

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Each follower sits in its own n-well tied to its source, so it has no body effect.
xmfp   VSS   INP   OUTP OUTP sg13_lv_pmos w=100u l=0.5u ng=20 $ density of the 75 uA cut, lag 1.2 deg at 5 MHz
xmfn   VSS   INN   OUTN OUTN sg13_lv_pmos w=100u l=0.5u ng=20 $ matched to xmfp

* ----------------------------------------------------------------------------
* Dummy load
* ----------------------------------------------------------------------------
* Section 2 must see the load that section 1 sees: the next section's
* sense pair and its input gates.
xrdp   INP   DUMCM VSS  rppd w=0.5u l=770u                    $ copy of the sense pair
xrdn   INN   DUMCM VSS  rppd w=0.5u l=770u                    $ copy of the sense pair
xmdp   VDD   INP   VDD  VDD  sg13_lv_pmos w=192u l=0.5u ng=48 $ section input with its drawn wiring
xmdn   VDD   INN   VDD  VDD  sg13_lv_pmos w=192u l=0.5u ng=48 $ section input with its drawn wiring

.ends buffer
