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
* Output retiming flop
* ----------------------------------------------------------------------
* A static master-slave flop that brings the ripple output back onto the ck edge. out takes d
* on each rising edge of ck. The rising output edge runs on the slave's pmos, one local
* inverter from ck. The operating point can leave the slave high in reset, so the output gate
* takes rstb as well and out stays low until the release.
.subckt div8_sample ck d out rst rstb vdd vss

* local clock
xp_ckb    ckb    ck     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ the only load on ck
xn_ckb    ckb    ck     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ half the pmos
xp_ckd    ckd    ckb    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ four gates
xn_ckd    ckd    ckb    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum

* master, open while ck is low, holds the inverse of d
xp_md     mp     d      vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ series pair, d has a period to settle
xp_mo     m      ckd    mp     vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xp_md
xn_mo     m      ckb    mn     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_md     mn     d      vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xp_mb     mb     m      vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ keeper inverter
xn_mb     mb     m      vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ keeper inverter
xp_mk     mkp    mb     vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ keeper, on while ck is high
xp_mkc    m      ckb    mkp    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_mkc    m      ckd    mkn    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_mk     mkn    mb     vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum

* slave, open while ck is high, s follows d
xp_sd     sp     m      vdd    vdd  sg13_lv_pmos w=1.68u l=0.13u ng=2 ad=0.319p as=0.571p pd=2.44u ps=4.72u  $ series pair on the rising output edge
xp_so     s      ckb    sp     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=2 ad=0.319p as=0.571p pd=2.44u ps=4.72u  $ matches xp_sd
xn_so     s      ckd    sn     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ half the pmos
xn_sd     sn     m      vss    vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xn_so
xp_sb     sb     s      vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ keeper inverter
xn_sb     sb     s      vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ keeper inverter
xp_sk     skp    sb     vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ keeper, on while ck is low
xp_skc    s      ckd    skp    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_skc    s      ckb    skn    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_sk     skn    sb     vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xn_srst   s      rst    vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ clears the slave in reset, outweighs its keeper

* output driver for the logic's clock port and its routed wire, about 36 fF
xp_o1     o1     s      vdd    vdd  sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.20u ps=3.20u  $ a third of the last stage
xp_o1r    o1     rstb   vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum, holds out low in reset
xn_o1     o1     s      o1n    vss  sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u  $ series pair on the rising output edge
xn_o1r    o1n    rstb   vss    vss  sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u  $ matches xn_o1
xp_o2     out    o1     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u  $ clk_logic edges near 50 ps at ss
xn_o2     out    o1     vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=0.38p  as=0.68p  pd=2.76u ps=5.36u  $ half the pmos

cw_m      m      vss    0.3f
cw_s      s      vss    0.5f
cw_ckb    ckb    vss    1f
cw_ckd    ckd    vss    1f
.ends div8_sample

* ----------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------
* rstb is asynchronous. While it is low every stage output is held low. After release the ripple
* output rises after the first rising edge of clk that ends a whole low phase after the release,
* out follows on the next rising edge of clk, and then runs at clk/8. The ripple settles within
* three stage delays, far inside a period, so out leaves one flop delay after a clk edge.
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
xstage3   quarter ripple rst   hold   vdd vss  div8_toggle
xsample   clk    ripple out    rst    rstb   vdd vss  div8_sample

cw_clk    clk    vss    2f
cw_rst    rst    vss    3f
cw_hold   hold   vss    3f
cw_catch  catch  vss    0.3f
cw_ripple ripple vss    1f
cw_out    out    vss    3f
.ends div8
