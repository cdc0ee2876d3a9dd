* ======================================================================
* rxdrv.sp  receiver and driver replica skew bench
* ======================================================================

* The code is held for the whole run and should be near the lock code of
* the corner, given with the run, so the replica edge reaches rx' as it
* does in lock.
.param fck_mhz   = 600
.param cm        = 0.6
.param code      = 43
.param swing     = 0.2
.param tedge     = 50p
.param rep_level = 0.2
.param vdll_load = 0
.param tck       = {1e-6/fck_mhz}
.param coarse    = {floor(code/8)}
.param fine      = {code - 8*floor(code/8)}
.csparam fck_value  = {fck_mhz}
.csparam code_value = {code}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* Each measured block has its own source so its power can be read apart.
* vreg keeps its own source at the nominal supply through the supply
* steps, since at 10 MHz it holds vdll against vdd ripple.
vrx      vdd_rx   0        {vdd}
vrxr     vdd_rxr  0        {vdd}
vdq      vdd_dq   0        {vdd}
vrep     vdd_rep  0        {vdd}
vaux     vdd      0        {vdd}
vsreg    vdd_reg  0        {vdd}
vrstb    rstb     0        {vdd}

* ----------------------------------------------------------------------
* Bias and regulator
* ----------------------------------------------------------------------
xbias    vdd      0        vdll     pbias    nbias    pbiasl   bias
xvreg    vdd_reg  0        vdll_reg nbias    vreg
vload    vdll_reg vdll     0

* The reference has a zero-current solution as well, and the loaded
* regulator has a second one near 0.8 V.
.nodeset v(nbias)=0.45 v(pbias)={vdd-0.58} v(vdll)={vdd-0.075}

* From rest the regulator needs about 200 ns to take up the load of pi and
* line once the clock runs, and vdll sags meanwhile. iload carries that
* load through the operating point and hands it over as the first edges
* run through the line, so vdll starts settled. It is zero from one period
* after the first CK edge on, long before any edge is read.
iload    vdll     0        pwl(0 {vdll_load} 0.5n {vdll_load} {0.5n+tck} 0)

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
xrx      ckp      ckn      rxclk    rxclk_b  pbias    nbias    vdd_rx   0        rx
xrxr     repp     repn     fbclk    fbclk_b  pbias    nbias    vdd_rxr  0        rx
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
xdq      dllclk   dq       vdd_dq   0        dqdrv
cdq      dq       0        1p
xrep     dllclk   ckp      ckn      repp     repn     vdd_rep  0        repdrv

* The coupling network of repdrv settles with a 12 ns time constant. Its
* outputs start at the levels they hold before the first rising edge, a
* CK swing either side of the common mode, so only the small error of
* that guess is left to settle.
.ic v(repp)={cm-rep_level} v(repn)={cm+rep_level}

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
* one period, above their current at rest, and iload takes that for the
* main run.
let tp    = 1e-6/fck_value
let tl    = 1.6n + tp
let tload = tl + tp
let tm    = 30n
let t0    = tm + 2*tp
let tend  = tm + 3.2*tp
let tms   = 0.4n + 2.2*tp
let tstep = tms + tp + 0.6n
tran 2p $&tload 0 20p
let i_rest = i(vload)[0]
let i_run  = -1
meas tran i_run avg i(vload) from=$&tl to=$&tload
if i_run lt 0
  echo "rxdrv: the load measure failed"
  quit 1
end
let load_a  = i_run - i_rest
let load_ua = load_a*1e6
set load_v  = "$&load_a"
set load_uv = "$&load_ua"
alterparam vdll_load = $load_v
reset

* ----------------------------------------------------------------------
* Nominal supply
* ----------------------------------------------------------------------
* The edges are read from 30 ns on, when the precharged coupling network
* of repdrv has settled. A run to 80 ns moved the mismatch by under
* 0.1 ps. The maximum step is 10 ps. A run with a 2 ps step moved the
* mismatch by 0.1 ps and no delay by more than 0.3 ps.
tran 2p $&tend 0 10p

let vnom = v(vdd)[0]
let vdll_mean = -1
meas tran vdll_mean avg v(vdll) from=$&tm to=$&t0
if vdll_mean lt 0
  echo "rxdrv: the vdll measure failed"
  quit 1
