* ======================================================================
* pi.spice  3-bit interpolator between in and in plus one stage
* ======================================================================

* ----------------------------------------------------------------------
* Stage copy: starved NAND pair
* ----------------------------------------------------------------------

* Four copies in parallel drive the eight late units and the drawn late
* wire, about 24 fF. Each copy has starving devices five times as wide as
* a line stage's (75 um P and 48 um N against 15 and 10 um), an x NAND
* about 1.25 times the line's and a y NAND 2.5 (P) and 3.6 (N) times the
* line's. Wider starving devices and a wider y NAND alone left the fine
* step 20 % long, since mid then waited on the x NAND, so the x NAND grows
* as well. Its early inputs grow least, because they load early, and its
* always-off PMOS is small to keep mid light. The fine span then tracks a
* line stage at every corner. The y NAND is skewed (wider pull-down
* inputs), so that the blend, not the copy's own output, sees exactly one
* line stage between the early and late edges, rising and falling. The P
* units respond later to the copy's slow-starting edge than the N units
* do, and the skew takes that out.

* The starving devices are drawn in fewer, wider fingers than the line's
* 5 um P and 2 um N unit fingers, which keeps the extracted netlist small.
* At the bias point the kit's PMOS carries the unit finger's current per um
* within about 3 % up to 12 um and 4 to 6 % less at 15 um, but far less
* beyond 16 um, so no P finger is wider than 15 um. The NMOS carries more
* per um in wider fingers (1.25 to 1.33 times at 8 um and 1.6 to 1.8 times
* at 24 um), which shortens the copy and the fine step, so no N finger is
* wider than 8 um.

.subckt pi_copy prev next pbias nbias vdd vss
* five 15 um pbias fingers, for the drawn late load
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=75u l=0.5u ng=5 ad=16.5p as=16.5p pd=92.2u ps=92.2u
* six 8 um nbias fingers, for the drawn late load
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=48u l=0.5u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u
* 1.25 times the line's, on early
xmp_xa     mid     prev    rail_p  vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* entry input held high, small to keep mid light
xmp_xb     mid     vdd     rail_p  vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 1.2 times the line's, on early
xmn_xa     mid     prev    x_stack vss    sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* entry input held high, twice xmn_xa since it is not on early
xmn_xb     x_stack vdd     rail_n  vss    sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 2.5 times the line's, sets the fall steps
xmp_ya     next    mid     rail_p  vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* always off, 1.25 times the line's
xmp_yb     next    vdd     rail_p  vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* skewed, 3.6 times the line's, sets the rise steps
xmn_ya     next    mid     y_stack vss    sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
* as xmn_ya
xmn_yb     y_stack vdd     rail_n  vss    sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
.ends pi_copy

* ----------------------------------------------------------------------
* Head: starved NAND with the inputs of eight y NANDs
* ----------------------------------------------------------------------

* One node feeds the stage copies and the early units, so the late edge
* trails the early one by the copy alone. The input devices are those of
* eight y NANDs, so the load on rxclk is unchanged. The rest is sized for
* the delay at fine 0. The starving devices carry far more current than
* eight stages would, the always-off PMOS is small to keep its drain off
* early, and the inner NMOS is three times the input. The copy's trim
* covers the sharper edge.

.subckt pi_head in early pbias nbias vdd vss
* 32 pbias fingers of 15 um, early's pull-up is the slower edge
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=480u l=0.5u ng=32 ad=91.2p as=95.7p pd=492.16u ps=522.76u
* 18 nbias fingers of 8 um
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=144u l=0.5u ng=18 ad=27.36p as=29.76p pd=150.84u ps=167.44u
* eight y NAND inputs
xmp_a      early   in      rail_p  vdd    sg13_lv_pmos w=4.8u l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u
* always off, small to keep early light
xmp_b      early   vdd     rail_p  vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* eight y NAND inputs
xmn_a      early   in      stack   vss    sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* three times the input, not on rxclk
xmn_b      stack   vdd     rail_n  vss    sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
.ends pi_head

