* ======================================================================
* div8.sp  divider ratio, duty and power at 600 and 400 MHz
* ======================================================================
.options method=trap

.param fin   = 600
.param per   = {1e-6/fin}
.param edge  = 50p
.param trel  = 4.1n

* ----------------------------------------------------------------------
* Supplies, clock and reset
* ----------------------------------------------------------------------
* The cell has its own supply so that its power excludes the bench drivers.
vdd          vdd   0 {vdd}
vcell        vcell 0 {vdd}
vclk         clksrc 0 pulse(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
rclk         clksrc clkin 50
vrst         rstsrc 0 pwl(0 0 {trel} 0 {trel+edge} {vdd})
rrst         rstsrc rstb 50

* rx-type CMOS output buffer as the rxclk_b driver
xpdrv        clk clkin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xndrv        clk clkin 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------
xdiv         clk rstb out vcell 0 div8
xload        logic out vdd 0 sg13g2_buf_1

.control
set num_threads=1
foreach f 600 400
  alterparam fin=$f
  reset
  let per = 1e-6/$f
  let tstep = per/50
  let tstop = 4.1e-9 + 1e-9 + 84*per
  tran $&tstep $&tstop
  let vh = v(vcell)[0]/2

* reset level, then period and duty over eight output cycles
  meas tran reset_level max v(out) from=1.5n to=4n
  let ok = 1
  let r1 = -1
  let r2 = -1
  let fall = -1
  meas tran r1 when v(out)=$&vh rise=2
  meas tran r2 when v(out)=$&vh rise=10
  meas tran fall when v(out)=$&vh fall=2
  if r1 lt 0
    let ok = 0
  end
  if r2 lt 0
    let ok = 0
  end
  if fall lt 0
    let ok = 0
  end
  let period_cycles = (r2 - r1)/8/per
  let duty_pct = 100*(fall - r1)/((r2 - r1)/8)

* first rise at the buffer output after reset release
  let first = -1
  meas tran first when v(logic)=$&vh rise=1

* dynamic output level held through the long phases
  let hi_from = r1 + 0.3e-9
  let hi_to = fall - 0.1e-9
  let lo_from = fall + 0.3e-9
  let lo_to = r1 + (r2 - r1)/8 - 0.1e-9
  meas tran out_high_min min v(out) from=$&hi_from to=$&hi_to
  meas tran out_low_max max v(out) from=$&lo_from to=$&lo_to

  meas tran icell avg i(vcell) from=$&r1 to=$&r2
  let power_uw = -icell*v(vcell)[0]*1e6
  if ok eq 0
    echo "div8: a measure failed at $f MHz"
    let period_cycles = 0
  end
  echo "reset_out_level_v_$f = $&reset_level"
  let first_ns = (first - 4.1e-9)*1e9
  echo "first_rise_after_release_ns_$f = $&first_ns"
  echo "period_cycles_$f = $&period_cycles"
  echo "duty_pct_$f = $&duty_pct"
  echo "out_high_min_v_$f = $&out_high_min"
  echo "out_low_max_v_$f = $&out_low_max"
  echo "power_uw_$f = $&power_uw"
end
.endc
.end