end
let vdll_drop_mv = (vnom - vdll_mean)*1e3
if vdll_drop_mv lt 20
  echo "rxdrv: vdll is $&vdll_drop_mv mV below vdd, out of regulation"
  quit 1
end
if vdll_drop_mv gt 150
  echo "rxdrv: vdll is $&vdll_drop_mv mV below vdd, out of regulation"
  quit 1
end

let vh   = vnom/2
let vhl  = vdll_mean/2
let v20  = 0.2*vnom
let v80  = 0.8*vnom
let dck  = v(ckp) - v(ckn)
let drep = v(repp) - v(repn)
let mrep = (v(repp) + v(repn))/2

* Every result starts at -1, which a failed measure leaves in place.
let ck_r  = -1
let rx_r  = -1
let rx_f  = -1
let rx_r2 = -1
let din_r = -1
let din_f = -1
let dq_r  = -1
let dq_f  = -1
let rep_r = -1
let rr_r  = -1
let dq_20 = -1
let dq_80 = -1
let ck_lo = -1
let ck_hi = -1
let rp_lo = -1
let rp_hi = -1
let i_rx  = 1
let i_rxr = 1
let i_dq  = 1
let i_rep = 1
let cm_rep = -1
let rp_max = -1
let rp_min = -1
let ck_max = -1
let ck_min = -1

meas tran ck_r   when dck=0         rise=1 td=$&tm
meas tran rx_r   when v(rxclk)=$&vh   rise=1 td=$&ck_r
meas tran rx_f   when v(rxclk)=$&vh   fall=1 td=$&rx_r
meas tran rx_r2  when v(rxclk)=$&vh   rise=1 td=$&rx_f
meas tran din_r  when v(dllclk)=$&vhl rise=1 td=$&tm
meas tran din_f  when v(dllclk)=$&vhl fall=1 td=$&din_r
meas tran dq_r   when v(dq)=$&vh    rise=1 td=$&din_r
meas tran dq_f   when v(dq)=$&vh    fall=1 td=$&din_f
meas tran rep_r  when drep=0        rise=1 td=$&din_r
meas tran rr_r   when v(fbclk)=$&vh   rise=1 td=$&rep_r
meas tran dq_20  when v(dq)=$&v20   rise=1 td=$&din_r
meas tran dq_80  when v(dq)=$&v80   rise=1 td=$&din_r
meas tran ck_lo  when dck=-0.2      rise=1 td=$&tm
meas tran ck_hi  when dck=0.2       rise=1 td=$&ck_lo
meas tran rp_lo  when drep=-0.2     rise=1 td=$&din_r
meas tran rp_hi  when drep=0.2      rise=1 td=$&rp_lo
meas tran i_rx   avg i(vrx)         from=$&tm to=$&t0
meas tran i_rxr  avg i(vrxr)        from=$&tm to=$&t0
meas tran i_dq   avg i(vdq)         from=$&tm to=$&t0
meas tran i_rep  avg i(vrep)        from=$&tm to=$&t0
meas tran cm_rep avg mrep           from=$&tm to=$&t0
meas tran rp_max max v(repp)        from=$&tm to=$&t0
meas tran rp_min min v(repp)        from=$&tm to=$&t0
meas tran ck_max max v(ckp)         from=$&tm to=$&t0
meas tran ck_min min v(ckp)         from=$&tm to=$&t0

compose tall values $&ck_r $&rx_r $&rx_f $&rx_r2 $&din_r $&din_f $&dq_r $&dq_f $&rep_r $&rr_r $&dq_20 $&dq_80 $&ck_lo $&ck_hi $&rp_lo $&rp_hi $&cm_rep $&rp_max $&rp_min $&ck_max $&ck_min
compose iall values $&i_rx $&i_rxr $&i_dq $&i_rep
if vecmin(tall) lt 0
  echo "rxdrv: a timing measure failed at nominal supply"
  quit 1
end
if vecmax(iall) gt 0
  echo "rxdrv: a power measure failed"
  quit 1
end

