* ======================================================================
* duty_path.sp  rise and fall delay of each forward block
* ======================================================================

* The code is held for the whole run and should be near the lock code of
* the corner and frequency, given with the run.
.param fck_mhz   = 600
.param cm        = 0.6
.param code      = 27
.param swing     = 0.2
.param tedge     = 50p
.param vdll_load = 0
.param tck       = {1e-6/fck_mhz}
.param coarse    = {floor(code/8)}
.param fine      = {code - 8*floor(code/8)}
.csparam fck_value  = {fck_mhz}
.csparam code_value = {code}

* ----------------------------------------------------------------------
* Supplies, bias and regulator
* ----------------------------------------------------------------------
vdd      vdd      0        {vdd}
vrstb    rstb     0        {vdd}
xbias    vdd      0        vdll     pbias    nbias    pbiasl   bias
xvreg    vdd      0        vdll_reg nbias    vreg
vload    vdll_reg vdll     0

* The reference has a zero-current solution as well, and the loaded
* regulator has a second one near 0.8 V.
.nodeset v(nbias)=0.45 v(pbias)={vdd-0.58} v(vdll)={vdd-0.075}

* From rest the regulator needs about 200 ns to take up the load of pi and
* line once the clock runs, and vdll sags meanwhile. bload carries that
* load through the operating point and hands it over as the first edges
* run through the line, so vdll starts settled. It is zero from one period
* after the first CK edge on, long before any edge is read.
* The load fades out below vdd/2 on vdll, a level no valid run comes near.
* As an ideal sink it pulled vdll without bound while gmin stepping still
* had the regulator off, and the loaded operating point failed at
* ff_1p26V_m40C, 400 MHz.
vloadset loadset  0        pwl(0 {vdll_load} 0.5n {vdll_load} {0.5n+tck} 0)
bload    vdll     0        i = v(loadset)*min(1, max(v(vdll), 0)/(0.5*{vdd}))

* ----------------------------------------------------------------------
* CK through 50 ohm
* ----------------------------------------------------------------------
vckp     ckp_src  0        pulse({cm-swing} {cm+swing} 0.4n {tedge} {tedge} {tck/2-tedge} {tck})
vckn     ckn_src  0        pulse({cm+swing} {cm-swing} 0.4n {tedge} {tedge} {tck/2-tedge} {tck})
rckp     ckp_src  ckp      50
rckn     ckn_src  ckn      50

