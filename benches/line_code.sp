* ======================================================================
* line_code.sp  code changes in the low phase, pi and line
* ======================================================================

.param coarse = 5
.param offset_early = 0n
.param offset_late  = 0.2n
.param period = 1.6667n
.param vs     = {vdd}
.param t1 = 10n
.param t2 = 20n
.param t3 = 30n
.param t4 = 40n
.param c_start = {coarse}
.param f_start = 7
.csparam code_coarse = {coarse}
.csparam t_period    = {period}
.csparam t_offset_early = {offset_early}
.csparam t_offset_late  = {offset_late}

* Code segments: (c, 7), (c+1, 0), (c, 7), (c+1, 7), (c, 7). The segment
* boundaries t1 to t4 are set from a static run, a chosen offset after the
* falling edge of linein.
.param c0 = {c_start}
.param f0 = {f_start}
.param c1 = {coarse + 1}
.param f1 = 0
.param c2 = {coarse}
.param f2 = 7
.param c3 = {coarse + 1}
.param f3 = 7
.param c4 = {coarse}
.param f4 = 7

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

vdd       vdd       0         {vs}
xbias     vdd       0         pbias     nbias     bias

* The reference has a zero-current solution, and the cold corner's operating
* point does not converge from zero without a hint.
.nodeset v(nbias)=0.45 v(pbias)={vdd-0.58}

* ----------------------------------------------------------------------
* Clock: 50 ohm source and a receiver-sized buffer
* ----------------------------------------------------------------------

vck       ck_src    0         pulse(0 {vs} 0.3n 50p 50p {period/2-50p} {period})
rck       ck_src    ck        50
xmp_ck1   ck_b      ck        vdd       vdd       sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck1   ck_b      ck        0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck2   in        ck_b      vdd       vdd       sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmn_ck2   in        ck_b      0         0         sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* ----------------------------------------------------------------------
* Code inputs: 50 ps source edges, kit buffers, 5 fF of wire
* ----------------------------------------------------------------------

vfine0    fine0_src  0  pwl(0 {f0 > 0.5 ? vs : 0} {t1} {f0 > 0.5 ? vs : 0} {t1+50p} {f1 > 0.5 ? vs : 0} {t2} {f1 > 0.5 ? vs : 0} {t2+50p} {f2 > 0.5 ? vs : 0} {t3} {f2 > 0.5 ? vs : 0} {t3+50p} {f3 > 0.5 ? vs : 0} {t4} {f3 > 0.5 ? vs : 0} {t4+50p} {f4 > 0.5 ? vs : 0})
xbuf_fine0  fine0  fine0_src  vdd  0  sg13g2_buf_1
cw_fine0   fine0  0  5f
vfine1    fine1_src  0  pwl(0 {f0 > 1.5 ? vs : 0} {t1} {f0 > 1.5 ? vs : 0} {t1+50p} {f1 > 1.5 ? vs : 0} {t2} {f1 > 1.5 ? vs : 0} {t2+50p} {f2 > 1.5 ? vs : 0} {t3} {f2 > 1.5 ? vs : 0} {t3+50p} {f3 > 1.5 ? vs : 0} {t4} {f3 > 1.5 ? vs : 0} {t4+50p} {f4 > 1.5 ? vs : 0})
xbuf_fine1  fine1  fine1_src  vdd  0  sg13g2_buf_1
cw_fine1   fine1  0  5f
vfine2    fine2_src  0  pwl(0 {f0 > 2.5 ? vs : 0} {t1} {f0 > 2.5 ? vs : 0} {t1+50p} {f1 > 2.5 ? vs : 0} {t2} {f1 > 2.5 ? vs : 0} {t2+50p} {f2 > 2.5 ? vs : 0} {t3} {f2 > 2.5 ? vs : 0} {t3+50p} {f3 > 2.5 ? vs : 0} {t4} {f3 > 2.5 ? vs : 0} {t4+50p} {f4 > 2.5 ? vs : 0})
xbuf_fine2  fine2  fine2_src  vdd  0  sg13g2_buf_1
cw_fine2   fine2  0  5f
vfine3    fine3_src  0  pwl(0 {f0 > 3.5 ? vs : 0} {t1} {f0 > 3.5 ? vs : 0} {t1+50p} {f1 > 3.5 ? vs : 0} {t2} {f1 > 3.5 ? vs : 0} {t2+50p} {f2 > 3.5 ? vs : 0} {t3} {f2 > 3.5 ? vs : 0} {t3+50p} {f3 > 3.5 ? vs : 0} {t4} {f3 > 3.5 ? vs : 0} {t4+50p} {f4 > 3.5 ? vs : 0})
xbuf_fine3  fine3  fine3_src  vdd  0  sg13g2_buf_1
cw_fine3   fine3  0  5f
vfine4    fine4_src  0  pwl(0 {f0 > 4.5 ? vs : 0} {t1} {f0 > 4.5 ? vs : 0} {t1+50p} {f1 > 4.5 ? vs : 0} {t2} {f1 > 4.5 ? vs : 0} {t2+50p} {f2 > 4.5 ? vs : 0} {t3} {f2 > 4.5 ? vs : 0} {t3+50p} {f3 > 4.5 ? vs : 0} {t4} {f3 > 4.5 ? vs : 0} {t4+50p} {f4 > 4.5 ? vs : 0})
xbuf_fine4  fine4  fine4_src  vdd  0  sg13g2_buf_1
cw_fine4   fine4  0  5f
vfine5    fine5_src  0  pwl(0 {f0 > 5.5 ? vs : 0} {t1} {f0 > 5.5 ? vs : 0} {t1+50p} {f1 > 5.5 ? vs : 0} {t2} {f1 > 5.5 ? vs : 0} {t2+50p} {f2 > 5.5 ? vs : 0} {t3} {f2 > 5.5 ? vs : 0} {t3+50p} {f3 > 5.5 ? vs : 0} {t4} {f3 > 5.5 ? vs : 0} {t4+50p} {f4 > 5.5 ? vs : 0})
xbuf_fine5  fine5  fine5_src  vdd  0  sg13g2_buf_1
cw_fine5   fine5  0  5f
vfine6    fine6_src  0  pwl(0 {f0 > 6.5 ? vs : 0} {t1} {f0 > 6.5 ? vs : 0} {t1+50p} {f1 > 6.5 ? vs : 0} {t2} {f1 > 6.5 ? vs : 0} {t2+50p} {f2 > 6.5 ? vs : 0} {t3} {f2 > 6.5 ? vs : 0} {t3+50p} {f3 > 6.5 ? vs : 0} {t4} {f3 > 6.5 ? vs : 0} {t4+50p} {f4 > 6.5 ? vs : 0})
xbuf_fine6  fine6  fine6_src  vdd  0  sg13g2_buf_1
cw_fine6   fine6  0  5f