* ----------------------------------------------------------------------
* Blend bits: two tri-state units each
* ----------------------------------------------------------------------

* Bit k steers its unit from the early to the late edge when fine[k] is
* high. Each bit's P and N halves carry their own weight, from 0.84 to 1.23
* (P) and 0.67 to 1.79 (N) of a nominal unit, because the blend current
* does not add linearly: the weights set every fine step equal, rising and
* falling, with the same values at every corner. The enable pair sits next
* to the blend node, so an idle unit adds only its enable drains there. The
* nominal unit (1.14 um P, 0.66 um N) is wide enough that the eight units
* charge the blend node, its 16 fF of drawn wire and the sharp inverter's
* gate within the fine-0 delay budget at ss.

.subckt pi_bit0 early late fine fine_b blend vdd vss
* P weight 0.84 of 1.14 um, gate load on early and late
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.44u l=0.13u ng=1 ad=0.4896p as=0.4896p pd=3.56u ps=3.56u
* N weight 0.94 of 0.41 um, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
* N weight 0.94
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.44u l=0.13u ng=1 ad=0.4896p as=0.4896p pd=3.56u ps=3.56u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
.ends pi_bit0

.subckt pi_bit1 early late fine fine_b blend vdd vss
* P weight 0.86
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.98u l=0.13u ng=1 ad=0.3332p as=0.3332p pd=2.64u ps=2.64u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* N weight 0.76, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* N weight 0.76
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.98u l=0.13u ng=1 ad=0.3332p as=0.3332p pd=2.64u ps=2.64u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends pi_bit1

.subckt pi_bit2 early late fine fine_b blend vdd vss
* P weight 0.88
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.99u l=0.13u ng=1 ad=0.3366p as=0.3366p pd=2.66u ps=2.66u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* N weight 0.67, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.2346p as=0.2346p pd=2.06u ps=2.06u
* N weight 0.67
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.99u l=0.13u ng=1 ad=0.3366p as=0.3366p pd=2.66u ps=2.66u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.2346p as=0.2346p pd=2.06u ps=2.06u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
.ends pi_bit2

.subckt pi_bit3 early late fine fine_b blend vdd vss
* P weight 0.91
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=1.04u l=0.13u ng=1 ad=0.3536p as=0.3536p pd=2.76u ps=2.76u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.57u l=0.13u ng=1 ad=0.5338p as=0.5338p pd=3.82u ps=3.82u
* N weight 0.76, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* N weight 0.76
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=1.04u l=0.13u ng=1 ad=0.3536p as=0.3536p pd=2.76u ps=2.76u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.57u l=0.13u ng=1 ad=0.5338p as=0.5338p pd=3.82u ps=3.82u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends pi_bit3

.subckt pi_bit4 early late fine fine_b blend vdd vss
* P weight 0.98
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
* N weight 0.85, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.86u l=0.13u ng=1 ad=0.2924p as=0.2924p pd=2.4u ps=2.4u
* N weight 0.85
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.86u l=0.13u ng=1 ad=0.2924p as=0.2924p pd=2.4u ps=2.4u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
.ends pi_bit4

.subckt pi_bit5 early late fine fine_b blend vdd vss
* P weight 1.09
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
* N weight 1.00, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.3366p as=0.3366p pd=2.66u ps=2.66u
* N weight 1.00
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.2244p as=0.2244p pd=2u ps=2u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.3366p as=0.3366p pd=2.66u ps=2.66u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.2244p as=0.2244p pd=2u ps=2u
.ends pi_bit5

.subckt pi_bit6 early late fine fine_b blend vdd vss
* P weight 1.21
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=1.38u l=0.13u ng=1 ad=0.4692p as=0.4692p pd=3.44u ps=3.44u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
* N weight 1.21, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* N weight 1.21
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=1.38u l=0.13u ng=1 ad=0.4692p as=0.4692p pd=3.44u ps=3.44u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
.ends pi_bit6

