* ======================================================================
* line.sp  pi and line delay, steps, power and duty on vdll
* ======================================================================

.param fck_mhz = 600
.param coarse  = 5
.param fine    = 3
.param tck     = {1e-6/fck_mhz}
.param tedge   = 50p
.param t0      = 0.3n
.csparam code_coarse = {coarse}
.csparam code_fine   = {fine}
.csparam t_period    = {tck}

* ----------------------------------------------------------------------
* Supplies, bias and regulator
* ----------------------------------------------------------------------

* pi and line draw from vdll through their own zero-volt sources, so their
* current is read apart from the regulator's.
vdd       vdd       0         {vdd}
xbias     vdd       0         vdll      pbias     nbias     pbiasl    bias
xvreg     vdd       0         vdll      nbias     vreg
vsup_pi   vdll      vdll_pi   0
vsup_line vdll      vdll_line 0

* The reference has a zero-current solution, and the cold corner's operating
* point does not converge from zero without a hint.
.nodeset v(nbias)=0.45 v(pbias)={vdd-0.58}

* ----------------------------------------------------------------------
* Clock: 50 ohm source and a receiver-sized buffer
* ----------------------------------------------------------------------

vck       ck_src    0         pulse(0 {vdd} {t0} {tedge} {tedge} {tck/2-tedge} {tck})
rck       ck_src    ck        50
xmp_ck1   ck_b      ck        vdd       vdd       sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck1   ck_b      ck        0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck2   in        ck_b      vdd       vdd       sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmn_ck2   in        ck_b      0         0         sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
cw_rxclk  in        0         8f

* ----------------------------------------------------------------------
* Static code
* ----------------------------------------------------------------------

vfine0    fine0     0         {fine > 0.5 ? vdd : 0}
vfine1    fine1     0         {fine > 1.5 ? vdd : 0}
vfine2    fine2     0         {fine > 2.5 ? vdd : 0}
vfine3    fine3     0         {fine > 3.5 ? vdd : 0}
vfine4    fine4     0         {fine > 4.5 ? vdd : 0}
vfine5    fine5     0         {fine > 5.5 ? vdd : 0}
vfine6    fine6     0         {fine > 6.5 ? vdd : 0}

vsel0     sel0      0         {abs(coarse-0)  < 0.5 ? vdd : 0}
vsel1     sel1      0         {abs(coarse-1)  < 0.5 ? vdd : 0}
vsel2     sel2      0         {abs(coarse-2)  < 0.5 ? vdd : 0}
vsel3     sel3      0         {abs(coarse-3)  < 0.5 ? vdd : 0}
vsel4     sel4      0         {abs(coarse-4)  < 0.5 ? vdd : 0}
vsel5     sel5      0         {abs(coarse-5)  < 0.5 ? vdd : 0}
vsel6     sel6      0         {abs(coarse-6)  < 0.5 ? vdd : 0}
vsel7     sel7      0         {abs(coarse-7)  < 0.5 ? vdd : 0}
vsel8     sel8      0         {abs(coarse-8)  < 0.5 ? vdd : 0}
vsel9     sel9      0         {abs(coarse-9)  < 0.5 ? vdd : 0}
vsel10    sel10     0         {abs(coarse-10) < 0.5 ? vdd : 0}
vsel11    sel11     0         {abs(coarse-11) < 0.5 ? vdd : 0}
vsel12    sel12     0         {abs(coarse-12) < 0.5 ? vdd : 0}
vsel13    sel13     0         {abs(coarse-13) < 0.5 ? vdd : 0}
vsel14    sel14     0         {abs(coarse-14) < 0.5 ? vdd : 0}
vsel15    sel15     0         {abs(coarse-15) < 0.5 ? vdd : 0}
vsel16    sel16     0         {abs(coarse-16) < 0.5 ? vdd : 0}
vsel17    sel17     0         {abs(coarse-17) < 0.5 ? vdd : 0}
vsel18    sel18     0         {abs(coarse-18) < 0.5 ? vdd : 0}
vsel19    sel19     0         {abs(coarse-19) < 0.5 ? vdd : 0}
vsel20    sel20     0         {abs(coarse-20) < 0.5 ? vdd : 0}
vsel21    sel21     0         {abs(coarse-21) < 0.5 ? vdd : 0}
vsel22    sel22     0         {abs(coarse-22) < 0.5 ? vdd : 0}
vsel23    sel23     0         {abs(coarse-23) < 0.5 ? vdd : 0}
vsel24    sel24     0         {abs(coarse-24) < 0.5 ? vdd : 0}
vsel25    sel25     0         {abs(coarse-25) < 0.5 ? vdd : 0}
vsel26    sel26     0         {abs(coarse-26) < 0.5 ? vdd : 0}
vsel27    sel27     0         {abs(coarse-27) < 0.5 ? vdd : 0}
vsel28    sel28     0         {abs(coarse-28) < 0.5 ? vdd : 0}
vsel29    sel29     0         {abs(coarse-29) < 0.5 ? vdd : 0}
vsel30    sel30     0         {abs(coarse-30) < 0.5 ? vdd : 0}
vsel31    sel31     0         {abs(coarse-31) < 0.5 ? vdd : 0}