vsel0    sel0_src  0  pwl(0 {abs(c0-0) < 0.5 ? vs : 0} {t1} {abs(c0-0) < 0.5 ? vs : 0} {t1+50p} {abs(c1-0) < 0.5 ? vs : 0} {t2} {abs(c1-0) < 0.5 ? vs : 0} {t2+50p} {abs(c2-0) < 0.5 ? vs : 0} {t3} {abs(c2-0) < 0.5 ? vs : 0} {t3+50p} {abs(c3-0) < 0.5 ? vs : 0} {t4} {abs(c3-0) < 0.5 ? vs : 0} {t4+50p} {abs(c4-0) < 0.5 ? vs : 0})
xbuf_sel0   sel0  sel0_src  vdd  0  sg13g2_buf_1
cw_sel0    sel0  0  5f
vsel1    sel1_src  0  pwl(0 {abs(c0-1) < 0.5 ? vs : 0} {t1} {abs(c0-1) < 0.5 ? vs : 0} {t1+50p} {abs(c1-1) < 0.5 ? vs : 0} {t2} {abs(c1-1) < 0.5 ? vs : 0} {t2+50p} {abs(c2-1) < 0.5 ? vs : 0} {t3} {abs(c2-1) < 0.5 ? vs : 0} {t3+50p} {abs(c3-1) < 0.5 ? vs : 0} {t4} {abs(c3-1) < 0.5 ? vs : 0} {t4+50p} {abs(c4-1) < 0.5 ? vs : 0})
xbuf_sel1   sel1  sel1_src  vdd  0  sg13g2_buf_1
cw_sel1    sel1  0  5f
vsel2    sel2_src  0  pwl(0 {abs(c0-2) < 0.5 ? vs : 0} {t1} {abs(c0-2) < 0.5 ? vs : 0} {t1+50p} {abs(c1-2) < 0.5 ? vs : 0} {t2} {abs(c1-2) < 0.5 ? vs : 0} {t2+50p} {abs(c2-2) < 0.5 ? vs : 0} {t3} {abs(c2-2) < 0.5 ? vs : 0} {t3+50p} {abs(c3-2) < 0.5 ? vs : 0} {t4} {abs(c3-2) < 0.5 ? vs : 0} {t4+50p} {abs(c4-2) < 0.5 ? vs : 0})
xbuf_sel2   sel2  sel2_src  vdd  0  sg13g2_buf_1
cw_sel2    sel2  0  5f
vsel3    sel3_src  0  pwl(0 {abs(c0-3) < 0.5 ? vs : 0} {t1} {abs(c0-3) < 0.5 ? vs : 0} {t1+50p} {abs(c1-3) < 0.5 ? vs : 0} {t2} {abs(c1-3) < 0.5 ? vs : 0} {t2+50p} {abs(c2-3) < 0.5 ? vs : 0} {t3} {abs(c2-3) < 0.5 ? vs : 0} {t3+50p} {abs(c3-3) < 0.5 ? vs : 0} {t4} {abs(c3-3) < 0.5 ? vs : 0} {t4+50p} {abs(c4-3) < 0.5 ? vs : 0})
xbuf_sel3   sel3  sel3_src  vdd  0  sg13g2_buf_1
cw_sel3    sel3  0  5f
vsel4    sel4_src  0  pwl(0 {abs(c0-4) < 0.5 ? vs : 0} {t1} {abs(c0-4) < 0.5 ? vs : 0} {t1+50p} {abs(c1-4) < 0.5 ? vs : 0} {t2} {abs(c1-4) < 0.5 ? vs : 0} {t2+50p} {abs(c2-4) < 0.5 ? vs : 0} {t3} {abs(c2-4) < 0.5 ? vs : 0} {t3+50p} {abs(c3-4) < 0.5 ? vs : 0} {t4} {abs(c3-4) < 0.5 ? vs : 0} {t4+50p} {abs(c4-4) < 0.5 ? vs : 0})
xbuf_sel4   sel4  sel4_src  vdd  0  sg13g2_buf_1
cw_sel4    sel4  0  5f
vsel5    sel5_src  0  pwl(0 {abs(c0-5) < 0.5 ? vs : 0} {t1} {abs(c0-5) < 0.5 ? vs : 0} {t1+50p} {abs(c1-5) < 0.5 ? vs : 0} {t2} {abs(c1-5) < 0.5 ? vs : 0} {t2+50p} {abs(c2-5) < 0.5 ? vs : 0} {t3} {abs(c2-5) < 0.5 ? vs : 0} {t3+50p} {abs(c3-5) < 0.5 ? vs : 0} {t4} {abs(c3-5) < 0.5 ? vs : 0} {t4+50p} {abs(c4-5) < 0.5 ? vs : 0})
xbuf_sel5   sel5  sel5_src  vdd  0  sg13g2_buf_1
cw_sel5    sel5  0  5f
vsel6    sel6_src  0  pwl(0 {abs(c0-6) < 0.5 ? vs : 0} {t1} {abs(c0-6) < 0.5 ? vs : 0} {t1+50p} {abs(c1-6) < 0.5 ? vs : 0} {t2} {abs(c1-6) < 0.5 ? vs : 0} {t2+50p} {abs(c2-6) < 0.5 ? vs : 0} {t3} {abs(c2-6) < 0.5 ? vs : 0} {t3+50p} {abs(c3-6) < 0.5 ? vs : 0} {t4} {abs(c3-6) < 0.5 ? vs : 0} {t4+50p} {abs(c4-6) < 0.5 ? vs : 0})
xbuf_sel6   sel6  sel6_src  vdd  0  sg13g2_buf_1
cw_sel6    sel6  0  5f
vsel7    sel7_src  0  pwl(0 {abs(c0-7) < 0.5 ? vs : 0} {t1} {abs(c0-7) < 0.5 ? vs : 0} {t1+50p} {abs(c1-7) < 0.5 ? vs : 0} {t2} {abs(c1-7) < 0.5 ? vs : 0} {t2+50p} {abs(c2-7) < 0.5 ? vs : 0} {t3} {abs(c2-7) < 0.5 ? vs : 0} {t3+50p} {abs(c3-7) < 0.5 ? vs : 0} {t4} {abs(c3-7) < 0.5 ? vs : 0} {t4+50p} {abs(c4-7) < 0.5 ? vs : 0})
xbuf_sel7   sel7  sel7_src  vdd  0  sg13g2_buf_1
cw_sel7    sel7  0  5f
vsel8    sel8_src  0  pwl(0 {abs(c0-8) < 0.5 ? vs : 0} {t1} {abs(c0-8) < 0.5 ? vs : 0} {t1+50p} {abs(c1-8) < 0.5 ? vs : 0} {t2} {abs(c1-8) < 0.5 ? vs : 0} {t2+50p} {abs(c2-8) < 0.5 ? vs : 0} {t3} {abs(c2-8) < 0.5 ? vs : 0} {t3+50p} {abs(c3-8) < 0.5 ? vs : 0} {t4} {abs(c3-8) < 0.5 ? vs : 0} {t4+50p} {abs(c4-8) < 0.5 ? vs : 0})
xbuf_sel8   sel8  sel8_src  vdd  0  sg13g2_buf_1
cw_sel8    sel8  0  5f
vsel9    sel9_src  0  pwl(0 {abs(c0-9) < 0.5 ? vs : 0} {t1} {abs(c0-9) < 0.5 ? vs : 0} {t1+50p} {abs(c1-9) < 0.5 ? vs : 0} {t2} {abs(c1-9) < 0.5 ? vs : 0} {t2+50p} {abs(c2-9) < 0.5 ? vs : 0} {t3} {abs(c2-9) < 0.5 ? vs : 0} {t3+50p} {abs(c3-9) < 0.5 ? vs : 0} {t4} {abs(c3-9) < 0.5 ? vs : 0} {t4+50p} {abs(c4-9) < 0.5 ? vs : 0})
xbuf_sel9   sel9  sel9_src  vdd  0  sg13g2_buf_1
cw_sel9    sel9  0  5f
vsel10   sel10_src  0  pwl(0 {abs(c0-10) < 0.5 ? vs : 0} {t1} {abs(c0-10) < 0.5 ? vs : 0} {t1+50p} {abs(c1-10) < 0.5 ? vs : 0} {t2} {abs(c1-10) < 0.5 ? vs : 0} {t2+50p} {abs(c2-10) < 0.5 ? vs : 0} {t3} {abs(c2-10) < 0.5 ? vs : 0} {t3+50p} {abs(c3-10) < 0.5 ? vs : 0} {t4} {abs(c3-10) < 0.5 ? vs : 0} {t4+50p} {abs(c4-10) < 0.5 ? vs : 0})
xbuf_sel10  sel10  sel10_src  vdd  0  sg13g2_buf_1
cw_sel10   sel10  0  5f
vsel11   sel11_src  0  pwl(0 {abs(c0-11) < 0.5 ? vs : 0} {t1} {abs(c0-11) < 0.5 ? vs : 0} {t1+50p} {abs(c1-11) < 0.5 ? vs : 0} {t2} {abs(c1-11) < 0.5 ? vs : 0} {t2+50p} {abs(c2-11) < 0.5 ? vs : 0} {t3} {abs(c2-11) < 0.5 ? vs : 0} {t3+50p} {abs(c3-11) < 0.5 ? vs : 0} {t4} {abs(c3-11) < 0.5 ? vs : 0} {t4+50p} {abs(c4-11) < 0.5 ? vs : 0})
xbuf_sel11  sel11  sel11_src  vdd  0  sg13g2_buf_1
cw_sel11   sel11  0  5f
vsel12   sel12_src  0  pwl(0 {abs(c0-12) < 0.5 ? vs : 0} {t1} {abs(c0-12) < 0.5 ? vs : 0} {t1+50p} {abs(c1-12) < 0.5 ? vs : 0} {t2} {abs(c1-12) < 0.5 ? vs : 0} {t2+50p} {abs(c2-12) < 0.5 ? vs : 0} {t3} {abs(c2-12) < 0.5 ? vs : 0} {t3+50p} {abs(c3-12) < 0.5 ? vs : 0} {t4} {abs(c3-12) < 0.5 ? vs : 0} {t4+50p} {abs(c4-12) < 0.5 ? vs : 0})
xbuf_sel12  sel12  sel12_src  vdd  0  sg13g2_buf_1
cw_sel12   sel12  0  5f
vsel13   sel13_src  0  pwl(0 {abs(c0-13) < 0.5 ? vs : 0} {t1} {abs(c0-13) < 0.5 ? vs : 0} {t1+50p} {abs(c1-13) < 0.5 ? vs : 0} {t2} {abs(c1-13) < 0.5 ? vs : 0} {t2+50p} {abs(c2-13) < 0.5 ? vs : 0} {t3} {abs(c2-13) < 0.5 ? vs : 0} {t3+50p} {abs(c3-13) < 0.5 ? vs : 0} {t4} {abs(c3-13) < 0.5 ? vs : 0} {t4+50p} {abs(c4-13) < 0.5 ? vs : 0})
xbuf_sel13  sel13  sel13_src  vdd  0  sg13g2_buf_1
cw_sel13   sel13  0  5f
vsel14   sel14_src  0  pwl(0 {abs(c0-14) < 0.5 ? vs : 0} {t1} {abs(c0-14) < 0.5 ? vs : 0} {t1+50p} {abs(c1-14) < 0.5 ? vs : 0} {t2} {abs(c1-14) < 0.5 ? vs : 0} {t2+50p} {abs(c2-14) < 0.5 ? vs : 0} {t3} {abs(c2-14) < 0.5 ? vs : 0} {t3+50p} {abs(c3-14) < 0.5 ? vs : 0} {t4} {abs(c3-14) < 0.5 ? vs : 0} {t4+50p} {abs(c4-14) < 0.5 ? vs : 0})
xbuf_sel14  sel14  sel14_src  vdd  0  sg13g2_buf_1
cw_sel14   sel14  0  5f
vsel15   sel15_src  0  pwl(0 {abs(c0-15) < 0.5 ? vs : 0} {t1} {abs(c0-15) < 0.5 ? vs : 0} {t1+50p} {abs(c1-15) < 0.5 ? vs : 0} {t2} {abs(c1-15) < 0.5 ? vs : 0} {t2+50p} {abs(c2-15) < 0.5 ? vs : 0} {t3} {abs(c2-15) < 0.5 ? vs : 0} {t3+50p} {abs(c3-15) < 0.5 ? vs : 0} {t4} {abs(c3-15) < 0.5 ? vs : 0} {t4+50p} {abs(c4-15) < 0.5 ? vs : 0})
xbuf_sel15  sel15  sel15_src  vdd  0  sg13g2_buf_1
cw_sel15   sel15  0  5f
vsel16   sel16_src  0  pwl(0 {abs(c0-16) < 0.5 ? vs : 0} {t1} {abs(c0-16) < 0.5 ? vs : 0} {t1+50p} {abs(c1-16) < 0.5 ? vs : 0} {t2} {abs(c1-16) < 0.5 ? vs : 0} {t2+50p} {abs(c2-16) < 0.5 ? vs : 0} {t3} {abs(c2-16) < 0.5 ? vs : 0} {t3+50p} {abs(c3-16) < 0.5 ? vs : 0} {t4} {abs(c3-16) < 0.5 ? vs : 0} {t4+50p} {abs(c4-16) < 0.5 ? vs : 0})
xbuf_sel16  sel16  sel16_src  vdd  0  sg13g2_buf_1
cw_sel16   sel16  0  5f
vsel17   sel17_src  0  pwl(0 {abs(c0-17) < 0.5 ? vs : 0} {t1} {abs(c0-17) < 0.5 ? vs : 0} {t1+50p} {abs(c1-17) < 0.5 ? vs : 0} {t2} {abs(c1-17) < 0.5 ? vs : 0} {t2+50p} {abs(c2-17) < 0.5 ? vs : 0} {t3} {abs(c2-17) < 0.5 ? vs : 0} {t3+50p} {abs(c3-17) < 0.5 ? vs : 0} {t4} {abs(c3-17) < 0.5 ? vs : 0} {t4+50p} {abs(c4-17) < 0.5 ? vs : 0})
xbuf_sel17  sel17  sel17_src  vdd  0  sg13g2_buf_1
cw_sel17   sel17  0  5f
vsel18   sel18_src  0  pwl(0 {abs(c0-18) < 0.5 ? vs : 0} {t1} {abs(c0-18) < 0.5 ? vs : 0} {t1+50p} {abs(c1-18) < 0.5 ? vs : 0} {t2} {abs(c1-18) < 0.5 ? vs : 0} {t2+50p} {abs(c2-18) < 0.5 ? vs : 0} {t3} {abs(c2-18) < 0.5 ? vs : 0} {t3+50p} {abs(c3-18) < 0.5 ? vs : 0} {t4} {abs(c3-18) < 0.5 ? vs : 0} {t4+50p} {abs(c4-18) < 0.5 ? vs : 0})
xbuf_sel18  sel18  sel18_src  vdd  0  sg13g2_buf_1
cw_sel18   sel18  0  5f
vsel19   sel19_src  0  pwl(0 {abs(c0-19) < 0.5 ? vs : 0} {t1} {abs(c0-19) < 0.5 ? vs : 0} {t1+50p} {abs(c1-19) < 0.5 ? vs : 0} {t2} {abs(c1-19) < 0.5 ? vs : 0} {t2+50p} {abs(c2-19) < 0.5 ? vs : 0} {t3} {abs(c2-19) < 0.5 ? vs : 0} {t3+50p} {abs(c3-19) < 0.5 ? vs : 0} {t4} {abs(c3-19) < 0.5 ? vs : 0} {t4+50p} {abs(c4-19) < 0.5 ? vs : 0})
xbuf_sel19  sel19  sel19_src  vdd  0  sg13g2_buf_1
cw_sel19   sel19  0  5f
vsel20   sel20_src  0  pwl(0 {abs(c0-20) < 0.5 ? vs : 0} {t1} {abs(c0-20) < 0.5 ? vs : 0} {t1+50p} {abs(c1-20) < 0.5 ? vs : 0} {t2} {abs(c1-20) < 0.5 ? vs : 0} {t2+50p} {abs(c2-20) < 0.5 ? vs : 0} {t3} {abs(c2-20) < 0.5 ? vs : 0} {t3+50p} {abs(c3-20) < 0.5 ? vs : 0} {t4} {abs(c3-20) < 0.5 ? vs : 0} {t4+50p} {abs(c4-20) < 0.5 ? vs : 0})
xbuf_sel20  sel20  sel20_src  vdd  0  sg13g2_buf_1
cw_sel20   sel20  0  5f
vsel21   sel21_src  0  pwl(0 {abs(c0-21) < 0.5 ? vs : 0} {t1} {abs(c0-21) < 0.5 ? vs : 0} {t1+50p} {abs(c1-21) < 0.5 ? vs : 0} {t2} {abs(c1-21) < 0.5 ? vs : 0} {t2+50p} {abs(c2-21) < 0.5 ? vs : 0} {t3} {abs(c2-21) < 0.5 ? vs : 0} {t3+50p} {abs(c3-21) < 0.5 ? vs : 0} {t4} {abs(c3-21) < 0.5 ? vs : 0} {t4+50p} {abs(c4-21) < 0.5 ? vs : 0})
xbuf_sel21  sel21  sel21_src  vdd  0  sg13g2_buf_1
cw_sel21   sel21  0  5f
vsel22   sel22_src  0  pwl(0 {abs(c0-22) < 0.5 ? vs : 0} {t1} {abs(c0-22) < 0.5 ? vs : 0} {t1+50p} {abs(c1-22) < 0.5 ? vs : 0} {t2} {abs(c1-22) < 0.5 ? vs : 0} {t2+50p} {abs(c2-22) < 0.5 ? vs : 0} {t3} {abs(c2-22) < 0.5 ? vs : 0} {t3+50p} {abs(c3-22) < 0.5 ? vs : 0} {t4} {abs(c3-22) < 0.5 ? vs : 0} {t4+50p} {abs(c4-22) < 0.5 ? vs : 0})
xbuf_sel22  sel22  sel22_src  vdd  0  sg13g2_buf_1
cw_sel22   sel22  0  5f
vsel23   sel23_src  0  pwl(0 {abs(c0-23) < 0.5 ? vs : 0} {t1} {abs(c0-23) < 0.5 ? vs : 0} {t1+50p} {abs(c1-23) < 0.5 ? vs : 0} {t2} {abs(c1-23) < 0.5 ? vs : 0} {t2+50p} {abs(c2-23) < 0.5 ? vs : 0} {t3} {abs(c2-23) < 0.5 ? vs : 0} {t3+50p} {abs(c3-23) < 0.5 ? vs : 0} {t4} {abs(c3-23) < 0.5 ? vs : 0} {t4+50p} {abs(c4-23) < 0.5 ? vs : 0})
xbuf_sel23  sel23  sel23_src  vdd  0  sg13g2_buf_1
cw_sel23   sel23  0  5f
vsel24   sel24_src  0  pwl(0 {abs(c0-24) < 0.5 ? vs : 0} {t1} {abs(c0-24) < 0.5 ? vs : 0} {t1+50p} {abs(c1-24) < 0.5 ? vs : 0} {t2} {abs(c1-24) < 0.5 ? vs : 0} {t2+50p} {abs(c2-24) < 0.5 ? vs : 0} {t3} {abs(c2-24) < 0.5 ? vs : 0} {t3+50p} {abs(c3-24) < 0.5 ? vs : 0} {t4} {abs(c3-24) < 0.5 ? vs : 0} {t4+50p} {abs(c4-24) < 0.5 ? vs : 0})
xbuf_sel24  sel24  sel24_src  vdd  0  sg13g2_buf_1
cw_sel24   sel24  0  5f
vsel25   sel25_src  0  pwl(0 {abs(c0-25) < 0.5 ? vs : 0} {t1} {abs(c0-25) < 0.5 ? vs : 0} {t1+50p} {abs(c1-25) < 0.5 ? vs : 0} {t2} {abs(c1-25) < 0.5 ? vs : 0} {t2+50p} {abs(c2-25) < 0.5 ? vs : 0} {t3} {abs(c2-25) < 0.5 ? vs : 0} {t3+50p} {abs(c3-25) < 0.5 ? vs : 0} {t4} {abs(c3-25) < 0.5 ? vs : 0} {t4+50p} {abs(c4-25) < 0.5 ? vs : 0})
xbuf_sel25  sel25  sel25_src  vdd  0  sg13g2_buf_1
cw_sel25   sel25  0  5f
vsel26   sel26_src  0  pwl(0 {abs(c0-26) < 0.5 ? vs : 0} {t1} {abs(c0-26) < 0.5 ? vs : 0} {t1+50p} {abs(c1-26) < 0.5 ? vs : 0} {t2} {abs(c1-26) < 0.5 ? vs : 0} {t2+50p} {abs(c2-26) < 0.5 ? vs : 0} {t3} {abs(c2-26) < 0.5 ? vs : 0} {t3+50p} {abs(c3-26) < 0.5 ? vs : 0} {t4} {abs(c3-26) < 0.5 ? vs : 0} {t4+50p} {abs(c4-26) < 0.5 ? vs : 0})
xbuf_sel26  sel26  sel26_src  vdd  0  sg13g2_buf_1
cw_sel26   sel26  0  5f
vsel27   sel27_src  0  pwl(0 {abs(c0-27) < 0.5 ? vs : 0} {t1} {abs(c0-27) < 0.5 ? vs : 0} {t1+50p} {abs(c1-27) < 0.5 ? vs : 0} {t2} {abs(c1-27) < 0.5 ? vs : 0} {t2+50p} {abs(c2-27) < 0.5 ? vs : 0} {t3} {abs(c2-27) < 0.5 ? vs : 0} {t3+50p} {abs(c3-27) < 0.5 ? vs : 0} {t4} {abs(c3-27) < 0.5 ? vs : 0} {t4+50p} {abs(c4-27) < 0.5 ? vs : 0})
xbuf_sel27  sel27  sel27_src  vdd  0  sg13g2_buf_1
cw_sel27   sel27  0  5f
vsel28   sel28_src  0  pwl(0 {abs(c0-28) < 0.5 ? vs : 0} {t1} {abs(c0-28) < 0.5 ? vs : 0} {t1+50p} {abs(c1-28) < 0.5 ? vs : 0} {t2} {abs(c1-28) < 0.5 ? vs : 0} {t2+50p} {abs(c2-28) < 0.5 ? vs : 0} {t3} {abs(c2-28) < 0.5 ? vs : 0} {t3+50p} {abs(c3-28) < 0.5 ? vs : 0} {t4} {abs(c3-28) < 0.5 ? vs : 0} {t4+50p} {abs(c4-28) < 0.5 ? vs : 0})
xbuf_sel28  sel28  sel28_src  vdd  0  sg13g2_buf_1
cw_sel28   sel28  0  5f
vsel29   sel29_src  0  pwl(0 {abs(c0-29) < 0.5 ? vs : 0} {t1} {abs(c0-29) < 0.5 ? vs : 0} {t1+50p} {abs(c1-29) < 0.5 ? vs : 0} {t2} {abs(c1-29) < 0.5 ? vs : 0} {t2+50p} {abs(c2-29) < 0.5 ? vs : 0} {t3} {abs(c2-29) < 0.5 ? vs : 0} {t3+50p} {abs(c3-29) < 0.5 ? vs : 0} {t4} {abs(c3-29) < 0.5 ? vs : 0} {t4+50p} {abs(c4-29) < 0.5 ? vs : 0})
xbuf_sel29  sel29  sel29_src  vdd  0  sg13g2_buf_1
cw_sel29   sel29  0  5f
vsel30   sel30_src  0  pwl(0 {abs(c0-30) < 0.5 ? vs : 0} {t1} {abs(c0-30) < 0.5 ? vs : 0} {t1+50p} {abs(c1-30) < 0.5 ? vs : 0} {t2} {abs(c1-30) < 0.5 ? vs : 0} {t2+50p} {abs(c2-30) < 0.5 ? vs : 0} {t3} {abs(c2-30) < 0.5 ? vs : 0} {t3+50p} {abs(c3-30) < 0.5 ? vs : 0} {t4} {abs(c3-30) < 0.5 ? vs : 0} {t4+50p} {abs(c4-30) < 0.5 ? vs : 0})
xbuf_sel30  sel30  sel30_src  vdd  0  sg13g2_buf_1
cw_sel30   sel30  0  5f
vsel31   sel31_src  0  pwl(0 {abs(c0-31) < 0.5 ? vs : 0} {t1} {abs(c0-31) < 0.5 ? vs : 0} {t1+50p} {abs(c1-31) < 0.5 ? vs : 0} {t2} {abs(c1-31) < 0.5 ? vs : 0} {t2+50p} {abs(c2-31) < 0.5 ? vs : 0} {t3} {abs(c2-31) < 0.5 ? vs : 0} {t3+50p} {abs(c3-31) < 0.5 ? vs : 0} {t4} {abs(c3-31) < 0.5 ? vs : 0} {t4+50p} {abs(c4-31) < 0.5 ? vs : 0})
xbuf_sel31  sel31  sel31_src  vdd  0  sg13g2_buf_1
cw_sel31   sel31  0  5f