.subckt pi_bit7 early late fine fine_b blend vdd vss
* P weight 1.23
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=1.41u l=0.13u ng=1 ad=0.4794p as=0.4794p pd=3.5u ps=3.5u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=2.13u l=0.13u ng=1 ad=0.7242p as=0.7242p pd=4.94u ps=4.94u
* N weight 1.79, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
* N weight 1.79
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=1.18u l=0.13u ng=1 ad=0.4012p as=0.4012p pd=3.04u ps=3.04u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=1.41u l=0.13u ng=1 ad=0.4794p as=0.4794p pd=3.5u ps=3.5u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=2.13u l=0.13u ng=1 ad=0.7242p as=0.7242p pd=4.94u ps=4.94u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=1.18u l=0.13u ng=1 ad=0.4012p as=0.4012p pd=3.04u ps=3.04u
.ends pi_bit7

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------

.subckt pi in
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ out pbias nbias vdd vss

* early and late edges
xhead      in      early   pbias nbias vdd vss pi_head
xcopy0     early   late    pbias nbias vdd vss pi_copy
xcopy1     early   late    pbias nbias vdd vss pi_copy
xcopy2     early   late    pbias nbias vdd vss pi_copy
xcopy3     early   late    pbias nbias vdd vss pi_copy

* fine code complements
* fine arrives on vdd; a high fine gate on a vdll PMOS only turns it off harder
* static level, small
xmp_inv0   fine_b0 fine0   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* static level, small
xmn_inv0   fine_b0 fine0   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* same as inverter 0
xmp_inv1   fine_b1 fine1   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv1   fine_b1 fine1   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* same as inverter 0
xmp_inv2   fine_b2 fine2   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv2   fine_b2 fine2   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* same as inverter 0
xmp_inv3   fine_b3 fine3   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv3   fine_b3 fine3   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* same as inverter 0
xmp_inv4   fine_b4 fine4   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv4   fine_b4 fine4   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* same as inverter 0
xmp_inv5   fine_b5 fine5   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv5   fine_b5 fine5   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* same as inverter 0
xmp_inv6   fine_b6 fine6   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv6   fine_b6 fine6   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* blend units
* Bit 7 stays on the early edge, and its late twin stays off to keep the
* early and late loads equal.
xbit0      early   late    fine0   fine_b0 blend vdd vss pi_bit0
xbit1      early   late    fine1   fine_b1 blend vdd vss pi_bit1
xbit2      early   late    fine2   fine_b2 blend vdd vss pi_bit2
xbit3      early   late    fine3   fine_b3 blend vdd vss pi_bit3
xbit4      early   late    fine4   fine_b4 blend vdd vss pi_bit4
xbit5      early   late    fine5   fine_b5 blend vdd vss pi_bit5
xbit6      early   late    fine6   fine_b6 blend vdd vss pi_bit6
xbit7      early   late    vss     vdd     blend vdd vss pi_bit7

* output buffer
* The blend ramp is slow by design, so the first inverter is large enough
* to switch at the crossing, and it sets part of the blend capacitance. Its
* threshold sits above mid-rail so that it switches earlier on a falling
* blend, which makes up for the head's slower pull-up and evens the rise
* and fall delays.
* P 2.9 times the N, evens rise and fall
xmp_sharp  sharp   blend   vdd     vdd    sg13_lv_pmos w=10.4u l=0.13u ng=4 ad=1.976p as=2.756p pd=11.92u ps=17.72u
* narrow, raises the threshold
xmn_sharp  sharp   blend   vss     vss    sg13_lv_nmos w=3.6u l=0.13u ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u
* drives 32 entry NANDs, their wire and the retime clock, about 70 fF
xmp_out    out     sharp   vdd     vdd    sg13_lv_pmos w=17u l=0.13u ng=10 ad=3.23p as=3.74p pd=20.8u ps=24.8u
* sized with the P for equal linein edges
xmn_out    out     sharp   vss     vss    sg13_lv_nmos w=7.5u l=0.13u ng=5 ad=1.65p as=1.65p pd=11.2u ps=11.2u

.ends pi
