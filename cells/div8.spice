* ======================================================================
* div8.spice  three-stage TSPC ripple divider by eight
* ======================================================================

* ----------------------------------------------------------------------
* TSPC toggle stage
* ----------------------------------------------------------------------
* Stage output out toggles on each rising edge of ck. The inverted state feeds back as data.
* While hold is high the input latch passes a low, so y stays precharged and out stays low.
* In the first stage hold falls only while ck is high, when the input latch is shut. The later
* stages see it fall at least half a clk period before their ck first rises.
* xp_hold sits next to x. Above it the stack is already at vdd in reset, so its release
* couples no charge into out, which floats low while ck is low.
.subckt div8_toggle ck out rst hold vdd vss

* input latch, transparent while ck is low
xp_data   feed   out    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ series trio, x has the whole low phase
xp_open   mid    ck     feed   vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xp_data
xp_hold   x      hold   mid    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ next to x, matches xp_data
xn_data   x      out    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, x is lightly loaded
xn_hold   x      hold   vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, matches xn_data

* precharge stage, evaluates while ck is high
xp_pre    y      ck     vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ precharge has the whole low phase
xn_eval   y      x      foot   vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ y must fall before x collapses
xn_foot   foot   ck     vss    vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xn_eval

* output stage with reset
xp_reset  top    rst    vdd    vdd  sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.20u ps=3.20u  $ vdd side, so top sits at vdd in reset too
xp_out    out    y      top    vdd  sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.20u ps=3.20u  $ matches xp_reset, drives next stage
xn_clock  out    ck     tail   vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u  $ series pair, half the pmos pair
xn_out    tail   y      vss    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u  $ matches xn_clock
xn_reset  out    rst    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, reset is slow

cw_x      x      vss    0.3f
cw_y      y      vss    0.3f
cw_out    out    vss    1f
.ends div8_toggle

* ----------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------
* rstb is asynchronous. While it is low every stage output is held low. After release out rises
* at the first rising edge of clk that ends a whole low phase after the release, and then runs
* at clk/8.
.subckt div8 clk rstb out vdd vss

xp_rst    rst    rstb   vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, reset is slow
xn_rst    rst    rstb   vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, reset is slow

* hold latch
* catch rises as soon as rstb falls but is cleared only while clk is high, so the stages never
* leave reset inside a low phase. A release at the falling edge of clk can leave catch between
* the rails, so the latch node carries no stage load and its keeper is a narrow device, which lets
* it resolve early in the low phase.
xp_set    catch  rstb   vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ overrides the keeper nmos
xn_clear  catch  rstb   sync   vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ series pair with the clock nmos
xn_sync   sync   clk    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, the only clock gate added
xp_sense  catchb catch  vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_sense  catchb catch  vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xp_keep   catch  catchb vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ narrowest, weak but quick
xn_keep   catch  catchb vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ narrowest, weak but quick
xp_drive  hold   catchb vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ drives six stage gates
xn_drive  hold   catchb vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, hold falls while clk is high

xstage1   clk    half   rst    hold   vdd vss  div8_toggle
xstage2   half   quarter rst   hold   vdd vss  div8_toggle
xstage3   quarter out   rst    hold   vdd vss  div8_toggle

cw_clk    clk    vss    2f
cw_rst    rst    vss    3f
cw_hold   hold   vss    3f
cw_catch  catch  vss    0.3f
cw_out    out    vss    3f
.ends div8
