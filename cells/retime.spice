* ======================================================================
* retime.spice  code flops on linein fall, coarse and fine decoders
* ======================================================================

* ----------------------------------------------------------------------
* Decoder gates
* ----------------------------------------------------------------------

* low pair predecode, drives eight selects along the strip
.subckt retime_nand2_line y a b vdd vss
xp_a     y       a   vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ rise into eight selects and the strip wire
xp_b     y       b   vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xp_a
xn_a     y       a   stack   vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ series pair, fall as fast as rise
xn_b     stack   b   vss     vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ matches xn_a
.ends retime_nand2_line

* high triple predecode and fine0, drive about 16 fF
.subckt retime_nand3 y a b c vdd vss
xp_a     y       a   vdd     vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ rise into four selects
xp_b     y       b   vdd     vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xp_a
xp_c     y       c   vdd     vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xp_a
xn_a     y       a   upper   vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ stack of three
xn_b     upper   b   lower   vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ matches xn_a
xn_c     lower   c   vss     vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ matches xn_a
.ends retime_nand3

* entry select and fine5
.subckt retime_nor2 y a b vdd vss
xp_a     stack   a   vdd     vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series pair into one entry NAND
xp_b     y       b   stack   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xp_a
xn_a     y       a   vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ fall is quick, keeps the line load low
xn_b     y       b   vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches xn_a
.ends retime_nor2

* fine1
.subckt retime_nand2 y a b vdd vss
xp_a     y       a   vdd     vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ one unit select and its wire
xp_b     y       b   vdd     vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches xp_a
xn_a     y       a   stack   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series pair
xn_b     stack   b   vss     vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xn_a
.ends retime_nand2

* fine6
.subckt retime_nor3 y a b c vdd vss
xp_a     upper   a   vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stack of three
xp_b     lower   b   upper   vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xp_a
xp_c     y       c   lower   vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xp_a
xn_a     y       a   vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ fall is quick
xn_b     y       b   vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches xn_a
xn_c     y       c   vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches xn_a
.ends retime_nor3

* fine2, y = not((a or b) and c)
.subckt retime_oai21 y a b c vdd vss
xp_a     stack   a   vdd     vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series with xp_b
xp_b     y       b   stack   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xp_a
xp_c     y       c   vdd     vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ single pull-up
xn_a     mid     a   vss     vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series with xn_c
xn_b     mid     b   vss     vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xn_a
xn_c     y       c   mid     vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xn_a
.ends retime_oai21

* fine4, y = not((a and b) or c)
.subckt retime_aoi21 y a b c vdd vss
xp_a     mid     a   vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ series with xp_c
xp_b     mid     b   vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xp_a
xp_c     y       c   mid     vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xp_a
xn_a     y       a   stack   vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series with xn_b
xn_b     stack   b   vss     vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches xn_a
xn_c     y       c   vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ single pull-down
.ends retime_aoi21

* ======================================================================
* Retime
* ======================================================================
.subckt retime clk code0 code1 code2 code3 code4 code5 code6 code7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss

* ----------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------
* The flops take the falling edge of linein, so the code changes while the line input is low.
xclock   sample  clk vdd vss sg13g2_inv_4     $ sharp edge into eight clock pins
cw_sample sample vss 8f

* ----------------------------------------------------------------------
* Code flops
* ----------------------------------------------------------------------
* Reset is tied off. The flops follow the code from the first edge.
xhold0   hold0    hold0_b sample code0 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold1   hold1    hold1_b sample code1 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold2   fine3    hold2_b sample code2 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold3   hold3    hold3_b sample code3 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold4   hold4    hold4_b sample code4 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold5   hold5    hold5_b sample code5 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold6   hold6    hold6_b sample code6 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs
xhold7   hold7    hold7_b sample code7 vdd vdd vss sg13g2_dfrbp_2 $ x2 outputs drive the decoder inputs

* ----------------------------------------------------------------------
* Coarse predecode
* ----------------------------------------------------------------------
* low pair code[4:3], active low, each line runs the length of the strip
xlow0    low0_b hold3_b hold4_b vdd vss retime_nand2_line
xlow1    low1_b hold3   hold4_b vdd vss retime_nand2_line
xlow2    low2_b hold3_b hold4   vdd vss retime_nand2_line
xlow3    low3_b hold3   hold4   vdd vss retime_nand2_line
cw_low0  low0_b vss 20f
cw_low1  low1_b vss 20f
cw_low2  low2_b vss 20f
cw_low3  low3_b vss 20f

* high triple code[7:5], active low, each line serves four neighbouring stages
xhigh0   high0_b hold5_b hold6_b hold7_b vdd vss retime_nand3
xhigh1   high1_b hold5   hold6_b hold7_b vdd vss retime_nand3
xhigh2   high2_b hold5_b hold6   hold7_b vdd vss retime_nand3
xhigh3   high3_b hold5   hold6   hold7_b vdd vss retime_nand3
xhigh4   high4_b hold5_b hold6_b hold7   vdd vss retime_nand3
xhigh5   high5_b hold5   hold6_b hold7   vdd vss retime_nand3
xhigh6   high6_b hold5_b hold6   hold7   vdd vss retime_nand3
xhigh7   high7_b hold5   hold6   hold7   vdd vss retime_nand3
cw_high0 high0_b vss 6f
cw_high1 high1_b vss 6f
cw_high2 high2_b vss 6f
cw_high3 high3_b vss 6f
cw_high4 high4_b vss 6f
cw_high5 high5_b vss 6f
cw_high6 high6_b vss 6f
cw_high7 high7_b vss 6f

