* ======================================================================
* pi.spice  3-bit interpolator between in and in plus one stage
* ======================================================================

* ----------------------------------------------------------------------
* Stage copy: starved NAND pair
* ----------------------------------------------------------------------

* Four copies in parallel drive the eight late units, so each copy carries
* one more starving finger on each rail than a line stage. The y NAND is
* skewed (narrower pull-up input, wider pull-down inputs) and mid carries
* less wire than in the line, so that the blend, not the copy's own output,
* sees exactly one line stage between the early and late edges, rising and
* falling. The P units respond later to the copy's slow-starting edge than
* the N units do, and the skew takes that out.

.subckt pi_copy prev next pbias nbias vdd vss
* four pbias unit fingers
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* six nbias unit fingers
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=12u l=0.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
* as the line's x NAND
xmp_xa     mid     prev    rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as the line's x NAND, entry input held high
xmp_xb     mid     vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* as the line's x NAND
xmn_xa     mid     prev    x_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as the line's x NAND, entry input held high
xmn_xb     x_stack vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* skewed, see above
xmp_ya     next    mid     rail_p  vdd    sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
* always off, as in the line
xmp_yb     next    vdd     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* skewed, see above
xmn_ya     next    mid     y_stack vss    sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.2006p as=0.2006p pd=1.86u ps=1.86u
* skewed, see above
xmn_yb     y_stack vdd     rail_n  vss    sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.2006p as=0.2006p pd=1.86u ps=1.86u
cw_mid     mid     vss     0.75f
cw_next    next    vss     1f
cw_rail_p  rail_p  vss     0.5f
cw_rail_n  rail_n  vss     0.5f
.ends pi_copy

* ----------------------------------------------------------------------
* Head: starved NAND, eight times a y NAND
* ----------------------------------------------------------------------

* One node feeds the stage copies and the early units, so the late edge
* trails the early one by the copy alone. Its load is eight x NAND inputs'
* worth. It carries more starving current than eight stages would, which
* shortens the delay at fine 0, and the copy's trim covers the sharper edge.

.subckt pi_head in early pbias nbias vdd vss
* 32 pbias unit fingers
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.16u ps=182.76u
* 48 nbias unit fingers
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=96u l=0.5u ng=48 ad=18.24p as=18.84p pd=114.24u ps=118.84u
* eight y NAND inputs
xmp_a      early   in      rail_p  vdd    sg13_lv_pmos w=4.8u l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u
* always off, keeps the output load of eight y NANDs
xmp_b      early   vdd     rail_p  vdd    sg13_lv_pmos w=4.8u l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u
* eight y NAND inputs
xmn_a      early   in      stack   vss    sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* eight y NAND inputs
xmn_b      stack   vdd     rail_n  vss    sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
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
* to the blend node, so an idle unit adds only its enable drains there.

.subckt pi_bit0 early late fine fine_b blend vdd vss
* P weight 0.84 of 0.57 um, gate load on early and late
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.72u l=0.13u ng=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u
* N weight 0.94 of 0.33 um, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.47u l=0.13u ng=1 ad=0.1598p as=0.1598p pd=1.62u ps=1.62u
* N weight 0.94
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.72u l=0.13u ng=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.47u l=0.13u ng=1 ad=0.1598p as=0.1598p pd=1.62u ps=1.62u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
.ends pi_bit0

.subckt pi_bit1 early late fine fine_b blend vdd vss
* P weight 0.86
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.49u l=0.13u ng=1 ad=0.1666p as=0.1666p pd=1.66u ps=1.66u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* N weight 0.76, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.38u l=0.13u ng=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u
* N weight 0.76
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.49u l=0.13u ng=1 ad=0.1666p as=0.1666p pd=1.66u ps=1.66u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.38u l=0.13u ng=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
.ends pi_bit1

