* ======================================================================
* pi.spice  3-bit interpolator between in and in plus one stage
* ======================================================================

* ----------------------------------------------------------------------
* Stage copy: starved NAND pair
* ----------------------------------------------------------------------

* Four copies in parallel drive the eight late units. Each copy has five P
* and eight N starving fingers against a line stage's three and five, and a
* y NAND about 1.25 times the line's. Wider starving devices alone made the
* copy faster at tt and ff than at ss, so the y NAND grows with its load and
* the fine span tracks a line stage at every corner. The y NAND is skewed
* (narrower pull-up input, wider pull-down inputs) and mid carries less
* wire than in the line, so that the blend, not the copy's own output, sees
* exactly one line stage between the early and late edges, rising and
* falling. The P units respond later to the copy's slow-starting edge than
* the N units do, and the skew takes that out.

.subckt pi_copy prev next pbias nbias vdd vss
* five pbias unit fingers, for the wider late units
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
* eight nbias unit fingers, for the wider late units
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* as the line's x NAND
xmp_xa     mid     prev    rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as the line's x NAND, entry input held high
xmp_xb     mid     vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as the line's x NAND
xmn_xa     mid     prev    x_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as the line's x NAND, entry input held high
xmn_xb     x_stack vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* skewed, sets the fall steps
xmp_ya     next    mid     rail_p  vdd    sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* always off, 1.25 times the line's
xmp_yb     next    vdd     rail_p  vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* skewed, sets the rise steps
xmn_ya     next    mid     y_stack vss    sg13_lv_nmos w=0.73u l=0.13u ng=1 ad=0.2482p as=0.2482p pd=2.14u ps=2.14u
* as xmn_ya
xmn_yb     y_stack vdd     rail_n  vss    sg13_lv_nmos w=0.73u l=0.13u ng=1 ad=0.2482p as=0.2482p pd=2.14u ps=2.14u
cw_mid     mid     vss     0.75f
cw_next    next    vss     1f
cw_rail_p  rail_p  vss     0.5f
cw_rail_n  rail_n  vss     0.5f
.ends pi_copy

* ----------------------------------------------------------------------
* Head: starved NAND with the inputs of eight y NANDs
* ----------------------------------------------------------------------

* One node feeds the stage copies and the early units, so the late edge
* trails the early one by the copy alone. The input devices are those of
* eight y NANDs, so the load on rxclk is unchanged. The rest is sized for
* the delay at fine 0. The starving devices carry far more current than
* eight stages would, the always-off PMOS is small to keep its drain off
* early, and the inner NMOS is twice the input. The copy's trim covers the
* sharper edge.

.subckt pi_head in early pbias nbias vdd vss
* 64 pbias unit fingers, early's pull-up is the slower edge
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=320u l=0.5u ng=64 ad=60.8p as=62.3p pd=344.32u ps=354.92u
* 72 nbias unit fingers
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=144u l=0.5u ng=72 ad=27.36p as=27.96p pd=171.36u ps=175.96u
* eight y NAND inputs
xmp_a      early   in      rail_p  vdd    sg13_lv_pmos w=4.8u l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u
* always off, small to keep early light
xmp_b      early   vdd     rail_p  vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* eight y NAND inputs
xmn_a      early   in      stack   vss    sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* twice the input, not on rxclk
xmn_b      stack   vdd     rail_n  vss    sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
cw_rail_p  rail_p  vss     4f
cw_rail_n  rail_n  vss     4f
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
* nominal unit (0.71 um P, 0.41 um N) is wide enough that the eight units
* charge the blend node and the sharp inverter's gate within the fine-0
* delay budget at ss.

.subckt pi_bit0 early late fine fine_b blend vdd vss
* P weight 0.84 of 0.71 um, gate load on early and late
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* N weight 0.94 of 0.41 um, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.2006p as=0.2006p pd=1.86u ps=1.86u
* N weight 0.94
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.2006p as=0.2006p pd=1.86u ps=1.86u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
.ends pi_bit0

.subckt pi_bit1 early late fine fine_b blend vdd vss
* P weight 0.86
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.61u l=0.13u ng=1 ad=0.2074p as=0.2074p pd=1.9u ps=1.9u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
* N weight 0.76, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.47u l=0.13u ng=1 ad=0.1598p as=0.1598p pd=1.62u ps=1.62u
* N weight 0.76
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.61u l=0.13u ng=1 ad=0.2074p as=0.2074p pd=1.9u ps=1.9u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.47u l=0.13u ng=1 ad=0.1598p as=0.1598p pd=1.62u ps=1.62u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
.ends pi_bit1

.subckt pi_bit2 early late fine fine_b blend vdd vss
* P weight 0.88
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
* N weight 0.67, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.43u l=0.13u ng=1 ad=0.1462p as=0.1462p pd=1.54u ps=1.54u
* N weight 0.67
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.28u l=0.13u ng=1 ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.43u l=0.13u ng=1 ad=0.1462p as=0.1462p pd=1.54u ps=1.54u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.28u l=0.13u ng=1 ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
.ends pi_bit2