* ----------------------------------------------------------------------
* One-hot entry select
* ----------------------------------------------------------------------
* The late low line drives the pmos next to the output.
xsel0    sel0   high0_b low0_b vdd vss retime_nor2
xsel1    sel1   high0_b low1_b vdd vss retime_nor2
xsel2    sel2   high0_b low2_b vdd vss retime_nor2
xsel3    sel3   high0_b low3_b vdd vss retime_nor2
xsel4    sel4   high1_b low0_b vdd vss retime_nor2
xsel5    sel5   high1_b low1_b vdd vss retime_nor2
xsel6    sel6   high1_b low2_b vdd vss retime_nor2
xsel7    sel7   high1_b low3_b vdd vss retime_nor2
xsel8    sel8   high2_b low0_b vdd vss retime_nor2
xsel9    sel9   high2_b low1_b vdd vss retime_nor2
xsel10   sel10  high2_b low2_b vdd vss retime_nor2
xsel11   sel11  high2_b low3_b vdd vss retime_nor2
xsel12   sel12  high3_b low0_b vdd vss retime_nor2
xsel13   sel13  high3_b low1_b vdd vss retime_nor2
xsel14   sel14  high3_b low2_b vdd vss retime_nor2
xsel15   sel15  high3_b low3_b vdd vss retime_nor2
xsel16   sel16  high4_b low0_b vdd vss retime_nor2
xsel17   sel17  high4_b low1_b vdd vss retime_nor2
xsel18   sel18  high4_b low2_b vdd vss retime_nor2
xsel19   sel19  high4_b low3_b vdd vss retime_nor2
xsel20   sel20  high5_b low0_b vdd vss retime_nor2
xsel21   sel21  high5_b low1_b vdd vss retime_nor2
xsel22   sel22  high5_b low2_b vdd vss retime_nor2
xsel23   sel23  high5_b low3_b vdd vss retime_nor2
xsel24   sel24  high6_b low0_b vdd vss retime_nor2
xsel25   sel25  high6_b low1_b vdd vss retime_nor2
xsel26   sel26  high6_b low2_b vdd vss retime_nor2
xsel27   sel27  high6_b low3_b vdd vss retime_nor2
xsel28   sel28  high7_b low0_b vdd vss retime_nor2
xsel29   sel29  high7_b low1_b vdd vss retime_nor2
xsel30   sel30  high7_b low2_b vdd vss retime_nor2
xsel31   sel31  high7_b low3_b vdd vss retime_nor2
cw_sel0   sel0   vss 3f
cw_sel1   sel1   vss 3f
cw_sel2   sel2   vss 3f
cw_sel3   sel3   vss 3f
cw_sel4   sel4   vss 3f
cw_sel5   sel5   vss 3f
cw_sel6   sel6   vss 3f
cw_sel7   sel7   vss 3f
cw_sel8   sel8   vss 3f
cw_sel9   sel9   vss 3f
cw_sel10  sel10  vss 3f
cw_sel11  sel11  vss 3f
cw_sel12  sel12  vss 3f
cw_sel13  sel13  vss 3f
cw_sel14  sel14  vss 3f
cw_sel15  sel15  vss 3f
cw_sel16  sel16  vss 3f
cw_sel17  sel17  vss 3f
cw_sel18  sel18  vss 3f
cw_sel19  sel19  vss 3f
cw_sel20  sel20  vss 3f
cw_sel21  sel21  vss 3f
cw_sel22  sel22  vss 3f
cw_sel23  sel23  vss 3f
cw_sel24  sel24  vss 3f
cw_sel25  sel25  vss 3f
cw_sel26  sel26  vss 3f
cw_sel27  sel27  vss 3f
cw_sel28  sel28  vss 3f
cw_sel29  sel29  vss 3f
cw_sel30  sel30  vss 3f
cw_sel31  sel31  vss 3f

* ----------------------------------------------------------------------
* Fine thermometer
* ----------------------------------------------------------------------
* Each bit is one gate on the faster Q_N outputs, except fine3, which is the Q output of flop 2.
xfine0   fine0 hold2_b hold1_b hold0_b vdd vss retime_nand3
xfine1   fine1 hold2_b hold1_b vdd vss retime_nand2
xfine2   fine2 hold1_b hold0_b hold2_b vdd vss retime_oai21
xfine4   fine4 hold1_b hold0_b hold2_b vdd vss retime_aoi21
xfine5   fine5 hold2_b hold1_b vdd vss retime_nor2
xfine6   fine6 hold2_b hold1_b hold0_b vdd vss retime_nor3
cw_fine0 fine0 vss 8f
cw_fine1 fine1 vss 8f
cw_fine2 fine2 vss 8f
cw_fine3 fine3 vss 8f
cw_fine4 fine4 vss 8f
cw_fine5 fine5 vss 8f
cw_fine6 fine6 vss 8f

.ends retime