* ----------------------------------------------------------------------
* Interpolator and line
* ----------------------------------------------------------------------

xpi       in        fine0 fine1 fine2 fine3 fine4 fine5 fine6
+         linein    pbiasl    nbias     vdll_pi   0         pi
cw_linein linein    0         6f

xline     linein
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         dllclk    pbiasl    nbias     vdll_line 0         line
cw_dllclk dllclk    0         10f

* ----------------------------------------------------------------------
* Loads: retime clock pins, DQ driver and replica driver
* ----------------------------------------------------------------------

* Retime's clock pins: its two local clock inverters with their wire, and
* the gates of the seven fine pass PMOS.
xmp_rfs   ret_fs    linein    vdd       vdd       sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_rfs   ret_fs    linein    0         0         sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
cw_rfs    ret_fs    0         20f
xmp_rs    ret_s     linein    vdd       vdd       sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xmn_rs    ret_s     linein    0         0         sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
cw_rs     ret_s     0         40f
xmp_rpass vdd       linein    vdd       vdd       sg13_lv_pmos w=5.6u l=0.13u ng=7 ad=1.064p as=1.388p pd=8.28u ps=10.68u

* First stages of the DQ driver and of the replica driver, which is the
* same, each with the second stage's gates and wire on its output.
xmp_dq    dq_1      dllclk    vdd       vdd       sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_dq    dq_1      dllclk    0         0         sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
cw_dq     dq_1      0         30f
xmp_rep   rep_1     dllclk    vdd       vdd       sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_rep   rep_1     dllclk    0         0         sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
cw_rep    rep_1     0         30f

.control
set num_threads=1

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

* Each run measures the second rising and falling edges and the third
* rising edge, run 0 at the given code, runs 1 to 4 at code+1, code+8,
* code 0 and code 255. Run 0 also takes the duty and the power over the
* period that ends at its third output edge. Each delay runs from in at
* vdd/2 to dllclk at vdd/2, the DQ driver's switching level.
*
* vdll starts at the regulator's unloaded level and sags by about 1 mV a ns
* once the clock runs, since its loop is much slower than these runs. The
* fall-to-rise figures compare each falling edge with the mean of the
* rising edges on either side, which takes out that linear sag.
*
* An 8 ps maximum step gives 208 steps a cycle at 600 MHz; on this circuit
* it moved fine steps of a 2 ps run by under 0.1 ps.
let c0 = code_coarse
let f0 = code_fine
let code0 = c0 * 8 + f0
let code_run = vector(5)
let code_run[0] = code0
let code_run[1] = code0 + 1
let code_run[2] = code0 + 8
let code_run[3] = 0
let code_run[4] = 255
if code0 > 246.5
  let code_run[1] = code0 - 1
  let code_run[2] = code0 - 8
end

let t_rise = vector(5)
let t_fall = vector(5)
let t_skew = vector(5)
let t_skew_l = vector(5)
let t_li_r = 0
let t_li_f = 0
let vdll_drop_mv = 0
let t_high = 0
let t_in_high = 0
let t_per = 0
let p_pi = 0
let p_line = 0
let ok = 1

