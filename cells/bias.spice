* ======================================================================
* bias.spice  beta-multiplier reference for rx, vreg, pi and line
* ======================================================================

.subckt bias vdd vss vdll pbias nbias pbiasl

* ----------------------------------------------------------------------
* Beta-multiplier core, 14 uA a branch at tt
* ----------------------------------------------------------------------

* Every core device is a self-cascode pair: a 1 um lower device sets the
* current and a wider upper device on the same gate holds its drain still.
* This cuts the supply sensitivity of the current about fourfold against
* plain 0.5 um devices. Matched pairs use equal finger widths, since the kit
* model changes the current density with finger width.

* core NMOS diode, lower, unit 2 um finger
xmn_diode  core_nm core_n  vss     vss    sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* upper, four times wider for a low drop
xmn_diodec core_n  core_n  core_nm vss    sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* four unit fingers set the 4:1 beta ratio
xmn_beta   core_bm core_n  nsrc    vss    sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* upper, four times wider
xmn_betac  core_p  core_n  core_bm vss    sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* core PMOS diode, lower, unit 5 um finger
xmp_diode  core_pm core_p  vdd     vdd    sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* upper, four times wider
xmp_diodec core_p  core_p  core_pm vdd    sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* equal to the PMOS diode for equal branches
xmp_copy   core_cm core_p  vdd     vdd    sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* upper, four times wider
xmp_copyc  core_n  core_p  core_cm vdd    sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* Degeneration on rsil alone, 8 kohm at 27 C in twelve 47.8 um legs. Its
* +3100 ppm/C follows the fall of mobility with temperature, so the current
* at ss stays near 24 uA from 105 C down to 27 C and rises 6 % at -40 C,
* where the near-flat rppd let it fall to 13.6 uA and slowed the replica.
xr_set     nsrc    vss     vss     rsil   w=0.5u l=47.8u b=11

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

* weak pull-up, well under 1 uA once running
xmp_pull   start   vss     vdd     vdd    sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* releases start-up, strong against the pull-up
xmn_rel    start   core_n  vss     vss    sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* kicks current into the core while start is high
xmn_kick   core_p  start   core_n  vss    sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------
* Outputs, 30 uA each at tt
* ----------------------------------------------------------------------

* two unit fingers, twice the core current
xmp_out    out_pm  core_p  vdd     vdd    sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* upper, four times wider
xmp_outc   nbias   core_p  out_pm  vdd    sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* the convention diode for nbias
xmn_nbias  nbias   nbias   vss     vss    sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two unit fingers, twice the core current
xmn_out    out_nm  core_n  vss     vss    sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* upper, four times wider
xmn_outc   pbias   core_n  out_nm  vss    sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* the convention diode for pbias
xmp_pbias  pbias   pbias   vdd     vdd    sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* two unit fingers, the pbiasl branch
xmn_outl   outl_nm core_n  vss     vss    sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* upper, four times wider
xmn_outlc  pbiasl  core_n  outl_nm vss    sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* the convention diode for pbiasl, on vdll
xmp_pbiasl pbiasl  pbiasl  vdll    vdll   sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------

* Decouple pbias to vdd, pbiasl to vdll and nbias to vss. Each gate voltage
* then follows its own rail through supply ripple, and the mirrored currents
* stay put.

* about 0.8 pF against kick-back from the stages
xmn_dec    vss     nbias   vss     vss    sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* about 0.8 pF, the same on the PMOS side
xmp_dec    vdd     pbias   vdd     vdd    sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* about 0.8 pF, pbiasl against the stages' kick-back
xmp_decl   vdll    pbiasl  vdll    vdll   sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

cw_nbias   nbias   vss     20f
cw_pbias   pbias   vss     20f
cw_pbiasl  pbiasl  vss     20f
cw_core_n  core_n  vss     3f
cw_core_p  core_p  vss     3f

.ends bias