.subckt pi_bit2 early late fine fine_b blend vdd vss
* P weight 0.88
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* N weight 0.67, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.34u l=0.13u ng=1 ad=0.1156p as=0.1156p pd=1.36u ps=1.36u
* N weight 0.67
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.34u l=0.13u ng=1 ad=0.1156p as=0.1156p pd=1.36u ps=1.36u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
.ends pi_bit2

.subckt pi_bit3 early late fine fine_b blend vdd vss
* P weight 0.91
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.2652p as=0.2652p pd=2.24u ps=2.24u
* N weight 0.76, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.38u l=0.13u ng=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u
* N weight 0.76
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.2652p as=0.2652p pd=2.24u ps=2.24u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.38u l=0.13u ng=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
.ends pi_bit3

.subckt pi_bit4 early late fine fine_b blend vdd vss
* P weight 0.98
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* N weight 0.85, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.43u l=0.13u ng=1 ad=0.1462p as=0.1462p pd=1.54u ps=1.54u
* N weight 0.85
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.28u l=0.13u ng=1 ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.43u l=0.13u ng=1 ad=0.1462p as=0.1462p pd=1.54u ps=1.54u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.28u l=0.13u ng=1 ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
.ends pi_bit4

.subckt pi_bit5 early late fine fine_b blend vdd vss
* P weight 1.09
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=0.93u l=0.13u ng=1 ad=0.3162p as=0.3162p pd=2.54u ps=2.54u
* N weight 1.00, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* N weight 1.00
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=0.93u l=0.13u ng=1 ad=0.3162p as=0.3162p pd=2.54u ps=2.54u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u
.ends pi_bit5

.subckt pi_bit6 early late fine fine_b blend vdd vss
* P weight 1.21
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.69u l=0.13u ng=1 ad=0.2346p as=0.2346p pd=2.06u ps=2.06u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
* N weight 1.21, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* N weight 1.21
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.69u l=0.13u ng=1 ad=0.2346p as=0.2346p pd=2.06u ps=2.06u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends pi_bit6

.subckt pi_bit7 early late fine fine_b blend vdd vss
* P weight 1.23
xmp_early  p_early early   vdd     vdd    sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* one and a half times the input
xmp_en_e   blend   fine    p_early vdd    sg13_lv_pmos w=1.06u l=0.13u ng=1 ad=0.3604p as=0.3604p pd=2.8u ps=2.8u
* N weight 1.79, one and a half times the input
xmn_en_e   blend   fine_b  n_early vss    sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* N weight 1.79
xmn_early  n_early early   vss     vss    sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.2006p as=0.2006p pd=1.86u ps=1.86u
* same as the early unit
xmp_late   p_late  late    vdd     vdd    sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* same as the early unit
xmp_en_l   blend   fine_b  p_late  vdd    sg13_lv_pmos w=1.06u l=0.13u ng=1 ad=0.3604p as=0.3604p pd=2.8u ps=2.8u
* same as the early unit
xmn_en_l   blend   fine    n_late  vss    sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* same as the early unit
xmn_late   n_late  late    vss     vss    sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.2006p as=0.2006p pd=1.86u ps=1.86u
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
* to switch at the crossing, and it sets part of the blend capacitance.
* P twice the N, switching threshold at mid-rail
xmp_sharp  sharp   blend   vdd     vdd    sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
* half the P
xmn_sharp  sharp   blend   vss     vss    sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
cw_sharp   sharp   vss     1f
* drives 32 entry NANDs, their wire and the retime clock, about 70 fF
xmp_out    out     sharp   vdd     vdd    sg13_lv_pmos w=17u l=0.13u ng=10 ad=3.23p as=3.74p pd=20.8u ps=24.8u
* sized with the P for equal linein edges
xmn_out    out     sharp   vss     vss    sg13_lv_nmos w=7.5u l=0.13u ng=5 ad=1.65p as=1.65p pd=11.2u ps=11.2u
cw_out     out     vss     3f

.ends pi