* ----------------------------------------------------------------------
* Static code
* ----------------------------------------------------------------------
* Sources hold sel and fine, so the line starts clean at the operating
* point. retime sits on linein as its clock load, fed the same code, and
* its own outputs only drive their wire.
vfine0   fine0    0        {fine > 0.5 ? vdd : 0}
vfine1   fine1    0        {fine > 1.5 ? vdd : 0}
vfine2   fine2    0        {fine > 2.5 ? vdd : 0}
vfine3   fine3    0        {fine > 3.5 ? vdd : 0}
vfine4   fine4    0        {fine > 4.5 ? vdd : 0}
vfine5   fine5    0        {fine > 5.5 ? vdd : 0}
vfine6   fine6    0        {fine > 6.5 ? vdd : 0}
vsel0    sel0     0        {abs(coarse-0) < 0.5 ? vdd : 0}
vsel1    sel1     0        {abs(coarse-1) < 0.5 ? vdd : 0}
vsel2    sel2     0        {abs(coarse-2) < 0.5 ? vdd : 0}
vsel3    sel3     0        {abs(coarse-3) < 0.5 ? vdd : 0}
vsel4    sel4     0        {abs(coarse-4) < 0.5 ? vdd : 0}
vsel5    sel5     0        {abs(coarse-5) < 0.5 ? vdd : 0}
vsel6    sel6     0        {abs(coarse-6) < 0.5 ? vdd : 0}
vsel7    sel7     0        {abs(coarse-7) < 0.5 ? vdd : 0}
vsel8    sel8     0        {abs(coarse-8) < 0.5 ? vdd : 0}
vsel9    sel9     0        {abs(coarse-9) < 0.5 ? vdd : 0}
vsel10   sel10    0        {abs(coarse-10) < 0.5 ? vdd : 0}
vsel11   sel11    0        {abs(coarse-11) < 0.5 ? vdd : 0}
vsel12   sel12    0        {abs(coarse-12) < 0.5 ? vdd : 0}
vsel13   sel13    0        {abs(coarse-13) < 0.5 ? vdd : 0}
vsel14   sel14    0        {abs(coarse-14) < 0.5 ? vdd : 0}
vsel15   sel15    0        {abs(coarse-15) < 0.5 ? vdd : 0}
vsel16   sel16    0        {abs(coarse-16) < 0.5 ? vdd : 0}
vsel17   sel17    0        {abs(coarse-17) < 0.5 ? vdd : 0}
vsel18   sel18    0        {abs(coarse-18) < 0.5 ? vdd : 0}
vsel19   sel19    0        {abs(coarse-19) < 0.5 ? vdd : 0}
vsel20   sel20    0        {abs(coarse-20) < 0.5 ? vdd : 0}
vsel21   sel21    0        {abs(coarse-21) < 0.5 ? vdd : 0}
vsel22   sel22    0        {abs(coarse-22) < 0.5 ? vdd : 0}
vsel23   sel23    0        {abs(coarse-23) < 0.5 ? vdd : 0}
vsel24   sel24    0        {abs(coarse-24) < 0.5 ? vdd : 0}
vsel25   sel25    0        {abs(coarse-25) < 0.5 ? vdd : 0}
vsel26   sel26    0        {abs(coarse-26) < 0.5 ? vdd : 0}
vsel27   sel27    0        {abs(coarse-27) < 0.5 ? vdd : 0}
vsel28   sel28    0        {abs(coarse-28) < 0.5 ? vdd : 0}
vsel29   sel29    0        {abs(coarse-29) < 0.5 ? vdd : 0}
vsel30   sel30    0        {abs(coarse-30) < 0.5 ? vdd : 0}
vsel31   sel31    0        {abs(coarse-31) < 0.5 ? vdd : 0}

