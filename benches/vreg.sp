* ======================================================================
* vreg.sp  regulated supply under the line's own load
* ======================================================================

.param period  = 1.6667n
.param coarse  = 5
.param fine    = 3
.param ripple  = 0.02
.param startup = 0
.param t_fast  = 300n
.param t_mid   = 350n
.param t_stop  = 900n
.param t_ramp  = 1u
.param vck     = {startup > 0.5 ? 0 : vdd}
.param ck_per  = {startup > 0.5 ? 1 : period}
.csparam t_fast_end = {t_fast}
.csparam t_mid_end  = {t_mid}
.csparam t_end      = {t_stop}

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------

* Ripple run: 10 MHz until t_fast, 100 MHz until t_mid, then 1 MHz. Each
* segment starts on a rising zero crossing, so vdd never steps and the
* operating point sees vdd exactly.
* Start-up run: a ramp from 0 V with CK held low.
bvdd      vdd       0         v = {startup > 0.5}
+         ? {vdd} * min(time / {t_ramp}, 1)
+         : {vdd} + {ripple} * (time < {t_fast} ? sin(6.283185307e7 * time)
+           : time < {t_mid} ? sin(6.283185307e8 * (time - {t_fast}))
+           : sin(6.283185307e6 * (time - {t_mid})))

vsup_vreg vdd       vdd_vreg  0
xbias     vdd       0         vdll      pbias     nbias     pbiasl    bias
xvreg     vdd_vreg  0         vdll_out  nbias     vreg
vout_vreg vdll_out  vdll      0

* The reference has a zero-current solution, and the cold corner's operating
* point does not converge from zero without a hint.
.nodeset v(nbias)=0.45 v(pbias)={vdd-0.58}

* ----------------------------------------------------------------------
* Clock: 50 ohm source and a receiver-sized buffer
* ----------------------------------------------------------------------

* A held CK gets a period longer than the run, because a pulse source places
* a breakpoint at every edge even at zero amplitude.
vck       ck_src    0         pulse(0 {vck} 0.3n 50p 50p {ck_per/2-50p} {ck_per})
rck       ck_src    ck        50
xmp_ck1   ck_b      ck        vdd       vdd       sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck1   ck_b      ck        0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck2   in        ck_b      vdd       vdd       sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmn_ck2   in        ck_b      0         0         sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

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
* Interpolator and line on vdll
* ----------------------------------------------------------------------

xpi       in        fine0 fine1 fine2 fine3 fine4 fine5 fine6
+         linein    pbiasl    nbias     vdll      0         pi

* retime clock pins and wire on linein
cretime   linein    0         20f

xline     linein
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         out       pbiasl    nbias     vdll      0         line

* DQ driver and replica driver inputs
cload     out       0         10f

.control
set num_threads=1

* ----------------------------------------------------------------------
* Start-up run
* ----------------------------------------------------------------------

* From 0 V with no operating point, CK held low. The reference filter sets
* the time, so the run is long. A maximum step above 10 ns stalls the
* bias core at ss.
alterparam startup=1
reset
tran 10n 40u uic
let s_end  = -1e30
let s_vdd  = -1e30
let s_in   = -1e30
let s_out  = -1e30
let s_time = -1e30
meas tran s_end  avg v(vdll)      from=38u to=40u
meas tran s_vdd  avg v(vdd)       from=38u to=40u
meas tran s_in   avg i(vsup_vreg) from=38u to=40u
meas tran s_out  avg i(vout_vreg) from=38u to=40u
let s_level = s_end - 0.01
meas tran s_time when v(vdll)=s_level rise=1
let s_ok = 1
if s_end < -1e29 | s_vdd < -1e29 | s_in < -1e29 | s_out < -1e29 | s_time < -1e29
  let s_ok = 0
end
let s_startup = s_time * 1e6
let s_drop = (s_vdd - s_end) * 1e3
let s_power = (s_in - s_out) * s_vdd * 1e6
set startup_ok = $&s_ok
set startup_us = $&s_startup
set drop_idle_mv = $&s_drop
set quiescent_uw = $&s_power

