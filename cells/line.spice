* ======================================================================
* line.spice  32-stage NAND-pair coarse delay line
* ======================================================================

* ----------------------------------------------------------------------
* Stage: starved NAND pair
* ----------------------------------------------------------------------

* Stage i passes y[i+1] to y[i] through two NANDs, or starts the edge
* from its entry NAND. The x and y NANDs of a stage never pull the same way at
* once, so they share one starving device on each rail. Each edge makes one
* P-limited and one N-limited transition in every stage, so the stage adds
* no rise-to-fall difference whatever the P to N current ratio.

.subckt line_stage prev entry next pbias nbias vdd vss
* three pbias unit fingers, 90 uA limit at tt
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
* five nbias unit fingers, 150 uA limit at tt, for the stacked pull-down
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u

* small, the starving sets the edge rate
xmp_xa     mid     prev    rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as xmp_xa
xmp_xb     mid     entry   rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* small, pass-through input next to the output
xmn_xa     mid     prev    x_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as xmn_xa
xmn_xb     x_stack entry   rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* matches the x NAND
xmp_ya     next    mid     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* always off, keeps the y load equal to the x load
xmp_yb     next    vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* matches the x NAND
xmn_ya     next    mid     y_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* matches the x NAND
xmn_yb     y_stack vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

cw_mid     mid     vss     1f
cw_next    next    vss     1f
cw_rail_p  rail_p  vss     0.5f
cw_rail_n  rail_n  vss     0.5f
.ends line_stage

* ----------------------------------------------------------------------
* Entry NAND
* ----------------------------------------------------------------------

* The clock input sits next to the output, so a sel change while the clock
* is low moves only the inner stack node and never the entry output. All 32
* clock inputs hang on in, so they are small; the entry drives one x NAND
* input.

.subckt line_entry clock sel entry vdd vss
* half the stage devices, light on in
xmp_clock  entry   clock   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as the clock PMOS
xmp_sel    entry   sel     vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* half the stage devices, light on in
xmn_clock  entry   clock   stack   vss    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
* same as the clock NMOS
xmn_sel    stack   sel     vss     vss    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
cw_entry   entry   vss     0.8f
.ends line_entry

* Entry 0 drives the output NAND, not an x NAND.

.subckt line_entry0 clock sel entry vdd vss
* three times the stage devices for the output NAND input
xmp_clock  entry   clock   vdd     vdd    sg13_lv_pmos w=1.8u l=0.13u ng=3 ad=0.432p as=0.432p pd=3.84u ps=3.84u
* same as the clock PMOS
xmp_sel    entry   sel     vdd     vdd    sg13_lv_pmos w=1.8u l=0.13u ng=3 ad=0.432p as=0.432p pd=3.84u ps=3.84u
* three times the stage devices
xmn_clock  entry   clock   stack   vss    sg13_lv_nmos w=1.5u l=0.13u ng=3 ad=0.36p as=0.36p pd=3.44u ps=3.44u
* same as the clock NMOS
xmn_sel    stack   sel     vss     vss    sg13_lv_nmos w=1.5u l=0.13u ng=3 ad=0.36p as=0.36p pd=3.44u ps=3.44u
cw_entry   entry   vss     0.8f
.ends line_entry0

* ----------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------

.subckt line in
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ out pbias nbias vdd vss

* input
* The entries hang on in directly, with no tree, to save two gate delays
* at code 0. The interpolator's output stage drives them.
cw_in      in      vss     30f

* entry NANDs
xentry0   in     sel0   entry0   vdd vss line_entry0
cw_sel0    sel0    vss     2f
xentry1   in     sel1   entry1   vdd vss line_entry
cw_sel1    sel1    vss     2f
xentry2   in     sel2   entry2   vdd vss line_entry
cw_sel2    sel2    vss     2f
xentry3   in     sel3   entry3   vdd vss line_entry
cw_sel3    sel3    vss     2f
xentry4   in     sel4   entry4   vdd vss line_entry
cw_sel4    sel4    vss     2f
xentry5   in     sel5   entry5   vdd vss line_entry
cw_sel5    sel5    vss     2f
xentry6   in     sel6   entry6   vdd vss line_entry
cw_sel6    sel6    vss     2f
xentry7   in     sel7   entry7   vdd vss line_entry
cw_sel7    sel7    vss     2f
xentry8   in     sel8   entry8   vdd vss line_entry
cw_sel8    sel8    vss     2f
xentry9   in     sel9   entry9   vdd vss line_entry
cw_sel9    sel9    vss     2f
xentry10  in     sel10  entry10  vdd vss line_entry
cw_sel10   sel10   vss     2f
xentry11  in     sel11  entry11  vdd vss line_entry
cw_sel11   sel11   vss     2f
xentry12  in     sel12  entry12  vdd vss line_entry
cw_sel12   sel12   vss     2f
xentry13  in     sel13  entry13  vdd vss line_entry
cw_sel13   sel13   vss     2f
xentry14  in     sel14  entry14  vdd vss line_entry
cw_sel14   sel14   vss     2f
xentry15  in     sel15  entry15  vdd vss line_entry
cw_sel15   sel15   vss     2f
xentry16  in     sel16  entry16  vdd vss line_entry
cw_sel16   sel16   vss     2f
xentry17  in     sel17  entry17  vdd vss line_entry
cw_sel17   sel17   vss     2f
xentry18  in     sel18  entry18  vdd vss line_entry
cw_sel18   sel18   vss     2f
xentry19  in     sel19  entry19  vdd vss line_entry
cw_sel19   sel19   vss     2f
xentry20  in     sel20  entry20  vdd vss line_entry
cw_sel20   sel20   vss     2f
xentry21  in     sel21  entry21  vdd vss line_entry
cw_sel21   sel21   vss     2f
xentry22  in     sel22  entry22  vdd vss line_entry
cw_sel22   sel22   vss     2f
xentry23  in     sel23  entry23  vdd vss line_entry
cw_sel23   sel23   vss     2f
xentry24  in     sel24  entry24  vdd vss line_entry
cw_sel24   sel24   vss     2f
xentry25  in     sel25  entry25  vdd vss line_entry
cw_sel25   sel25   vss     2f
xentry26  in     sel26  entry26  vdd vss line_entry
cw_sel26   sel26   vss     2f
xentry27  in     sel27  entry27  vdd vss line_entry
cw_sel27   sel27   vss     2f
xentry28  in     sel28  entry28  vdd vss line_entry
cw_sel28   sel28   vss     2f
xentry29  in     sel29  entry29  vdd vss line_entry
cw_sel29   sel29   vss     2f
xentry30  in     sel30  entry30  vdd vss line_entry
cw_sel30   sel30   vss     2f
xentry31  in     sel31  entry31  vdd vss line_entry
cw_sel31   sel31   vss     2f