* ----------------------------------------------------------------------
* Interpolator and line
* ----------------------------------------------------------------------

xpi       in        fine0 fine1 fine2 fine3 fine4 fine5 fine6
+         linein    pbias     nbias     vdd       0         pi

* retime clock pins and wire on linein
cretime   linein    0         20f

xline     linein
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         out       pbias     nbias     vdd       0         line

* DQ driver and replica driver inputs
cload     out       0         10f

.control
set num_threads=1

* ----------------------------------------------------------------------
* Static runs: (c, 7), (c+1, 0), (c+1, 7)
* ----------------------------------------------------------------------

* Delays at 20, 50 and 80 % of vdd, rising and falling, from the third
* input edge. Row 0 to 2 are the three codes.
let c_a = code_coarse
let c_b = code_coarse + 1
let st_c = vector(3) * 0
let st_f = vector(3) * 0
let st_c[0] = c_a
let st_f[0] = 7
let st_c[1] = c_b
let st_f[1] = 0
let st_c[2] = c_b
let st_f[2] = 7
let d_r = vector(9) * 0
let d_f = vector(9) * 0
let d_pif = vector(3) * 0
let t_if3 = vector(2) * 0
let th = vector(3) * 0
let ok = vector(2) * 0 + 1

* cycle j uses code row seg_row[j]
let seg_row = vector(12) * 0
let seg_row[4] = 1
let seg_row[5] = 1
let seg_row[8] = 2
let seg_row[9] = 2
let offsets = vector(2) * 0
let offsets[0] = t_offset_early
let offsets[1] = t_offset_late
let res_err = vector(2) * 0
let res_extra = vector(2) * 0
let res_after = vector(2) * 0
let res_window = vector(2) * 0
let res_ok = vector(2) * 0
let q = 0
alterparam t1=100n
alterparam t2=100n
alterparam t3=100n
alterparam t4=100n