let t_rx     = (rx_r - ck_r)*1e12
let t_rxr    = (rr_r - rep_r)*1e12
let t_dqdrv  = (dq_r - din_r)*1e12
let t_repdrv = (rep_r - din_r)*1e12
let mismatch = (t_rx - t_rxr) + (t_dqdrv - t_repdrv)
let dq_slew  = (dq_80 - dq_20)*1e12
let rx_duty  = 100*(rx_f - rx_r)/(rx_r2 - rx_r)
let dq_duty  = ((dq_f - dq_r) - (din_f - din_r))*1e12
let ck_slew  = (ck_hi - ck_lo)*1e12
let rep_slew = (rp_hi - rp_lo)*1e12
let ck_amp   = (ck_max - ck_min)/2
let rep_amp  = (rp_max - rp_min)/2
let p_rx     = -i_rx*vnom*1e3
let p_rxr    = -i_rxr*vnom*1e3
let p_dq     = -i_dq*vnom*1e3
let p_rep    = -i_rep*vnom*1e3

echo "vdll_load_ua = $load_uv"
echo "vdll_drop_mv = $&vdll_drop_mv"
echo "t_rx_ps = $&t_rx"
echo "t_rxr_ps = $&t_rxr"
echo "t_dqdrv_ps = $&t_dqdrv"
echo "t_repdrv_ps = $&t_repdrv"
echo "mismatch_ps = $&mismatch"
echo "dq_slew_ps = $&dq_slew"
echo "dq_duty_err_ps = $&dq_duty"
echo "rx_duty_pct = $&rx_duty"
echo "ck_cross_slew_ps = $&ck_slew"
echo "rep_cross_slew_ps = $&rep_slew"
echo "rep_cm_v = $&cm_rep"
echo "ck_amp_v = $&ck_amp"
echo "rep_amp_v = $&rep_amp"
echo "p_rx_mw = $&p_rx"
echo "p_rxr_mw = $&p_rxr"
echo "p_dqdrv_mw = $&p_dq"
echo "p_repdrv_mw = $&p_rep"

* ----------------------------------------------------------------------
* Supply steps of 20 mV
* ----------------------------------------------------------------------
* Only rx and dqdrv are read here, so a short run does. Each run opens a
* new plot, so the nominal figures travel as variables. vdll stays put on
* the regulator's own source.
set vnom_v  = "$&vnom"
set trx_v   = "$&t_rx"
set tdq_v   = "$&t_dqdrv"
foreach step 1 -1
  let vs = $vnom_v + $step*0.02
  alter vrx  dc = $&vs
  alter vrxr dc = $&vs
  alter vdq  dc = $&vs
  alter vrep dc = $&vs
  alter vaux dc = $&vs
  tran 2p $&tstep 0 10p
  let vsh    = v(vdd)[0]/2
  let dcks   = v(ckp) - v(ckn)
  let vdll_s = -1
  let cks_r  = -1
  let rxs_r  = -1
  let dis_r  = -1
  let dqs_r  = -1
  meas tran vdll_s avg v(vdll)          from=$&tms to=$&tstep
  let vshl = vdll_s/2
  meas tran cks_r  when dcks=0          rise=1 td=$&tms
  meas tran rxs_r  when v(rxclk)=$&vsh  rise=1 td=$&cks_r
  meas tran dis_r  when v(dllclk)=$&vshl rise=1 td=$&tms
  meas tran dqs_r  when v(dq)=$&vsh     rise=1 td=$&dis_r
  compose sall values $&vdll_s $&cks_r $&rxs_r $&dis_r $&dqs_r
  if vecmin(sall) lt 0
    echo "rxdrv: a timing measure failed at a supply step"
    quit 1
  end
  let trxs = (rxs_r - cks_r)*1e12
  let tdqs = (dqs_r - dis_r)*1e12
  if $step gt 0
    set trx_hi = "$&trxs"
    set tdq_hi = "$&tdqs"
  else
    set trx_lo = "$&trxs"
    set tdq_lo = "$&tdqs"
  end
end
let rx_vsens = (($trx_hi - $trx_lo)/$trx_v)/(0.04/$vnom_v)
let dq_vsens = (($tdq_hi - $tdq_lo)/$tdq_v)/(0.04/$vnom_v)
echo "t_rx_vhi_ps = $trx_hi"
echo "t_rx_vlo_ps = $trx_lo"
echo "t_dqdrv_vhi_ps = $tdq_hi"
echo "t_dqdrv_vlo_ps = $tdq_lo"
echo "rx_vsens = $&rx_vsens"
echo "dqdrv_vsens = $&dq_vsens"
.endc
.end
