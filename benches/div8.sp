* ======================================================================
* div8.sp  divider ratio, duty, power and reset release
* ======================================================================

* The release sweep compares edge times to within a few ps. At the default reltol the
* same edge moved by up to 10 ps with the release time, so reltol is tightened.
.options method=trap reltol=1e-4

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
* the logic's clock port, its root clock buffer and routed wire
xload        logic out vdd 0 sg13g2_buf_8
cwire        out   0   27f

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

* ----------------------------------------------------------------------
* Reset release sweep
* ----------------------------------------------------------------------
* rstb is released at 16 points spread over one clk period at 600 MHz. A release is bad
* unless its first out rise comes within 10 ps of the steady clk-to-out delay after a clk
* rise that follows the release, that pulse reaches 0.9 of the supply and 0.9 of the later
* pulses' width, out stays below 0.1 of the supply before it, and the next two rises follow
* at 8 and 16 periods. Release times are read at the rstb pin, out at half the cell supply.
setplot const
let grid_tol = 10e-12
let early_tol = -grid_tol
let runs = 16

foreach f 600
  alterparam fin=$f
  let per = 1e-6/$f
  let tstep = per/50
  let rel_bad = 0
  let rel_early = 0
  let rel_failed = 0
  let rel_worst = 0
  let rel_width_min = 1e3
  let rel_high_min = 1e3
  let rel_quiet_max = 0
  let rel_latency_min = 1e3
  let rel_latency_max = 0
  let rel_delay = -1
  let idx = 0
  while idx < runs
    let start = 1e-9 + 3*per + idx*per/runs
    alterparam trel=$&start
    reset
    let tstop = start + 19*per
    tran $&tstep $&tstop

    let vh = v(vcell)[0]/2
    let t_rel = -1
    let c1 = -1
    let o1 = -1
    let o2 = -1
    let o3 = -1
    let f1 = -1
    let f2 = -1
    meas tran t_rel when v(rstb)=$&vh rise=1
    meas tran c1 when v(clk)=$&vh rise=1
    meas tran o1 when v(out)=$&vh rise=1
    meas tran o2 when v(out)=$&vh rise=2
    meas tran o3 when v(out)=$&vh rise=3
    meas tran f1 when v(out)=$&vh fall=1
    meas tran f2 when v(out)=$&vh fall=2
    let found = 1
    if t_rel lt 0 | c1 lt 0 | o1 lt 0 | o2 lt 0 | o3 lt 0 | f1 lt 0 | f2 lt 0
      let found = 0
    end

    if found eq 1
      let cb1 = c1 + floor((o1 - c1)/per)*per
      let cb3 = c1 + floor((o3 - c1)/per)*per
      let delay = o3 - cb3
      let error = (o1 - cb1) - delay
      let spacing_error = abs(o2 - o1 - 8*per) + abs(o3 - o2 - 8*per)
      let width_ratio = (f1 - o1)/(f2 - o2)
      let latency = floor((cb1 - c1)/per + 0.5) - floor((t_rel - c1)/per)
      let quiet = -1
      let high = -1
      meas tran quiet max v(out) from=0 to=$&cb1
      meas tran high max v(out) from=$&o1 to=$&f1
      if quiet lt 0 | high lt 0
        let found = 0
      end
    end

    if found eq 1
      let high = high/v(vcell)[0]
      let quiet = quiet/v(vcell)[0]
      let bad = 0
      if cb1 lt t_rel | error lt early_tol
        let rel_early = rel_early + 1
        let bad = 1
      end
      if abs(error) gt grid_tol | spacing_error gt 2*grid_tol
        let bad = 1
      end
      if width_ratio lt 0.9 | high lt 0.9 | quiet gt 0.1
        let bad = 1
      end
      let rel_bad = rel_bad + bad
      let rel_delay = delay
      if abs(error) gt abs(rel_worst)
        let rel_worst = error
      end
      if width_ratio lt rel_width_min
        let rel_width_min = width_ratio
      end
      if high lt rel_high_min
        let rel_high_min = high
      end
      if quiet gt rel_quiet_max
        let rel_quiet_max = quiet
      end
      if latency lt rel_latency_min
        let rel_latency_min = latency
      end
      if latency gt rel_latency_max
        let rel_latency_max = latency
      end
      let phase = (t_rel - c1)/per - floor((t_rel - c1)/per)
      let error_ps = error*1e12
      echo "div8 $f MHz release phase $&phase: first rise $&error_ps ps off the grid, latency $&latency clk, width ratio $&width_ratio, high $&high, before $&quiet"
    else
      let rel_failed = rel_failed + 1
      let rel_bad = rel_bad + 1
      echo "div8 $f MHz release $&idx: a measure failed"
    end
    let idx = idx + 1
  end

  let rel_worst_ps = rel_worst*1e12
  let rel_delay_ps = rel_delay*1e12
  echo "clk_to_out_ps_$f = $&rel_delay_ps"
  echo "release_grid_error_worst_ps_$f = $&rel_worst_ps"
  echo "release_first_width_ratio_min_$f = $&rel_width_min"
  echo "release_first_high_min_$f = $&rel_high_min"
  echo "release_out_before_max_$f = $&rel_quiet_max"
  echo "release_latency_min_clk_$f = $&rel_latency_min"
  echo "release_latency_max_clk_$f = $&rel_latency_max"
  echo "release_early_count_$f = $&rel_early"
  echo "release_failed_count_$f = $&rel_failed"
  echo "release_bad_count_$f = $&rel_bad"
end
.endc
.end