* ----------------------------------------------------------------------
* Ripple run
* ----------------------------------------------------------------------

* CK starts from rest at 0.3 ns, so vdll first recovers from the load step.
* The windows are the third 10 MHz period, the last four 100 MHz periods
* and one 1 MHz half period starting 50 ns into that segment. Ripple is
* timing-free, so a 100 ps maximum step is enough.
alterparam startup=0
reset
tran 20p $&t_end 0 100p

* Amplitude at one frequency over a window: least squares on a constant, a
* cosine, a sine and, over whole periods, a linear drift that takes up what
* is left of the recovery. Over the 1 MHz half period a drift would look
* like the sine, so that window has none.
let w_lo    = vector(3)
let w_hi    = vector(3)
let w_freq  = vector(3)
let w_drift = vector(3) + 1
let w_drift[0] = 0
let w_lo[0] = t_mid_end + 50e-9
let w_hi[0] = t_end
let w_freq[0] = 1e6
let w_lo[1] = t_fast_end - 100e-9
let w_hi[1] = t_fast_end
let w_freq[1] = 1e7
let w_lo[2] = t_fast_end + 10e-9
let w_hi[2] = t_mid_end
let w_freq[2] = 1e8
let amp_vdd  = vector(3) * 0 - 1
let amp_vdll = vector(3) * 0 - 1
let ok = 1

let k = 0
while k < 3
  let lo = w_lo[k]
  let hi = w_hi[k]
  let centre = (lo + hi) / 2
  let omega = 2 * pi * w_freq[k]
  let f1 = cos(omega * (time - centre))
  let f2 = sin(omega * (time - centre))
  let f3 = (time - centre) / (hi - lo)
  let f11 = f1 * f1
  let f22 = f2 * f2
  let f33 = f3 * f3
  let f12 = f1 * f2
  let f13 = f1 * f3
  let f23 = f2 * f3
  let m1 = -1e30
  let m2 = -1e30
  let m3 = -1e30
  let m11 = -1e30
  let m22 = -1e30
  let m33 = -1e30
  let m12 = -1e30
  let m13 = -1e30
  let m23 = -1e30
  meas tran m1  avg f1  from=$&lo to=$&hi
  meas tran m2  avg f2  from=$&lo to=$&hi
  meas tran m3  avg f3  from=$&lo to=$&hi
  meas tran m11 avg f11 from=$&lo to=$&hi
  meas tran m22 avg f22 from=$&lo to=$&hi
  meas tran m33 avg f33 from=$&lo to=$&hi
  meas tran m12 avg f12 from=$&lo to=$&hi
  meas tran m13 avg f13 from=$&lo to=$&hi
  meas tran m23 avg f23 from=$&lo to=$&hi
  if m1 < -1e29 | m2 < -1e29 | m3 < -1e29 | m11 < -1e29 | m22 < -1e29
    let ok = 0
  end
  if m33 < -1e29 | m12 < -1e29 | m13 < -1e29 | m23 < -1e29
    let ok = 0
  end
  let g11 = m11 - m1 * m1
  let g22 = m22 - m2 * m2
  let g33 = m33 - m3 * m3
  let g12 = m12 - m1 * m2
  let g13 = m13 - m1 * m3
  let g23 = m23 - m2 * m3
  let det = g11 * (g22 * g33 - g23 * g23) - g12 * (g12 * g33 - g23 * g13) + g13 * (g12 * g23 - g22 * g13)
  let j = 0
  while j < 2
    if j = 0
      let sig = v(vdd)
    else
      let sig = v(vdll)
    end
    let y1 = sig * f1
    let y2 = sig * f2
    let y3 = sig * f3
    let mv = -1e30
    let mv1 = -1e30
    let mv2 = -1e30
    let mv3 = -1e30
    meas tran mv  avg sig from=$&lo to=$&hi
    meas tran mv1 avg y1  from=$&lo to=$&hi
    meas tran mv2 avg y2  from=$&lo to=$&hi
    meas tran mv3 avg y3  from=$&lo to=$&hi
    if mv < -1e29 | mv1 < -1e29 | mv2 < -1e29 | mv3 < -1e29
      let ok = 0
    end
    let b1 = mv1 - m1 * mv
    let b2 = mv2 - m2 * mv
    let b3 = mv3 - m3 * mv
    if w_drift[k] > 0.5
      let x1 = (b1 * (g22 * g33 - g23 * g23) - g12 * (b2 * g33 - g23 * b3) + g13 * (b2 * g23 - g22 * b3)) / det
      let x2 = (g11 * (b2 * g33 - g23 * b3) - b1 * (g12 * g33 - g23 * g13) + g13 * (g12 * b3 - b2 * g13)) / det
    else
      let x1 = (b1 * g22 - g12 * b2) / (g11 * g22 - g12 * g12)
      let x2 = (g11 * b2 - g12 * b1) / (g11 * g22 - g12 * g12)
    end
    let amp = sqrt(x1 * x1 + x2 * x2)
    if j = 0
      let amp_vdd[k] = amp
    else
      let amp_vdll[k] = amp
    end
    let j = j + 1
  end
  let k = k + 1
