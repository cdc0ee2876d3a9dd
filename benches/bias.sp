* ======================================================================
* bias.sp  bias start-up, mirrored current and supply sensitivity
* ======================================================================

* ----------------------------------------------------------------------
* Supply ramp and steps
* ----------------------------------------------------------------------

* Ramp from 0 V in 1 us, hold, then vdd + 20 mV and vdd - 20 mV plateaus.
vdd       vdd    0      pwl(0 0 1u {vdd} 4u {vdd} 4.05u {vdd+0.02} 6u {vdd+0.02} 6.05u {vdd-0.02} 8u {vdd-0.02})
vsup      vdd    vdd_b  0

* ----------------------------------------------------------------------
* Reference and mirror loads
* ----------------------------------------------------------------------

xbias     vdd_b  0      pbias  nbias  bias

* Each mirror copy sits at a fixed 0.6 V drain-source voltage, so only the
* reference moves it.
xmn_load  nd     nbias  0      0      sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmn       nd     0      0.6
xmp_load  pd     pbias  vdd    vdd    sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.70p as=1.70p pd=10.7u ps=10.7u
vmp       vdd    pd     0.6

.control
set num_threads=1
tran 2n 8u

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

let in_nom  = -1e30
let ip_nom  = -1e30
let in_hi   = -1e30
let in_lo   = -1e30
let ip_hi   = -1e30
let ip_lo   = -1e30
let vn_nom  = -1e30
let vp_nom  = -1e30
let isup    = -1e30
let t_start = -1e30
let vnom    = -1e30
meas tran in_nom  avg i(vmn)    from=3.5u  to=4u
meas tran ip_nom  avg i(vmp)    from=3.5u  to=4u
meas tran in_hi   avg i(vmn)    from=5.5u  to=6u
meas tran ip_hi   avg i(vmp)    from=5.5u  to=6u
meas tran in_lo   avg i(vmn)    from=7.5u  to=8u
meas tran ip_lo   avg i(vmp)    from=7.5u  to=8u
meas tran vn_nom  avg v(nbias)  from=3.5u  to=4u
meas tran vp_nom  avg v(pbias)  from=3.5u  to=4u
meas tran isup    avg i(vsup)   from=3.5u  to=4u
meas tran vnom    avg v(vdd)    from=3.5u  to=4u
let i_settle = 0.95 * in_nom
meas tran t_start when i(vmn)=i_settle fall=1

let ok = 1
if in_nom < -1e29 | ip_nom < -1e29 | in_hi < -1e29 | in_lo < -1e29
  let ok = 0
end
if ip_hi < -1e29 | ip_lo < -1e29 | vn_nom < -1e29 | vp_nom < -1e29
  let ok = 0
end
if isup < -1e29 | t_start < -1e29 | vnom < -1e29
  let ok = 0
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

if ok = 1
  let inmos_ua   = -in_nom * 1e6
  let ipmos_ua   = -ip_nom * 1e6
  let nbias_v    = vn_nom
  let pbias_v    = vp_nom
  let vsg_pbias_v = vnom - vp_nom
  let startup_ns = t_start * 1e9
  let power_uw   = isup * vnom * 1e6
  let dn_na      = -(in_hi - in_lo) * 1e9
  let dp_na      = -(ip_hi - ip_lo) * 1e9
  let sens_n     = ((in_hi - in_lo) / in_nom) / (0.04 / vnom)
  let sens_p     = ((ip_hi - ip_lo) / ip_nom) / (0.04 / vnom)
  echo "inmos_ua = $&inmos_ua"
  echo "ipmos_ua = $&ipmos_ua"
  echo "nbias_v = $&nbias_v"
  echo "pbias_v = $&pbias_v"
  echo "vsg_pbias_v = $&vsg_pbias_v"
  echo "startup_ns = $&startup_ns"
  echo "power_uw = $&power_uw"
  echo "dinmos_pm20mv_na = $&dn_na"
  echo "dipmos_pm20mv_na = $&dp_na"
  echo "supply_sens_n = $&sens_n"
  echo "supply_sens_p = $&sens_p"
else
  echo "bias bench: a measure failed"
end
.endc

.end
