* ======================================================================
* line.spice  32-stage NAND-pair coarse delay line
* ======================================================================

* ----------------------------------------------------------------------
* Stage: starved NAND pair
* ----------------------------------------------------------------------

* Stage i passes y[i+1] to y[i] through two NANDs, or starts the edge
* from its entry NAND. The x and y NANDs of a stage never pull the same way at
* once, so they share one starving device on each rail.

.subckt line_stage prev entry next pbias nbias vdd vss
* two pbias unit fingers, 40 uA limit
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* three nbias unit fingers, 60 uA limit, balances the stacked pull-down
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u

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
* is low moves only the inner stack node and never the entry output.

.subckt line_entry clock sel entry vdd vss
* small, only the selected entry switches
xmp_clock  entry   clock   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as the clock PMOS
xmp_sel    entry   sel     vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* small, as in the stage NANDs
xmn_clock  entry   clock   stack   vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the clock NMOS
xmn_sel    stack   sel     vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw_entry   entry   vss     0.8f
.ends line_entry

* ----------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------

.subckt line in
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ out pbias nbias vdd vss

* input tree
* drives four branch inverters and 50 um of wire
xmp_root   tree    in      vdd     vdd    sg13_lv_pmos w=4.5u l=0.13u ng=3 ad=1.08p as=1.08p pd=7.44u ps=7.44u
* two thirds of the PMOS for equal edges
xmn_root   tree    in      vss     vss    sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
cw_tree    tree    vss     10f

* drives eight entry NANDs and 25 um of wire
xmp_branch0 feed0   tree    vdd     vdd    sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* two thirds of the PMOS for equal edges
xmn_branch0 feed0   tree    vss     vss    sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
cw_feed0   feed0   vss     5f

* same as branch 0
xmp_branch1 feed1   tree    vdd     vdd    sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* same as branch 0
xmn_branch1 feed1   tree    vss     vss    sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
cw_feed1   feed1   vss     5f

* same as branch 0
xmp_branch2 feed2   tree    vdd     vdd    sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* same as branch 0
xmn_branch2 feed2   tree    vss     vss    sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
cw_feed2   feed2   vss     5f

* same as branch 0
xmp_branch3 feed3   tree    vdd     vdd    sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* same as branch 0
xmn_branch3 feed3   tree    vss     vss    sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
cw_feed3   feed3   vss     5f

* entry NANDs
xentry0   feed0  sel0   entry0   vdd vss line_entry
cw_sel0    sel0    vss     2f
xentry1   feed0  sel1   entry1   vdd vss line_entry
cw_sel1    sel1    vss     2f
xentry2   feed0  sel2   entry2   vdd vss line_entry
cw_sel2    sel2    vss     2f
xentry3   feed0  sel3   entry3   vdd vss line_entry
cw_sel3    sel3    vss     2f
xentry4   feed0  sel4   entry4   vdd vss line_entry
cw_sel4    sel4    vss     2f
xentry5   feed0  sel5   entry5   vdd vss line_entry
cw_sel5    sel5    vss     2f
xentry6   feed0  sel6   entry6   vdd vss line_entry
cw_sel6    sel6    vss     2f
xentry7   feed0  sel7   entry7   vdd vss line_entry
cw_sel7    sel7    vss     2f
xentry8   feed1  sel8   entry8   vdd vss line_entry
cw_sel8    sel8    vss     2f
xentry9   feed1  sel9   entry9   vdd vss line_entry
cw_sel9    sel9    vss     2f
xentry10  feed1  sel10  entry10  vdd vss line_entry
cw_sel10   sel10   vss     2f
xentry11  feed1  sel11  entry11  vdd vss line_entry
cw_sel11   sel11   vss     2f
xentry12  feed1  sel12  entry12  vdd vss line_entry
cw_sel12   sel12   vss     2f
xentry13  feed1  sel13  entry13  vdd vss line_entry
cw_sel13   sel13   vss     2f
xentry14  feed1  sel14  entry14  vdd vss line_entry
cw_sel14   sel14   vss     2f
xentry15  feed1  sel15  entry15  vdd vss line_entry
cw_sel15   sel15   vss     2f
xentry16  feed2  sel16  entry16  vdd vss line_entry
cw_sel16   sel16   vss     2f
xentry17  feed2  sel17  entry17  vdd vss line_entry
cw_sel17   sel17   vss     2f
xentry18  feed2  sel18  entry18  vdd vss line_entry
cw_sel18   sel18   vss     2f
xentry19  feed2  sel19  entry19  vdd vss line_entry
cw_sel19   sel19   vss     2f
xentry20  feed2  sel20  entry20  vdd vss line_entry
cw_sel20   sel20   vss     2f
xentry21  feed2  sel21  entry21  vdd vss line_entry
cw_sel21   sel21   vss     2f
xentry22  feed2  sel22  entry22  vdd vss line_entry
cw_sel22   sel22   vss     2f
xentry23  feed2  sel23  entry23  vdd vss line_entry
cw_sel23   sel23   vss     2f
xentry24  feed3  sel24  entry24  vdd vss line_entry
cw_sel24   sel24   vss     2f
xentry25  feed3  sel25  entry25  vdd vss line_entry
cw_sel25   sel25   vss     2f
xentry26  feed3  sel26  entry26  vdd vss line_entry
cw_sel26   sel26   vss     2f
xentry27  feed3  sel27  entry27  vdd vss line_entry
cw_sel27   sel27   vss     2f
xentry28  feed3  sel28  entry28  vdd vss line_entry
cw_sel28   sel28   vss     2f
xentry29  feed3  sel29  entry29  vdd vss line_entry
cw_sel29   sel29   vss     2f
xentry30  feed3  sel30  entry30  vdd vss line_entry
cw_sel30   sel30   vss     2f
xentry31  feed3  sel31  entry31  vdd vss line_entry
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
* the polarity of in, so no output inverter is needed. The larger gate loads y1
* more than an x NAND would, which lengthens the first coarse step slightly.
* drives the DQ driver input, about 10 fF
xmp_out_a  out     y1      vdd     vdd    sg13_lv_pmos w=2.6u l=0.13u ng=2 ad=0.494p as=0.884p pd=3.36u ps=6.56u
* same as xmp_out_a
xmp_out_b  out     entry0  vdd     vdd    sg13_lv_pmos w=2.6u l=0.13u ng=2 ad=0.494p as=0.884p pd=3.36u ps=6.56u
* stacked, sized with the PMOS for equal edges
xmn_out_a  out     y1      out_stack vss    sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
* same as xmn_out_a
xmn_out_b  out_stack entry0  vss     vss    sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
cw_out     out     vss     3f

.ends line