let s = 0
while s < 3
  let cc = st_c[s]
  let ff = st_f[s]
  alterparam c_start=$&cc
  alterparam f_start=$&ff
  reset
  let t_stop = 5.6e-9 + 0.8e-9 + cc * 0.23e-9
  tran 5p $&t_stop
  let vv = v(vdd)[0]
  let th[0] = 0.2 * vv
  let th[1] = 0.5 * vv
  let th[2] = 0.8 * vv
  let vh = th[1]
  let m_pf = -1
  let m_if = -1
  meas tran m_pf trig v(in) val=vh fall=3 targ v(linein) val=vh fall=3
  meas tran m_if when v(in)=vh fall=3
  if m_pf < 0 | m_if < 0
    let ok[0] = 0
  end
  let d_pif[s] = m_pf
  let t_if3[0] = m_if
  let h = 0
  while h < 3
    let lv = th[h]
    let m_r = -1
    let m_f = -1
    meas tran m_r trig v(in) val=vh rise=3 targ v(out) val=lv rise=3
    meas tran m_f trig v(in) val=vh fall=3 targ v(out) val=lv fall=3
    if m_r < 0 | m_f < 0
      let ok[0] = 0
    end
    let d_r[3 * s + h] = m_r
    let d_f[3 * s + h] = m_f
    let h = h + 1
  end
  let s = s + 1
