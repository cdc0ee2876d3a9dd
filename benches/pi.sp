* ======================================================================
* pi.sp  interpolator delay and fine steps on vdll
* ======================================================================

.param fck_mhz = 600
.param tck     = {1e-6/fck_mhz}
.param tedge   = 50p
.param t0      = 0.3n
.param tchange = {0.75*tck/2}
.csparam t_period = {tck}

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

* vdll, pbias and nbias are sources at the operating point that the loop
* bench's characterisation found for vreg and bias at each corner at
* 600 MHz, with the drawn interpolator and the rsil-degenerated bias (CI run
* of commit 52b28a9). Bias and vreg are not drawn, and a deck that holds
* them is not a layout figure. A supply not in the table gives vdll = 0, so
* every measure fails.
.param vdll_v   = {abs(vdd-1.14) < 1e-3 ? 1.06846 : abs(vdd-1.20) < 1e-3 ? 1.12299 : abs(vdd-1.26) < 1e-3 ? 1.17756 : 0}
.param pbiasl_v = {abs(vdd-1.14) < 1e-3 ? 0.44288 : abs(vdd-1.20) < 1e-3 ? 0.49476 : abs(vdd-1.26) < 1e-3 ? 0.55346 : 0}
.param nbias_v  = {abs(vdd-1.14) < 1e-3 ? 0.50536 : abs(vdd-1.20) < 1e-3 ? 0.49436 : abs(vdd-1.26) < 1e-3 ? 0.48742 : 0}

vdd       vdd       0         {vdd}
vdll      vdll      0         {vdll_v}
vpbiasl   pbiasl    0         {pbiasl_v}
vnbias    nbias     0         {nbias_v}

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
* Fine code through kit buffers
* ----------------------------------------------------------------------

* Cycles 0 and 1 run at fine 0 and cycle k+1 at fine k. Each bit rises
* tchange after a CK falling edge, once linein has fallen and before the
* next rising edge reaches the units, as retime switches it in the loop.
vfine0    fine0_src 0         pwl(0 0 {t0+1*tck+tck/2+tchange} 0 {t0+1*tck+tck/2+tchange+tedge} {vdd})
vfine1    fine1_src 0         pwl(0 0 {t0+2*tck+tck/2+tchange} 0 {t0+2*tck+tck/2+tchange+tedge} {vdd})
vfine2    fine2_src 0         pwl(0 0 {t0+3*tck+tck/2+tchange} 0 {t0+3*tck+tck/2+tchange+tedge} {vdd})
vfine3    fine3_src 0         pwl(0 0 {t0+4*tck+tck/2+tchange} 0 {t0+4*tck+tck/2+tchange+tedge} {vdd})
vfine4    fine4_src 0         pwl(0 0 {t0+5*tck+tck/2+tchange} 0 {t0+5*tck+tck/2+tchange+tedge} {vdd})
vfine5    fine5_src 0         pwl(0 0 {t0+6*tck+tck/2+tchange} 0 {t0+6*tck+tck/2+tchange+tedge} {vdd})
vfine6    fine6_src 0         pwl(0 0 {t0+7*tck+tck/2+tchange} 0 {t0+7*tck+tck/2+tchange+tedge} {vdd})
xbuf0     fine0     fine0_src vdd       0         sg13g2_buf_1
xbuf1     fine1     fine1_src vdd       0         sg13g2_buf_1
xbuf2     fine2     fine2_src vdd       0         sg13g2_buf_1
xbuf3     fine3     fine3_src vdd       0         sg13g2_buf_1
xbuf4     fine4     fine4_src vdd       0         sg13g2_buf_1
xbuf5     fine5     fine5_src vdd       0         sg13g2_buf_1
xbuf6     fine6     fine6_src vdd       0         sg13g2_buf_1
cw_fine0  fine0     0         4f
cw_fine1  fine1     0         4f
cw_fine2  fine2     0         4f
cw_fine3  fine3     0         4f
cw_fine4  fine4     0         4f
cw_fine5  fine5     0         4f
cw_fine6  fine6     0         4f

* ----------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------

xpi       in        fine0 fine1 fine2 fine3 fine4 fine5 fine6
+         linein    pbiasl    nbias     vdll      0         pi
cw_linein linein    0         6f

* ----------------------------------------------------------------------
* Loads: line entries at code 0 and the retime clock pins
* ----------------------------------------------------------------------