end

* Drop, headroom at the trough and load current over the 10 MHz window
let lo = w_lo[1]
let hi = w_hi[1]
let across = v(vdd) - v(vdll)
let m_drop = -1e30
let m_head = -1e30
let m_load = -1e30
let m_mean = -1e30
let m_vmin = -1e30
meas tran m_drop avg across       from=$&lo to=$&hi
meas tran m_head min across       from=$&lo to=$&hi
meas tran m_load avg i(vout_vreg) from=$&lo to=$&hi
meas tran m_mean avg v(vdll)      from=$&lo to=$&hi
meas tran m_vmin min v(vdll)      from=0    to=$&lo
if m_drop < -1e29 | m_head < -1e29 | m_load < -1e29 | m_mean < -1e29 | m_vmin < -1e29
  let ok = 0
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

if ok = 1 & $startup_ok = 1
  let vdd_ripple_mv     = amp_vdd[1] * 1e3
  let ripple_1mhz_mv    = amp_vdll[0] * 1e3
  let ripple_10mhz_mv   = amp_vdll[1] * 1e3
  let ripple_100mhz_mv  = amp_vdll[2] * 1e3
  let ratio_1mhz        = amp_vdll[0] / amp_vdd[0]
  let ratio_10mhz       = amp_vdll[1] / amp_vdd[1]
  let ratio_100mhz      = amp_vdll[2] / amp_vdd[2]
  let drop_mv           = m_drop * 1e3
  let headroom_mv       = m_head * 1e3
  let load_ua           = m_load * 1e6
  let dip_mv            = (m_mean - m_vmin) * 1e3
  echo "vdd_ripple_mv = $&vdd_ripple_mv"
  echo "ripple_1mhz_mv = $&ripple_1mhz_mv"
  echo "ripple_ratio_1mhz = $&ratio_1mhz"
  echo "ripple_10mhz_mv = $&ripple_10mhz_mv"
  echo "ripple_ratio_10mhz = $&ratio_10mhz"
  echo "ripple_100mhz_mv = $&ripple_100mhz_mv"
  echo "ripple_ratio_100mhz = $&ratio_100mhz"
  echo "drop_mv = $&drop_mv"
  echo "headroom_trough_mv = $&headroom_mv"
  echo "load_ua = $&load_ua"
  echo "ck_start_dip_mv = $&dip_mv"
  echo "startup_us = $startup_us"
  echo "drop_idle_mv = $drop_idle_mv"
  echo "quiescent_uw = $quiescent_uw"
else
  echo "vreg bench: a measure failed"
end
.endc

.end