end

* ----------------------------------------------------------------------
* Code-change runs, early and late
* ----------------------------------------------------------------------

* Changes follow the input falling edges 3, 5, 7 and 9, each an offset after
* linein falls under the code then in force. The fine code must settle before
* the next input rising edge enters the interpolator, which comes half a
* period minus the interpolator delay after linein falls.

while q < 2
  let t_off = offsets[q]
  let tn1 = t_if3[0] + d_pif[0] + t_off
  let tn2 = t_if3[0] + 2 * t_period + d_pif[1] + t_off
  let tn3 = t_if3[0] + 4 * t_period + d_pif[0] + t_off
  let tn4 = t_if3[0] + 6 * t_period + d_pif[2] + t_off
  alterparam t1=$&tn1
  alterparam t2=$&tn2
  alterparam t3=$&tn3
  alterparam t4=$&tn4
  alterparam c_start=$&c_a
  alterparam f_start=7
  reset
  let t_stop = t_if3[0] + 8 * t_period + d_r[8] + 0.25e-9
  tran 5p $&t_stop

  let vv = v(vdd)[0]
  let th[0] = 0.2 * vv
  let th[1] = 0.5 * vv
  let th[2] = 0.8 * vv
  let vh = th[1]
  let run_ok = 1
  let err_max = 0
  let n_edges = 0
  let j = 2
  while j <= 11
    let m_ir = -1
    let m_if = -1
    meas tran m_ir when v(in)=vh rise=$&j
    meas tran m_if when v(in)=vh fall=$&j
    if m_ir < 0 | m_if < 0
      let run_ok = 0
    end
    let r = seg_row[j]
    let h = 0
    while h < 3
      let lv = th[h]
      let m_or = -1
      let m_of = -1
      meas tran m_or when v(out)=$&lv rise=$&j
      meas tran m_of when v(out)=$&lv fall=$&j
      if m_or < 0 | m_of < 0
        let run_ok = 0
      end
      let e_r = abs(m_or - m_ir - d_r[3 * r + h])
      let e_f = abs(m_of - m_if - d_f[3 * r + h])
      if e_r > err_max
        let err_max = e_r
      end
      if e_f > err_max
        let err_max = e_f
      end
      let n_edges = n_edges + 2
      let h = h + 1
    end
    let j = j + 1
  end