* The line's 32 entry NANDs hang on linein, as in the line cell: entry 0
* selected and driving the output NAND's input, the other 31 idle with
* sel low, and the line's wire on linein.
vsel0     sel0      0         {vdd}
xmp_e0c   entry0    linein    vdll      vdll      sg13_lv_pmos w=1.8u l=0.13u ng=3 ad=0.432p as=0.432p pd=3.84u ps=3.84u
xmp_e0s   entry0    sel0      vdll      vdll      sg13_lv_pmos w=1.8u l=0.13u ng=3 ad=0.432p as=0.432p pd=3.84u ps=3.84u
xmn_e0c   entry0    linein    e0_stack  0         sg13_lv_nmos w=1.5u l=0.13u ng=3 ad=0.36p as=0.36p pd=3.44u ps=3.44u
xmn_e0s   e0_stack  sel0      0         0         sg13_lv_nmos w=1.5u l=0.13u ng=3 ad=0.36p as=0.36p pd=3.44u ps=3.44u
cw_entry0 entry0    0         3f
xmp_eic   idle      linein    vdll      vdll      sg13_lv_pmos w=0.3u l=0.13u ng=1 m=31 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_eis   idle      0         vdll      vdll      sg13_lv_pmos w=0.3u l=0.13u ng=1 m=31 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_eic   idle      linein    idle_stk  0         sg13_lv_nmos w=0.25u l=0.13u ng=1 m=31 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xmn_eis   idle_stk  0         0         0         sg13_lv_nmos w=0.25u l=0.13u ng=1 m=31 ad=0.085p as=0.085p pd=1.18u ps=1.18u
cw_line   linein    0         30f

* Retime's clock pins: its two local clock inverters with their wire, and
* the gates of the seven fine pass PMOS.
xmp_rfs   ret_fs    linein    vdd       vdd       sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_rfs   ret_fs    linein    0         0         sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
cw_rfs    ret_fs    0         20f
xmp_rs    ret_s     linein    vdd       vdd       sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xmn_rs    ret_s     linein    0         0         sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
cw_rs     ret_s     0         40f
xmp_rpass vdd       linein    vdd       vdd       sg13_lv_pmos w=5.6u l=0.13u ng=7 ad=1.064p as=1.388p pd=8.28u ps=10.68u

.control
set num_threads=1

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

* A 2 ps maximum step puts every delay and step within 0.01 ps of a 1 ps
* run at ss, 600 MHz, where a 5 ps step moved them by up to 0.06 ps. Cycle
* n+1 carries fine n, so edge n+2 of in is paired with edge n+2 of linein.
let t_stop = 0.3e-9 + 9.5 * t_period
tran 2p $&t_stop

let vin_mid = v(vdd)[0] / 2
let vl_mid  = v(vdll)[0] / 2

let t_rise = vector(8)
let t_fall = vector(8)
let t_rise_vdd = vector(8)
let t_fall_vdd = vector(8)
let low_in = 0
let ok = 1
let k = 0
while k < 8
  let e = k + 2
  let m_ir = -1
  let m_if = -1
  let m_lr = -1
  let m_lf = -1
  let m_hr = -1
  let m_hf = -1
  meas tran m_ir when v(in)=vin_mid rise=$&e
  meas tran m_if when v(in)=vin_mid fall=$&e
  meas tran m_lr when v(linein)=vl_mid rise=$&e
  meas tran m_lf when v(linein)=vl_mid fall=$&e
  meas tran m_hr when v(linein)=vin_mid rise=$&e
  meas tran m_hf when v(linein)=vin_mid fall=$&e
  if m_ir < 0 | m_if < 0 | m_lr < 0 | m_lf < 0 | m_hr < 0 | m_hf < 0
    let ok = 0
  end
  let t_rise[k] = m_lr - m_ir
  let t_fall[k] = m_lf - m_if
  let t_rise_vdd[k] = m_hr - m_ir
  let t_fall_vdd[k] = m_hf - m_if
  let k = k + 1