* retime clock load
vcode0   code0    0        {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1   code1    0        {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2   code2    0        {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3   code3    0        {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4   code4    0        {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5   code5    0        {vdd*(floor(code/32) - 2*floor(code/64))}
vcode6   code6    0        {vdd*(floor(code/64) - 2*floor(code/128))}
vcode7   code7    0        {vdd*(floor(code/128) - 2*floor(code/256))}
xret     linein   code0 code1 code2 code3 code4 code5 code6 code7
+        rsel0  rsel1  rsel2  rsel3  rsel4  rsel5  rsel6  rsel7
+        rsel8  rsel9  rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+        rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23
+        rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+        rfine0 rfine1 rfine2 rfine3 rfine4 rfine5 rfine6
+        vdd      0        retime

* ----------------------------------------------------------------------
* Receivers, detector and divider
* ----------------------------------------------------------------------
xrx      ckp      ckn      rxclk    rxclk_b  pbias    nbias    vdd      0        rx
xrxr     repp     repn     fbclk    fbclk_b  pbias    nbias    vdd      0        rx
xpd      rxclk    fbclk    pdq      vdd      0        pd
xdiv     rxclk_b  rstb     clk_logic         vdd      0        div8
xpdload  pdq_buf  pdq      vdd      0        sg13g2_buf_1
xdvload  clk_logic_buf     clk_logic         vdd      0        sg13g2_buf_1

* replica receiver dummy loads, as in the analog top
xmp_dpi  vdd      fbclk    vdd      vdd      sg13_lv_pmos w=4.8u  l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u
xmn_dpi  0        fbclk    0        0        sg13_lv_nmos w=4u    l=0.13u ng=8 ad=0.76p  as=0.91p  pd=7.04u ps=8.64u
xmp_ddiv vdd      fbclk_b  vdd      vdd      sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.2u  ps=3.2u
xmn_ddiv 0        fbclk_b  0        0        sg13_lv_nmos w=1.9u  l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u

* ----------------------------------------------------------------------
* Interpolator and line
* ----------------------------------------------------------------------
xpi      rxclk    fine0 fine1 fine2 fine3 fine4 fine5 fine6
+        linein   pbiasl   nbias    vdll     0        pi
xline    linein
+        sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+        sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+        sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+        sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+        dllclk   pbiasl   nbias    vdll     0        line

* ----------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------
xdq      dllclk   dq       vdd      0        dqdrv
cdq      dq       0        1p
xrep     dllclk   ckp      ckn      repp     repn     vdd      0        repdrv

* ----------------------------------------------------------------------
* Top-level wires
* ----------------------------------------------------------------------
cw_rxclk   rxclk    0  8f
cw_rxclk_b rxclk_b  0  6f
cw_fbclk   fbclk    0  8f
cw_fbclk_b fbclk_b  0  6f
cw_linein  linein   0  6f
cw_dllclk  dllclk   0  10f
cw_repp    repp     0  4f
cw_repn    repn     0  4f

.control
set num_threads=1
option method=trap

* ----------------------------------------------------------------------
* Regulator load
* ----------------------------------------------------------------------
* A short run with a coarse step reads what pi and line draw from vdll over
* one period, above their current at rest, and bload takes that for the
* main run.
let tp    = 1e-6/fck_value
let tm    = 1.2*tp + 0.4n
let tload = tm + tp
let tstop = 0.4n + 4.3*tp
let t1    = tm + tp
let t2    = tstop - tp
tran 2p $&tload 0 20p
let i_rest = i(vload)[0]
let i_run  = -1
meas tran i_run avg i(vload) from=$&tm to=$&tload
if i_run lt 0
  echo "duty_path: the load measure failed"
  quit 1
end
let load_a  = i_run - i_rest
let load_ua = load_a*1e6
set load_v  = "$&load_a"
set load_uv = "$&load_ua"
alterparam vdll_load = $load_v
reset

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The step is held at 4 ps for the whole run, so every crossing is
* interpolated between points at most 4 ps apart. A run with a 2 ps step
* moved no share by more than 0.1 ps. The edges are read from the third CK
* rising edge, since the first one through the path arrives 8 ps off. The
* run ends when a forward delay of up to 1.8 periods has brought out DQ's
* falling edge.
tran 1p $&tstop 0 4p

* ----------------------------------------------------------------------
* Regulated supply
* ----------------------------------------------------------------------
* Edges on vdll are read at the middle of its mean level over the window.
* A drop outside 20 to 150 mV means the regulator settled on its wrong
* solution or lost regulation.
let vnom       = v(vdd)[0]
let vdll_mean  = -1
let vdll_first = -1
let vdll_last  = -1
meas tran vdll_mean  avg v(vdll) from=$&tm to=$&tstop
meas tran vdll_first avg v(vdll) from=$&tm to=$&t1
meas tran vdll_last  avg v(vdll) from=$&t2 to=$&tstop
compose vall values $&vdll_mean $&vdll_first $&vdll_last
if vecmin(vall) lt 0
  echo "duty_path: a vdll measure failed"
  quit 1
end
let vdll_drop_mv  = (vnom - vdll_mean)*1e3
let vdll_drift_mv = (vdll_last - vdll_first)*1e3
if vdll_drop_mv lt 20
  echo "duty_path: vdll is $&vdll_drop_mv mV below vdd, out of regulation"
  quit 1
end
if vdll_drop_mv gt 150
  echo "duty_path: vdll is $&vdll_drop_mv mV below vdd, out of regulation"
  quit 1
end

let vh    = vnom/2
let vhl   = vdll_mean/2
let dck   = v(ckp) - v(ckn)

* ----------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------
* Each output edge is the first after its own input edge, which holds
* while every block delay stays under one period. A failed measure leaves
* the -1 in place.
let ck_r   = -1
let ck_f   = -1
let rx_r   = -1
let rx_f   = -1
let li_r   = -1
let li_f   = -1
let dl_r   = -1
let dl_f   = -1
let n1_r   = -1
let n1_f   = -1
let dq_r   = -1
let dq_f   = -1

meas tran ck_r   when dck=0             rise=1 td=$&tm
meas tran ck_f   when dck=0             fall=1 td=$&ck_r
meas tran rx_r   when v(rxclk)=$&vh     rise=1 td=$&ck_r
meas tran rx_f   when v(rxclk)=$&vh     fall=1 td=$&ck_f
meas tran li_r   when v(linein)=$&vhl   rise=1 td=$&rx_r
meas tran li_f   when v(linein)=$&vhl   fall=1 td=$&rx_f
meas tran dl_r   when v(dllclk)=$&vhl   rise=1 td=$&li_r
meas tran dl_f   when v(dllclk)=$&vhl   fall=1 td=$&li_f
meas tran n1_f   when v(xdq.n1)=$&vh    fall=1 td=$&dl_r
meas tran n1_r   when v(xdq.n1)=$&vh    rise=1 td=$&dl_f
meas tran dq_r   when v(dq)=$&vh        rise=1 td=$&n1_f
meas tran dq_f   when v(dq)=$&vh        fall=1 td=$&n1_r

compose tall values $&ck_r $&ck_f $&rx_r $&rx_f $&li_r $&li_f $&dl_r $&dl_f $&n1_f $&n1_r $&dq_r $&dq_f
if vecmin(tall) lt 0
  echo "duty_path: an edge measure failed"
  quit 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
* A block's share is the time it adds to DQ's high phase, its delay on the
* edge that ends it less its delay on the edge that starts it. The crossing
* is the first dqdrv stage, from the line output's vdll mid-level to its
* own output's vdd mid-level, and dqdrv is the rest of the driver.
let rx_rise_ps     = (rx_r - ck_r)*1e12
let rx_fall_ps     = (rx_f - ck_f)*1e12
let pi_rise_ps     = (li_r - rx_r)*1e12
let pi_fall_ps     = (li_f - rx_f)*1e12
let line_rise_ps   = (dl_r - li_r)*1e12
let line_fall_ps   = (dl_f - li_f)*1e12
let cross_rise_ps  = (n1_f - dl_r)*1e12
let cross_fall_ps  = (n1_r - dl_f)*1e12
let dqdrv_rise_ps  = (dq_r - n1_f)*1e12
let dqdrv_fall_ps  = (dq_f - n1_r)*1e12
let rx_share_ps    = rx_fall_ps - rx_rise_ps
let pi_share_ps    = pi_fall_ps - pi_rise_ps
let line_share_ps  = line_fall_ps - line_rise_ps
let cross_share_ps = cross_fall_ps - cross_rise_ps
let dqdrv_share_ps = dqdrv_fall_ps - dqdrv_rise_ps
let path_share_ps  = ((dq_f - dq_r) - (ck_f - ck_r))*1e12
let ck_duty_pct    = 100*(ck_f - ck_r)/tp
let dq_duty_pct    = 100*(dq_f - dq_r)/tp
let forward_ps     = (dq_r - ck_r)*1e12
let period_ps      = tp*1e12

echo "code = $&code_value"
echo "vdll_load_ua = $load_uv"
echo "vdll_drop_mv = $&vdll_drop_mv"
echo "vdll_drift_mv = $&vdll_drift_mv"
echo "period_ps = $&period_ps"
echo "forward_ps = $&forward_ps"
echo "rx_rise_ps = $&rx_rise_ps"
echo "rx_fall_ps = $&rx_fall_ps"
echo "pi_rise_ps = $&pi_rise_ps"
echo "pi_fall_ps = $&pi_fall_ps"
echo "line_rise_ps = $&line_rise_ps"
echo "line_fall_ps = $&line_fall_ps"
echo "cross_rise_ps = $&cross_rise_ps"
echo "cross_fall_ps = $&cross_fall_ps"
echo "dqdrv_rise_ps = $&dqdrv_rise_ps"
echo "dqdrv_fall_ps = $&dqdrv_fall_ps"
echo "rx_share_ps = $&rx_share_ps"
echo "pi_share_ps = $&pi_share_ps"
echo "line_share_ps = $&line_share_ps"
echo "cross_share_ps = $&cross_share_ps"
echo "dqdrv_share_ps = $&dqdrv_share_ps"
echo "path_share_ps = $&path_share_ps"
echo "ck_duty_pct = $&ck_duty_pct"
echo "dq_duty_pct = $&dq_duty_pct"
.endc
.end
