* ======================================================================
* pd.spice  StrongARM bang-bang phase detector with SR latch
* ======================================================================

.subckt pd d clk q vdd vss

* ----------------------------------------------------------------------
* True and complement data
* ----------------------------------------------------------------------
* The sense amplifier compares d with its own complement, not with a fixed reference, so one input
* is always fully on and the decision is quick both ways. Both copies are delayed by about two gate
* delays, which cancels the late aperture of the sense amplifier and tracks it over the corners.
* The pass gate stands in for the first inverter of the true path, and its small size sets the
* balance of the two paths.
xp_inv     d_inv   d       vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ twice the nmos
xn_inv     d_inv   d       vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ one input-pair gate of drive
xp_true    d_true  d_inv   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ twice the nmos
xn_true    d_true  d_inv   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ holds d_true against kickback
xp_pass    d_pass  vss     d       vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ sets the offset, see above
xn_pass    d_pass  vdd     d       vss  sg13_lv_nmos w=0.21u l=0.13u ng=1 ad=0.071p as=0.071p pd=1.10u ps=1.10u  $ sets the offset, see above
xp_comp    d_comp  d_pass  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ matches xp_true
xn_comp    d_comp  d_pass  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ matches xn_true

* ----------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------
* out_a falls when d is high at the rising clk edge, out_b when it is low.
xn_tail    tail    clk     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ fast turn-on keeps the aperture short
xn_true_in side_a  d_true  tail    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ input pair gain
xn_comp_in side_b  d_comp  tail    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ matches xn_true_in
xn_loop_a  out_a   out_b   side_a  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ regeneration
xn_loop_b  out_b   out_a   side_b  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ matches xn_loop_a
xp_loop_a  out_a   out_b   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ regeneration
xp_loop_b  out_b   out_a   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ matches xp_loop_a

* precharge while clk is low
xp_pre_a   out_a   clk     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ whole low phase to precharge
xp_pre_b   out_b   clk     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ matches xp_pre_a
xp_side_a  side_a  clk     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ clears the last decision
xp_side_b  side_b  clk     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ matches xp_side_a

* ----------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------
* Two inverter stages give out_a and out_b equal loads whatever q holds. With one stage the
* aperture remembered the last decision by 3 ps at ss.
xp_set_a   set_a   out_a   vdd     vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ light load on out_a
xn_set_a   set_a   out_a   vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xp_set_b   set_b   out_b   vdd     vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xp_set_a
xn_set_b   set_b   out_b   vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ matches xn_set_a

* second inverter pair, a further stage between the sense outputs and the state of q
xp_reset_a reset_a set_a   vdd     vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ light load on set_a
xn_reset_a reset_a set_a   vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ minimum
xp_reset_b reset_b set_b   vdd     vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ matches xp_reset_a
xn_reset_b reset_b set_b   vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ matches xn_reset_a

* NAND latch, q holds while both sense outputs are precharged
xp_q_set   q       reset_a vdd     vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  $ drives the buffer input
xp_q_hold  q       q_b     vdd     vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  $ matches xp_q_set
xn_q_set   q       reset_a q_stack vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  $ series pair
xn_q_hold  q_stack q_b     vss     vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  $ series pair
xp_b_set   q_b     reset_b vdd     vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  $ mirrors the q side
xp_b_hold  q_b     q       vdd     vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  $ mirrors the q side
xn_b_set   q_b     reset_b qb_stack vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  $ mirrors the q side
xn_b_hold  qb_stack q      vss     vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  $ mirrors the q side

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
cw_true    d_true  vss     0.5f
cw_comp    d_comp  vss     0.5f
cw_out_a   out_a   vss     1f
cw_out_b   out_b   vss     1f
cw_q       q       vss     3f
cw_q_b     q_b     vss     1f
.ends pd