end
let m_lo = -1
meas tran m_lo trig v(in) val=vin_mid fall=2 targ v(in) val=vin_mid rise=3
if m_lo < 0
  let ok = 0
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* A step that differs from its edge's mean step by the most sets the DNL,
* with its sign.
if ok > 0.5
  let step_r = vector(7)
  let step_f = vector(7)
  let k = 0
  while k < 7
    let step_r[k] = t_rise[k+1] - t_rise[k]
    let step_f[k] = t_fall[k+1] - t_fall[k]
    let k = k + 1
  end
  let mean_r = (t_rise[7] - t_rise[0]) / 7
  let mean_f = (t_fall[7] - t_fall[0]) / 7
  let dnl = 0
  let dnl_min = 0
  let dnl_max = 0
  let k = 0
  while k < 7
    let d_r = step_r[k] / mean_r - 1
    let d_f = step_f[k] / mean_f - 1
    if abs(d_r) > abs(dnl)
      let dnl = d_r
    end
    if abs(d_f) > abs(dnl)
      let dnl = d_f
    end
    if d_r < dnl_min
      let dnl_min = d_r
    end
    if d_f < dnl_min
      let dnl_min = d_f
    end
    if d_r > dnl_max
      let dnl_max = d_r
    end
    if d_f > dnl_max
      let dnl_max = d_f
    end
    let k = k + 1
  end
  let pi_rise_fine0_ps = t_rise[0] * 1e12
  let pi_fall_fine0_ps = t_fall[0] * 1e12
  let pi_rise_fine7_ps = t_rise[7] * 1e12
  let pi_fall_fine7_ps = t_fall[7] * 1e12
  let fall_minus_rise_ps = (t_fall[0] - t_rise[0]) * 1e12
  let fall_minus_rise_vdd_ps = (t_fall_vdd[0] - t_rise_vdd[0]) * 1e12
  let mean_step_rise_ps = mean_r * 1e12
  let mean_step_fall_ps = mean_f * 1e12
  let mean_step_ps = (mean_r + mean_f) / 2 * 1e12
  let low_phase_ps = m_lo * 1e12
  let fine_window_ps = (m_lo - t_fall[7]) * 1e12
  echo "pi_rise_fine0_ps = $&pi_rise_fine0_ps"
  echo "pi_fall_fine0_ps = $&pi_fall_fine0_ps"
  echo "pi_rise_fine7_ps = $&pi_rise_fine7_ps"
  echo "pi_fall_fine7_ps = $&pi_fall_fine7_ps"
  echo "fall_minus_rise_ps = $&fall_minus_rise_ps"
  echo "fall_minus_rise_vdd_ps = $&fall_minus_rise_vdd_ps"
  let step_rise_1_ps = step_r[0] * 1e12
  let step_fall_1_ps = step_f[0] * 1e12
  let step_rise_2_ps = step_r[1] * 1e12
  let step_fall_2_ps = step_f[1] * 1e12
  let step_rise_3_ps = step_r[2] * 1e12
  let step_fall_3_ps = step_f[2] * 1e12
  let step_rise_4_ps = step_r[3] * 1e12
  let step_fall_4_ps = step_f[3] * 1e12
  let step_rise_5_ps = step_r[4] * 1e12
  let step_fall_5_ps = step_f[4] * 1e12
  let step_rise_6_ps = step_r[5] * 1e12
  let step_fall_6_ps = step_f[5] * 1e12
  let step_rise_7_ps = step_r[6] * 1e12
  let step_fall_7_ps = step_f[6] * 1e12
  echo "step_rise_1_ps = $&step_rise_1_ps"
  echo "step_fall_1_ps = $&step_fall_1_ps"
  echo "step_rise_2_ps = $&step_rise_2_ps"
  echo "step_fall_2_ps = $&step_fall_2_ps"
  echo "step_rise_3_ps = $&step_rise_3_ps"
  echo "step_fall_3_ps = $&step_fall_3_ps"
  echo "step_rise_4_ps = $&step_rise_4_ps"
  echo "step_fall_4_ps = $&step_fall_4_ps"
  echo "step_rise_5_ps = $&step_rise_5_ps"
  echo "step_fall_5_ps = $&step_fall_5_ps"
  echo "step_rise_6_ps = $&step_rise_6_ps"
  echo "step_fall_6_ps = $&step_fall_6_ps"
  echo "step_rise_7_ps = $&step_rise_7_ps"
  echo "step_fall_7_ps = $&step_fall_7_ps"
  echo "mean_step_rise_ps = $&mean_step_rise_ps"
  echo "mean_step_fall_ps = $&mean_step_fall_ps"
  echo "mean_step_ps = $&mean_step_ps"
  echo "dnl_min_lsb = $&dnl_min"
  echo "dnl_max_lsb = $&dnl_max"
  echo "dnl_lsb = $&dnl"
  echo "low_phase_ps = $&low_phase_ps"
  echo "fine_window_ps = $&fine_window_ps"
else
  echo "pi bench: a measure failed"
end

* ngspice reports wall time only, so the run's CPU time comes from its process
shell python3 $ROOT/benches/cpu_seconds.py
.endc

.end
