* cells for the port load reader test
.subckt gate a y vdd vss
xp_a  y  a  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn_a  y  a  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends gate

.subckt block in sel out vdd vss
xroot  in   node vdd vss gate
xpick  sel  out  vdd vss gate
xn_out out  node vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_sel sel  vss  2f
cw_out out  vss  3f
.ends block

.subckt floating in vdd vss
xn_in  vss  in   vss  well sg13_lv_nmos w=1u l=0.13u ng=1
.ends floating

.subckt resistive in out vdd vss
r_in   in   out  1k
.ends resistive
