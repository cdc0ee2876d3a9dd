* ======================================================================
* line.sp  pi and line delay, steps, power and duty at one code
* ======================================================================

.param coarse = 5
.param fine   = 3
.param dv     = 0
.param period = 1.6667n
.param vs     = {vdd + dv}
.csparam code_coarse = {coarse}
.csparam code_fine   = {fine}
.csparam t_period    = {period}

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

vdd       vdd       0         {vs}
vsup_pi   vdd       vdd_pi    0
vsup_line vdd       vdd_line  0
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
* Static code
* ----------------------------------------------------------------------

vfine0    fine0     0         {fine > 0.5 ? vs : 0}
vfine1    fine1     0         {fine > 1.5 ? vs : 0}
vfine2    fine2     0         {fine > 2.5 ? vs : 0}
vfine3    fine3     0         {fine > 3.5 ? vs : 0}
vfine4    fine4     0         {fine > 4.5 ? vs : 0}
vfine5    fine5     0         {fine > 5.5 ? vs : 0}
vfine6    fine6     0         {fine > 6.5 ? vs : 0}

vsel0     sel0      0         {abs(coarse-0)  < 0.5 ? vs : 0}
vsel1     sel1      0         {abs(coarse-1)  < 0.5 ? vs : 0}
vsel2     sel2      0         {abs(coarse-2)  < 0.5 ? vs : 0}
vsel3     sel3      0         {abs(coarse-3)  < 0.5 ? vs : 0}
vsel4     sel4      0         {abs(coarse-4)  < 0.5 ? vs : 0}
vsel5     sel5      0         {abs(coarse-5)  < 0.5 ? vs : 0}
vsel6     sel6      0         {abs(coarse-6)  < 0.5 ? vs : 0}
vsel7     sel7      0         {abs(coarse-7)  < 0.5 ? vs : 0}
vsel8     sel8      0         {abs(coarse-8)  < 0.5 ? vs : 0}
vsel9     sel9      0         {abs(coarse-9)  < 0.5 ? vs : 0}
vsel10    sel10     0         {abs(coarse-10) < 0.5 ? vs : 0}
vsel11    sel11     0         {abs(coarse-11) < 0.5 ? vs : 0}
vsel12    sel12     0         {abs(coarse-12) < 0.5 ? vs : 0}
vsel13    sel13     0         {abs(coarse-13) < 0.5 ? vs : 0}
vsel14    sel14     0         {abs(coarse-14) < 0.5 ? vs : 0}
vsel15    sel15     0         {abs(coarse-15) < 0.5 ? vs : 0}
vsel16    sel16     0         {abs(coarse-16) < 0.5 ? vs : 0}
vsel17    sel17     0         {abs(coarse-17) < 0.5 ? vs : 0}
vsel18    sel18     0         {abs(coarse-18) < 0.5 ? vs : 0}
vsel19    sel19     0         {abs(coarse-19) < 0.5 ? vs : 0}
vsel20    sel20     0         {abs(coarse-20) < 0.5 ? vs : 0}
vsel21    sel21     0         {abs(coarse-21) < 0.5 ? vs : 0}
vsel22    sel22     0         {abs(coarse-22) < 0.5 ? vs : 0}
vsel23    sel23     0         {abs(coarse-23) < 0.5 ? vs : 0}
vsel24    sel24     0         {abs(coarse-24) < 0.5 ? vs : 0}
vsel25    sel25     0         {abs(coarse-25) < 0.5 ? vs : 0}
vsel26    sel26     0         {abs(coarse-26) < 0.5 ? vs : 0}
vsel27    sel27     0         {abs(coarse-27) < 0.5 ? vs : 0}
vsel28    sel28     0         {abs(coarse-28) < 0.5 ? vs : 0}
vsel29    sel29     0         {abs(coarse-29) < 0.5 ? vs : 0}
vsel30    sel30     0         {abs(coarse-30) < 0.5 ? vs : 0}
vsel31    sel31     0         {abs(coarse-31) < 0.5 ? vs : 0}

* ----------------------------------------------------------------------
* Interpolator and line
* ----------------------------------------------------------------------

xpi       in        fine0 fine1 fine2 fine3 fine4 fine5 fine6
+         linein    pbias     nbias     vdd_pi    0         pi

* retime clock pins and wire on linein
cretime   linein    0         20f

xline     linein
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         out       pbias     nbias     vdd_line  0         line

* DQ driver and replica driver inputs
cload     out       0         10f

.control
set num_threads=1

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

* Each run measures the third input rising edge against the third output
* rising edge, counted from a quiet start, so a delay of several periods
* still pairs the right edges. The run length follows the expected delay.
let zero7    = vector(7) * 0
let code_c   = zero7
let code_f   = zero7
let code_dv  = zero7
let t_delay  = zero7
let t_fall   = zero7
let t_high   = zero7
let t_in_hi  = zero7
let t_per    = zero7
let p_line   = zero7
let p_pi     = zero7
let run_ok   = zero7