let k = 0
while k < 5
  let cc = floor(code_run[k] / 8)
  let ff = code_run[k] - 8 * cc
  alterparam coarse=$&cc
  alterparam fine=$&ff
  reset
  let t_stop = 0.3e-9 + t_period * 2 + 0.9e-9 + cc * 0.25e-9
  tran 8p $&t_stop
  let vh = v(vdd)[0] / 2
  let vl = v(vdll)[0] / 2
  let m_ir = -1
  let m_if = -1
  let m_ir3 = -1
  let m_or = -1
  let m_of = -1
  let m_or3 = -1
  let m_lr = -1
  let m_lf = -1
  let m_lr3 = -1
  meas tran m_ir  when v(in)=vh rise=2
  meas tran m_if  when v(in)=vh fall=2
  meas tran m_ir3 when v(in)=vh rise=3
  meas tran m_or  when v(dllclk)=vh rise=2
  meas tran m_of  when v(dllclk)=vh fall=2
  meas tran m_or3 when v(dllclk)=vh rise=3
  meas tran m_lr  when v(dllclk)=vl rise=2
  meas tran m_lf  when v(dllclk)=vl fall=2
  meas tran m_lr3 when v(dllclk)=vl rise=3
  if m_ir < 0 | m_if < 0 | m_ir3 < 0 | m_or < 0 | m_of < 0 | m_or3 < 0 | m_lr < 0 | m_lf < 0 | m_lr3 < 0
    let ok = 0
  end
  let t_rise[k] = m_or - m_ir
  let t_fall[k] = m_of - m_if
  let t_skew[k] = t_fall[k] - (t_rise[k] + m_or3 - m_ir3) / 2
  let t_skew_l[k] = m_lf - m_if - (m_lr - m_ir + m_lr3 - m_ir3) / 2
  if k = 0
    let m_ih = -1
    let m_xr = -1
    let m_xf = -1
    let m_xr3 = -1
    meas tran m_ih  trig v(in) val=vh rise=2 targ v(in) val=vh fall=2
    meas tran m_xr  when v(linein)=vl rise=2
    meas tran m_xf  when v(linein)=vl fall=2
    meas tran m_xr3 when v(linein)=vl rise=3
    if m_ih < 0 | m_xr < 0 | m_xf < 0 | m_xr3 < 0
      let ok = 0
    else
      let t_from = m_or3 - t_period
      let m_pp = 0
      let m_pl = 0
      meas tran m_pp avg i(vsup_pi)   from=$&t_from to=$&m_or3
      meas tran m_pl avg i(vsup_line) from=$&t_from to=$&m_or3
      let p_pi = m_pp * v(vdd)[0]
      let p_line = m_pl * v(vdd)[0]
    end
    let t_in_high = m_ih
    let t_per = m_ir3 - m_ir
    let t_high = m_ih + t_skew[0]
    let t_li_r = (m_xr - m_ir + m_xr3 - m_ir3) / 2
    let t_li_f = m_xf - m_if
    let vdll_drop_mv = (v(vdd)[0] - v(vdll)[0]) * 1000
  end
  let k = k + 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* The interpolator and line draw through the regulator, so their power is
* taken as their current times vdd.
if ok > 0.5
  let delay_ps           = t_rise[0] * 1e12
  let delay_fall_ps      = t_fall[0] * 1e12
  let fall_minus_rise_ps = t_skew[0] * 1e12
  let fall_minus_rise_vdll_ps = t_skew_l[0] * 1e12
  let pi_rise_ps         = t_li_r * 1e12
  let pi_fall_ps         = t_li_f * 1e12
  let fine_step_ps       = abs(t_rise[1] - t_rise[0]) * 1e12
  let fine_step_fall_ps  = abs(t_fall[1] - t_fall[0]) * 1e12
  let coarse_step_ps     = abs(t_rise[2] - t_rise[0]) * 1e12
  let coarse_step_fall_ps = abs(t_fall[2] - t_fall[0]) * 1e12
  let delay_code0_ps     = t_rise[3] * 1e12
  let delay_code0_fall_ps = t_fall[3] * 1e12
  let code0_fall_minus_rise_ps = t_skew[3] * 1e12
  let delay_code255_ps   = t_rise[4] * 1e12
  let delay_code255_fall_ps = t_fall[4] * 1e12
  let code255_fall_minus_rise_ps = t_skew[4] * 1e12
  let duty_in_pct        = t_in_high / t_per * 100
  let duty_out_pct       = t_high / t_per * 100
  let duty_shift_ps      = (t_high - t_in_high) * 1e12
  let pi_uw              = p_pi * 1e6
  let line_uw            = p_line * 1e6
  echo "coarse = $&c0"
  echo "fine = $&f0"
  echo "vdll_drop_mv = $&vdll_drop_mv"
  echo "delay_ps = $&delay_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "fall_minus_rise_ps = $&fall_minus_rise_ps"
  echo "fall_minus_rise_vdll_ps = $&fall_minus_rise_vdll_ps"
  echo "pi_rise_ps = $&pi_rise_ps"
  echo "pi_fall_ps = $&pi_fall_ps"
  echo "fine_step_ps = $&fine_step_ps"
  echo "fine_step_fall_ps = $&fine_step_fall_ps"
  echo "coarse_step_ps = $&coarse_step_ps"
  echo "coarse_step_fall_ps = $&coarse_step_fall_ps"
  echo "delay_code0_ps = $&delay_code0_ps"
  echo "delay_code0_fall_ps = $&delay_code0_fall_ps"
  echo "code0_fall_minus_rise_ps = $&code0_fall_minus_rise_ps"
  echo "delay_code255_ps = $&delay_code255_ps"
  echo "delay_code255_fall_ps = $&delay_code255_fall_ps"
  echo "code255_fall_minus_rise_ps = $&code255_fall_minus_rise_ps"
  echo "duty_in_pct = $&duty_in_pct"
  echo "duty_out_pct = $&duty_out_pct"
  echo "duty_shift_ps = $&duty_shift_ps"
  echo "pi_uw = $&pi_uw"
  echo "line_uw = $&line_uw"
else
  echo "line bench: a measure failed"
  print code_run
end
.endc

.end