* stages, 31 farthest from the output
* The top of the chain is tied high, the idle level of every y node.
xstage31  vdd    entry31  y31  pbias nbias vdd vss line_stage
xstage30  y31    entry30  y30  pbias nbias vdd vss line_stage
xstage29  y30    entry29  y29  pbias nbias vdd vss line_stage
xstage28  y29    entry28  y28  pbias nbias vdd vss line_stage
xstage27  y28    entry27  y27  pbias nbias vdd vss line_stage
xstage26  y27    entry26  y26  pbias nbias vdd vss line_stage
xstage25  y26    entry25  y25  pbias nbias vdd vss line_stage
xstage24  y25    entry24  y24  pbias nbias vdd vss line_stage
xstage23  y24    entry23  y23  pbias nbias vdd vss line_stage
xstage22  y23    entry22  y22  pbias nbias vdd vss line_stage
xstage21  y22    entry21  y21  pbias nbias vdd vss line_stage
xstage20  y21    entry20  y20  pbias nbias vdd vss line_stage
xstage19  y20    entry19  y19  pbias nbias vdd vss line_stage
xstage18  y19    entry18  y18  pbias nbias vdd vss line_stage
xstage17  y18    entry17  y17  pbias nbias vdd vss line_stage
xstage16  y17    entry16  y16  pbias nbias vdd vss line_stage
xstage15  y16    entry15  y15  pbias nbias vdd vss line_stage
xstage14  y15    entry14  y14  pbias nbias vdd vss line_stage
xstage13  y14    entry13  y13  pbias nbias vdd vss line_stage
xstage12  y13    entry12  y12  pbias nbias vdd vss line_stage
xstage11  y12    entry11  y11  pbias nbias vdd vss line_stage
xstage10  y11    entry10  y10  pbias nbias vdd vss line_stage
xstage9   y10    entry9   y9   pbias nbias vdd vss line_stage
xstage8   y9     entry8   y8   pbias nbias vdd vss line_stage
xstage7   y8     entry7   y7   pbias nbias vdd vss line_stage
xstage6   y7     entry6   y6   pbias nbias vdd vss line_stage
xstage5   y6     entry5   y5   pbias nbias vdd vss line_stage
xstage4   y5     entry4   y4   pbias nbias vdd vss line_stage
xstage3   y4     entry3   y3   pbias nbias vdd vss line_stage
xstage2   y3     entry2   y2   pbias nbias vdd vss line_stage
xstage1   y2     entry1   y1   pbias nbias vdd vss line_stage

* stage 0, the output NAND
* Stage 0 keeps only its x NAND, which drives out directly. Its output has
* the polarity of in, so no output inverter is needed. The A input loads y1
* twice as much as an x NAND would, which lengthens the first coarse step.
* The A devices must stay small because y1 is a starved node (1 um more
* NMOS gate on it adds 43 ps to the rising delay at ss). From coarse 1 up
* entry0 holds B on, so B's width sets the stacked falling edge. At code 0
* the falling edge leads the rising one by about 18 ps at ss.
* twice an x NAND input, drives the DQ and replica driver inputs
xmp_out_a  out     y1      vdd     vdd    sg13_lv_pmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u
* code-0 rising edge only
xmp_out_b  out     entry0  vdd     vdd    sg13_lv_pmos w=1.02u l=0.13u ng=1 ad=0.3468p as=0.3468p pd=2.72u ps=2.72u
* twice an x NAND input
xmn_out_a  out     y1      out_stack vss    sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
* held on from coarse 1 up, sized so the stacked fall matches the rise
xmn_out_b  out_stack entry0  vss     vss    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_out     out     vss     3f

.ends line
