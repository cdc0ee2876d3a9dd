* two-stage line for the rest-level tests

.subckt line_stage prev entry next pbias nbias vdd vss
xmp_starve rail_p  pbias   vdd     vdd    sg13_lv_pmos w=15u l=0.5u ng=3
xmn_starve rail_n  nbias   vss     vss    sg13_lv_nmos w=10u l=0.5u ng=5
xmp_xa     mid     prev    rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_xb     mid     entry   rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_xa     mid     prev    x_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_xb     x_stack entry   rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_ya     next    mid     rail_p  vdd    sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_ya     next    mid     y_stack vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_yb     y_stack vdd     rail_n  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends line_stage

.subckt line_entry clock sel entry vdd vss
xmp_clock  entry   clock   vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1
xmp_sel    entry   sel     vdd     vdd    sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_clock  entry   clock   stack   vss    sg13_lv_nmos w=0.25u l=0.13u ng=1
xmn_sel    stack   sel     vss     vss    sg13_lv_nmos w=0.25u l=0.13u ng=1
.ends line_entry

.subckt line in sel0 sel1 sel2 out pbias nbias vdd vss
xentry0   in     sel0   entry0   vdd vss line_entry
xentry1   in     sel1   entry1   vdd vss line_entry
xentry2   in     sel2   entry2   vdd vss line_entry
xstage2   vdd    entry2   y2   pbias nbias vdd vss line_stage
xstage1   y2     entry1   y1   pbias nbias vdd vss line_stage
xmp_out_a  out     y1      vdd     vdd    sg13_lv_pmos w=1.2u l=0.13u ng=2
xmp_out_b  out     entry0  vdd     vdd    sg13_lv_pmos w=1.02u l=0.13u ng=1
xmn_out_a  out     y1      out_stack vss    sg13_lv_nmos w=1u l=0.13u ng=2
xmn_out_b  out_stack entry0  vss     vss    sg13_lv_nmos w=1u l=0.13u ng=1
cw_out     out     vss     3f
.ends line