.subckt pi_bit3 early late fine fine_b blend vdd vss
* P weight 0.91
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.98u l=0.13u ng=1 ad=0.3332p as=0.3332p pd=2.64u ps=2.64u
* N weight 0.76, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.47u l=0.13u ng=1 ad=0.1598p as=0.1598p pd=1.62u ps=1.62u
* N weight 0.76
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.98u l=0.13u ng=1 ad=0.3332p as=0.3332p pd=2.64u ps=2.64u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.47u l=0.13u ng=1 ad=0.1598p as=0.1598p pd=1.62u ps=1.62u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
.ends pi_bit3

.subckt pi_bit4 early late fine fine_b blend vdd vss
* P weight 0.98
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
* N weight 0.85, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
* N weight 0.85
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.35u l=0.13u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.35u l=0.13u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u
.ends pi_bit4

.subckt pi_bit5 early late fine fine_b blend vdd vss
* P weight 1.09
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.2652p as=0.2652p pd=2.24u ps=2.24u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.3944p pd=3u ps=3u
* N weight 1.00, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* N weight 1.00
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.41u l=0.13u ng=1 ad=0.1394p as=0.1394p pd=1.5u ps=1.5u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.2652p as=0.2652p pd=2.24u ps=2.24u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.3944p pd=3u ps=3u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.41u l=0.13u ng=1 ad=0.1394p as=0.1394p pd=1.5u ps=1.5u
.ends pi_bit5

.subckt pi_bit6 early late fine fine_b blend vdd vss
* P weight 1.21
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.86u l=0.13u ng=1 ad=0.2924p as=0.2924p pd=2.4u ps=2.4u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.31u l=0.13u ng=1 ad=0.4454p as=0.4454p pd=3.3u ps=3.3u
* N weight 1.21, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* N weight 1.21
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.86u l=0.13u ng=1 ad=0.2924p as=0.2924p pd=2.4u ps=2.4u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.31u l=0.13u ng=1 ad=0.4454p as=0.4454p pd=3.3u ps=3.3u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends pi_bit6

.subckt pi_bit7 early late fine fine_b blend vdd vss
* P weight 1.23
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.2992p as=0.2992p pd=2.44u ps=2.44u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.33u l=0.13u ng=1 ad=0.4522p as=0.4522p pd=3.34u ps=3.34u
* N weight 1.79, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* N weight 1.79
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.2992p as=0.2992p pd=2.44u ps=2.44u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.33u l=0.13u ng=1 ad=0.4522p as=0.4522p pd=3.34u ps=3.34u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
.ends pi_bit7

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------

.subckt pi in
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ out pbias nbias vdd vss

* early and late edges
xhead      in      early   pbias nbias vdd vss pi_head
cw_early   early   vss     4f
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
cw_fine0   fine0   vss     2f
* same as inverter 0
xmp_inv1   fine_b1 fine1   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv1   fine_b1 fine1   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
cw_fine1   fine1   vss     2f
* same as inverter 0
xmp_inv2   fine_b2 fine2   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv2   fine_b2 fine2   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
cw_fine2   fine2   vss     2f
* same as inverter 0
xmp_inv3   fine_b3 fine3   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv3   fine_b3 fine3   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
cw_fine3   fine3   vss     2f
* same as inverter 0
xmp_inv4   fine_b4 fine4   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv4   fine_b4 fine4   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
cw_fine4   fine4   vss     2f
* same as inverter 0
xmp_inv5   fine_b5 fine5   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv5   fine_b5 fine5   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
cw_fine5   fine5   vss     2f
* same as inverter 0
xmp_inv6   fine_b6 fine6   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* same as inverter 0
xmn_inv6   fine_b6 fine6   vss     vss    sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
cw_fine6   fine6   vss     2f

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
cw_blend   blend   vss     3f

* output buffer
* The blend ramp is slow by design, so the first inverter is large enough
* to switch at the crossing, and it sets part of the blend capacitance. Its
* threshold sits above mid-rail so that it switches earlier on a falling
* blend, which makes up for the head's slower pull-up and evens the rise
* and fall delays.
* P 2.4 times the N, evens rise and fall
xmp_sharp  sharp   blend   vdd     vdd    sg13_lv_pmos w=7.7u l=0.13u ng=4 ad=1.463p as=2.0405p pd=9.22u ps=13.67u
* narrow, raises the threshold
xmn_sharp  sharp   blend   vss     vss    sg13_lv_nmos w=3.15u l=0.13u ng=2 ad=0.5985p as=1.071p pd=3.91u ps=7.66u
cw_sharp   sharp   vss     1f
* drives 32 entry NANDs, their wire and the retime clock, about 70 fF
xmp_out    out     sharp   vdd     vdd    sg13_lv_pmos w=17u l=0.13u ng=10 ad=3.23p as=3.74p pd=20.8u ps=24.8u
* sized with the P for equal linein edges
xmn_out    out     sharp   vss     vss    sg13_lv_nmos w=7.5u l=0.13u ng=5 ad=1.65p as=1.65p pd=11.2u ps=11.2u
cw_out     out     vss     3f

.ends pi