* No out crossing beyond the expected count may exist.
  let n_last = 12
  let m_x = -1
  meas tran m_x when v(out)=$&vh rise=$&n_last
  let extra = 0
  if m_x > 0
    let extra = 1
  end

* fine0 at its pin against the linein edge before it, and the room left
* before the next input rising edge
  let m_sel = -1
  let m_lf = -1
  let m_ir4 = -1
  meas tran m_lf when v(linein)=vh fall=3
  meas tran m_sel when v(fine0)=vh fall=1
  meas tran m_ir4 when v(in)=vh rise=4
  if m_sel < 0 | m_lf < 0 | m_ir4 < 0
    let run_ok = 0
  end
  let res_err[q] = err_max
  let res_extra[q] = extra
  let res_after[q] = m_sel - m_lf
  let res_window[q] = m_ir4 - m_lf
  let res_ok[q] = run_ok
  let q = q + 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

if ok[0] > 0.5 & res_ok[0] > 0.5 & res_ok[1] > 0.5
  let fine_step_ps    = (d_r[7] - d_r[1]) / 8 * 1e12
  let carry_step_ps   = (d_r[4] - d_r[1]) * 1e12
  let window_ps       = res_window[0] * 1e12
  let after_early_ps  = res_after[0] * 1e12
  let after_late_ps   = res_after[1] * 1e12
  let error_early_ps  = res_err[0] * 1e12
  let error_late_ps   = res_err[1] * 1e12
  let extra_early     = res_extra[0]
  let extra_late      = res_extra[1]
  let pass_early = 0
  let pass_late = 0
  if error_early_ps < fine_step_ps & extra_early < 0.5
    let pass_early = 1
  end
  if error_late_ps < fine_step_ps & extra_late < 0.5
    let pass_late = 1
  end
  echo "fine_step_ps = $&fine_step_ps"
  echo "carry_step_ps = $&carry_step_ps"
  echo "fine_window_ps = $&window_ps"
  echo "change_early_after_linein_fall_ps = $&after_early_ps"
  echo "edge_error_early_ps = $&error_early_ps"
  echo "extra_edges_early = $&extra_early"
  echo "code_change_pass_early = $&pass_early"
  echo "change_late_after_linein_fall_ps = $&after_late_ps"
  echo "edge_error_late_ps = $&error_late_ps"
  echo "extra_edges_late = $&extra_late"
  echo "code_change_pass_late = $&pass_late"
else
  echo "line_code bench: a measure failed"
end
.endc

.end
