* ======================================================================
* div8.spice  three-stage TSPC ripple divider by eight
* ======================================================================

* ----------------------------------------------------------------------
* TSPC toggle stage
* ----------------------------------------------------------------------
* Stage output out toggles on each rising edge of ck. The inverted state feeds back as data.
.subckt div8_toggle ck out rst vdd vss

* input latch, transparent while ck is low
xp_data   hold   out    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ series pair, twice the nmos
xp_open   x      ck     hold   vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xp_data
xn_data   x      out    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, x is lightly loaded

* precharge stage, evaluates while ck is high
xp_pre    y      ck     vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ precharge has the whole low phase
xn_eval   y      x      foot   vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ y must fall before x collapses
xn_foot   foot   ck     vss    vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xn_eval

* output stage with reset
xp_out    top    y      vdd    vdd  sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.20u ps=3.20u  $ series with reset pmos, drives next stage
xp_reset  out    rst    top    vdd  sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.20u ps=3.20u  $ matches xp_out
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
* at the first rising edge of clk and then runs at clk/8.
.subckt div8 clk rstb out vdd vss

xp_rst    rst    rstb   vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, reset is slow
xn_rst    rst    rstb   vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, reset is slow

xstage1   clk    half   rst    vdd vss  div8_toggle
xstage2   half   quarter rst   vdd vss  div8_toggle
xstage3   quarter out   rst    vdd vss  div8_toggle

cw_clk    clk    vss    2f
cw_rst    rst    vss    3f
cw_out    out    vss    3f
.ends div8
