* ======================================================================
* bias.sp  bias start-up, mirrored currents and supply sensitivity
* ======================================================================

* ----------------------------------------------------------------------
* Supply ramp and steps
* ----------------------------------------------------------------------

* Ramp from 0 V in 1 us, hold, then vdd + 20 mV and vdd - 20 mV plateaus.
* The hold lasts 30 us because vdll follows the filtered vdd reference.
vdd       vdd    0      pwl(0 0 1u {vdd} 30u {vdd} 30.05u {vdd+0.02} 32u {vdd+0.02} 32.05u {vdd-0.02} 34u {vdd-0.02})
vsup      vdd    vdd_b  0

* ----------------------------------------------------------------------
* Reference and mirror loads
* ----------------------------------------------------------------------

vsupl     vdll   vdll_b 0
xbias     vdd_b  0      vdll_b pbias  nbias  pbiasl bias
xvreg     vdd    0      vdll   nbias  vreg

* Each mirror copy sits at a fixed 0.6 V drain-source voltage, so only the
* reference moves it.
xmn_load  nd     nbias  0      0      sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmn       nd     0      0.6
xmp_load  pd     pbias  vdd    vdd    sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.70p as=1.70p pd=10.7u ps=10.7u
vmp       vdd    pd     0.6
xmp_loadl pdl    pbiasl vdll   vdll   sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.70p as=1.70p pd=10.7u ps=10.7u
vmpl      vdll   pdl    0.6

.control
set num_threads=1
tran 2n 34u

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
let ipl_nom = -1e30
let ipl_hi  = -1e30
let ipl_lo  = -1e30
let vpl_nom = -1e30
let vl_nom  = -1e30
let isupl   = -1e30
meas tran in_nom  avg i(vmn)    from=29.5u to=30u
meas tran ip_nom  avg i(vmp)    from=29.5u to=30u
meas tran ipl_nom avg i(vmpl)   from=29.5u to=30u
meas tran in_hi   avg i(vmn)    from=31.5u to=32u
meas tran ip_hi   avg i(vmp)    from=31.5u to=32u
meas tran ipl_hi  avg i(vmpl)   from=31.5u to=32u
meas tran in_lo   avg i(vmn)    from=33.5u to=34u
meas tran ip_lo   avg i(vmp)    from=33.5u to=34u
meas tran ipl_lo  avg i(vmpl)   from=33.5u to=34u
meas tran vn_nom  avg v(nbias)  from=29.5u to=30u
meas tran vp_nom  avg v(pbias)  from=29.5u to=30u
meas tran vpl_nom avg v(pbiasl) from=29.5u to=30u
meas tran vl_nom  avg v(vdll)   from=29.5u to=30u
meas tran isup    avg i(vsup)   from=29.5u to=30u
meas tran isupl   avg i(vsupl)  from=29.5u to=30u
meas tran vnom    avg v(vdd)    from=29.5u to=30u
let i_settle = 0.95 * in_nom
meas tran t_start when i(vmn)=i_settle fall=1

let ok = 1
if in_nom < -1e29 | ip_nom < -1e29 | in_hi < -1e29 | in_lo < -1e29
  let ok = 0
end
if ip_hi < -1e29 | ip_lo < -1e29 | vn_nom < -1e29 | vp_nom < -1e29
  let ok = 0
end
if isup < -1e29 | t_start < -1e29 | vnom < -1e29 | isupl < -1e29
  let ok = 0
end
if ipl_nom < -1e29 | ipl_hi < -1e29 | ipl_lo < -1e29 | vpl_nom < -1e29 | vl_nom < -1e29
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
  let iplmos_ua  = -ipl_nom * 1e6
  let pbiasl_v   = vpl_nom
  let vsg_pbiasl_v = vl_nom - vpl_nom
  let startup_ns = t_start * 1e9
  let power_uw   = (isup * vnom + isupl * vl_nom) * 1e6
  let dn_na      = -(in_hi - in_lo) * 1e9
  let dp_na      = -(ip_hi - ip_lo) * 1e9
  let dpl_na     = -(ipl_hi - ipl_lo) * 1e9
  let sens_n     = ((in_hi - in_lo) / in_nom) / (0.04 / vnom)
  let sens_p     = ((ip_hi - ip_lo) / ip_nom) / (0.04 / vnom)
  let sens_pl    = ((ipl_hi - ipl_lo) / ipl_nom) / (0.04 / vnom)
  echo "inmos_ua = $&inmos_ua"
  echo "ipmos_ua = $&ipmos_ua"
  echo "nbias_v = $&nbias_v"
  echo "pbias_v = $&pbias_v"
  echo "vsg_pbias_v = $&vsg_pbias_v"
  echo "iplmos_ua = $&iplmos_ua"
  echo "pbiasl_v = $&pbiasl_v"
  echo "vsg_pbiasl_v = $&vsg_pbiasl_v"
  echo "startup_ns = $&startup_ns"
  echo "power_uw = $&power_uw"
  echo "dinmos_pm20mv_na = $&dn_na"
  echo "dipmos_pm20mv_na = $&dp_na"
  echo "diplmos_pm20mv_na = $&dpl_na"
  echo "supply_sens_n = $&sens_n"
  echo "supply_sens_p = $&sens_p"
  echo "supply_sens_pl = $&sens_pl"
else
  echo "bias bench: a measure failed"
end
.endc

.end
