* ======================================================================
* pi.spice  3-bit interpolator between in and in plus one stage
* ======================================================================

* ----------------------------------------------------------------------
* Stage copy: starved NAND pair
* ----------------------------------------------------------------------

* Device for device the line stage, so the late input trails the early one
* by exactly one coarse step.

.subckt pi_stage prev entry next pbias nbias vdd vss
* as in the line stage
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* as in the line stage
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
* as in the line stage
xmp_xa     mid     prev    rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as in the line stage
xmp_xb     mid     entry   rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as in the line stage
xmn_xa     mid     prev    x_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as in the line stage
xmn_xb     x_stack entry   rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as in the line stage
xmp_ya     next    mid     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as in the line stage
xmp_yb     next    vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as in the line stage
xmn_ya     next    mid     y_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as in the line stage
xmn_yb     y_stack vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw_mid     mid     vss     1f
cw_next    next    vss     1f
cw_rail_p  rail_p  vss     0.5f
cw_rail_n  rail_n  vss     0.5f
.ends pi_stage

* ----------------------------------------------------------------------
* Head: starved NAND
* ----------------------------------------------------------------------

* The early edge leaves a starved NAND, so it has the slope of a line y node
* and the ramp drivers see like edges on both sides.

.subckt pi_head in early pbias nbias vdd vss
* as in the line stage
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* as in the line stage
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
* as a y NAND of the line stage
xmp_a      early   in      rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as a y NAND of the line stage
xmp_b      early   vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as a y NAND of the line stage
xmn_a      early   in      stack   vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as a y NAND of the line stage
xmn_b      stack   vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw_rail_p  rail_p  vss     0.5f
cw_rail_n  rail_n  vss     0.5f
.ends pi_head

* ----------------------------------------------------------------------
* Ramp driver: starved NAND
* ----------------------------------------------------------------------

* The starved output into the unit inputs makes the slow edge that lets the
* units blend two edges one stage apart. The driver is a NAND with the inputs
* of an x NAND, so it loads the stage copy as a line stage does, and with the
* head NAND it forms a pair whose threshold offsets cancel as in a stage.

.subckt pi_ramp in ramp pbias nbias vdd vss
* pbias unit fingers, sets the rising ramp
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* nbias unit fingers, sets the falling ramp
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=12u l=0.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
* as an x NAND input
xmp_a      ramp    in      rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as an x NAND input
xmp_b      ramp    vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as an x NAND input
xmn_a      ramp    in      stack   vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as an x NAND input
xmn_b      stack   vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw_ramp    ramp    vss     3f
cw_rail_p  rail_p  vss     0.5f
cw_rail_n  rail_n  vss     0.5f
.ends pi_ramp

* ----------------------------------------------------------------------
* Blend unit: tri-state inverter
* ----------------------------------------------------------------------

* The enable pair sits next to the shared output, so an idle unit adds only
* its two enable drains there.

.subckt pi_unit ramp enable enable_b blend vdd vss
* one eighth of the blend drive, light on the ramp
xmp_input  stack_p ramp    vdd     vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* wider than the input PMOS, off the ramp
xmp_enable blend   enable_b stack_p vdd    sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* wider than the input NMOS, off the ramp
xmn_enable blend   enable  stack_n vss    sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* one eighth of the blend drive, light on the ramp
xmn_input  stack_n ramp    vss     vss    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends pi_unit

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------

.subckt pi in
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ out pbias nbias vdd vss

* early and late edges
* Two equal heads each drive one input, as a line y node does, so the stage
* copy and the early ramp start from like edges at the same time.
xhead_stage in     head    pbias nbias vdd vss pi_head
xhead_ramp  in     early   pbias nbias vdd vss pi_head
cw_head    head    vss     1f
cw_early   early   vss     1f
xstage     head    vdd     late    pbias nbias vdd vss pi_stage

* ramps
xramp_early early   ramp_early pbias nbias vdd vss pi_ramp
xramp_late  late    ramp_late  pbias nbias vdd vss pi_ramp

* fine code complements
* static level, small
xmp_inv0   fine_b0 fine0   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* static level, small
xmn_inv0   fine_b0 fine0   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine0   fine0   vss     2f
* same as inverter 0
xmp_inv1   fine_b1 fine1   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as inverter 0
xmn_inv1   fine_b1 fine1   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine1   fine1   vss     2f
* same as inverter 0
xmp_inv2   fine_b2 fine2   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as inverter 0
xmn_inv2   fine_b2 fine2   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine2   fine2   vss     2f
* same as inverter 0
xmp_inv3   fine_b3 fine3   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as inverter 0
xmn_inv3   fine_b3 fine3   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine3   fine3   vss     2f
* same as inverter 0
xmp_inv4   fine_b4 fine4   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as inverter 0
xmn_inv4   fine_b4 fine4   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine4   fine4   vss     2f
* same as inverter 0
xmp_inv5   fine_b5 fine5   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as inverter 0
xmn_inv5   fine_b5 fine5   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine5   fine5   vss     2f
* same as inverter 0
xmp_inv6   fine_b6 fine6   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as inverter 0
xmn_inv6   fine_b6 fine6   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cw_fine6   fine6   vss     2f

* blend units
* Unit k takes the late ramp when fine[k] is high. Unit 7 stays on the early
* ramp, and its late twin stays off to keep the two ramp loads equal.
xunit_early0 ramp_early fine_b0 fine0   blend vdd vss pi_unit
xunit_late0  ramp_late  fine0   fine_b0 blend vdd vss pi_unit
xunit_early1 ramp_early fine_b1 fine1   blend vdd vss pi_unit
xunit_late1  ramp_late  fine1   fine_b1 blend vdd vss pi_unit
xunit_early2 ramp_early fine_b2 fine2   blend vdd vss pi_unit
xunit_late2  ramp_late  fine2   fine_b2 blend vdd vss pi_unit
xunit_early3 ramp_early fine_b3 fine3   blend vdd vss pi_unit
xunit_late3  ramp_late  fine3   fine_b3 blend vdd vss pi_unit
xunit_early4 ramp_early fine_b4 fine4   blend vdd vss pi_unit
xunit_late4  ramp_late  fine4   fine_b4 blend vdd vss pi_unit
xunit_early5 ramp_early fine_b5 fine5   blend vdd vss pi_unit
xunit_late5  ramp_late  fine5   fine_b5 blend vdd vss pi_unit
xunit_early6 ramp_early fine_b6 fine6   blend vdd vss pi_unit
xunit_late6  ramp_late  fine6   fine_b6 blend vdd vss pi_unit
xunit_early7 ramp_early vdd     vss     blend vdd vss pi_unit
xunit_late7  ramp_late  vss     vdd     blend vdd vss pi_unit
cw_blend   blend   vss     3f

* output inverter
* drives the line tree and the retime clock, about 40 fF
xmp_out    out     blend   vdd     vdd    sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* two thirds of the PMOS for equal edges
xmn_out    out     blend   vss     vss    sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
cw_out     out     vss     5f

.ends pi