* given code, one coarse step, one fine step, vdd +- 20 mV, code 0, code 255
let c0 = code_coarse
let f0 = code_fine
let c1 = c0 + 1
if c0 > 30.5
  let c1 = c0 - 1
end
let f1 = f0 + 1
if f0 > 6.5
  let f1 = f0 - 1
end
let code_c = zero7 + c0
let code_f = zero7 + f0
let code_c[1] = c1
let code_f[2] = f1
let code_dv[3] = 0.02
let code_dv[4] = -0.02
let code_c[5] = 0
let code_f[5] = 0
let code_c[6] = 31
let code_f[6] = 7

let k = 0
while k < 7
  let cc = code_c[k]
  let ff = code_f[k]
  let dd = code_dv[k]
  alterparam coarse=$&cc
  alterparam fine=$&ff
  alterparam dv=$&dd
  reset
  let t_stop = 5.6e-9 + 0.8e-9 + cc * 0.23e-9
  tran 5p $&t_stop
  let vh = v(vdd)[0] / 2
  let m_d  = -1
  let m_f  = -1
  let m_h  = -1
  let m_ih = -1
  let m_p  = -1
  let m_il = -1
  let m_ip = -1
  let m_o3 = -1
  meas tran m_d  trig v(in)  val=vh rise=3 targ v(out) val=vh rise=3
  meas tran m_f  trig v(in)  val=vh fall=3 targ v(out) val=vh fall=3
  meas tran m_h  trig v(out) val=vh rise=3 targ v(out) val=vh fall=3
  meas tran m_ih trig v(in)  val=vh rise=3 targ v(in)  val=vh fall=3
  meas tran m_p  trig v(out) val=vh rise=3 targ v(out) val=vh rise=4
  meas tran m_o3 when v(out)=vh rise=3
  let run_ok[k] = 1
  if m_d < 0 | m_f < 0 | m_h < 0 | m_ih < 0 | m_p < 0 | m_o3 < 0
    let run_ok[k] = 0
  else
    let t_from = m_o3 - t_period
    meas tran m_il avg i(vsup_line) from=$&t_from to=$&m_o3
    meas tran m_ip avg i(vsup_pi)   from=$&t_from to=$&m_o3
  end
  if m_il < 0 | m_ip < 0
    let run_ok[k] = 0
  end
  let t_delay[k] = m_d
  let t_fall[k]  = m_f
  let t_high[k]  = m_h
  let t_in_hi[k] = m_ih
  let t_per[k]   = m_p
  let p_line[k]  = m_il * v(vdd)[0]
  let p_pi[k]    = m_ip * v(vdd)[0]
  let k = k + 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* Power is the mean over the period that ends at the third output edge, when
* every active stage has switched twice.
let ok = run_ok[0] * run_ok[1] * run_ok[2] * run_ok[3] * run_ok[4] * run_ok[5] * run_ok[6]
if ok > 0.5
  let delay_ps       = t_delay[0] * 1e12
  let delay_fall_ps  = t_fall[0] * 1e12
  let coarse_step_ps = abs(t_delay[1] - t_delay[0]) * 1e12
  let fine_step_ps   = abs(t_delay[2] - t_delay[0]) * 1e12
  let delay_hi_ps    = t_delay[3] * 1e12
  let delay_lo_ps    = t_delay[4] * 1e12
  let vnom           = v(vdd)[0]
  let supply_sens    = ((t_delay[3] - t_delay[4]) / t_delay[0]) / (0.04 / vnom)
  let delay_code0_ps   = t_delay[5] * 1e12
  let delay_code255_ps = t_delay[6] * 1e12
  let duty_out_pct   = t_high[0] / t_per[0] * 100
  let duty_in_pct    = t_in_hi[0] / t_per[0] * 100
  let duty_shift_ps  = (t_high[0] - t_in_hi[0]) * 1e12
  let line_uw        = p_line[0] * 1e6
  let pi_uw          = p_pi[0] * 1e6
  echo "coarse = $&c0"
  echo "fine = $&f0"
  echo "delay_ps = $&delay_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "coarse_step_ps = $&coarse_step_ps"
  echo "fine_step_ps = $&fine_step_ps"
  echo "delay_vdd_plus20mv_ps = $&delay_hi_ps"
  echo "delay_vdd_minus20mv_ps = $&delay_lo_ps"
  echo "supply_sens = $&supply_sens"
  echo "delay_code0_ps = $&delay_code0_ps"
  echo "delay_code255_ps = $&delay_code255_ps"
  echo "duty_in_pct = $&duty_in_pct"
  echo "duty_out_pct = $&duty_out_pct"
  echo "duty_shift_ps = $&duty_shift_ps"
  echo "line_uw = $&line_uw"
  echo "pi_uw = $&pi_uw"
else
  echo "line bench: a measure failed"
  print run_ok
end
.endc

.end
