* ======================================================================
* pd.sp  phase detector aperture offset, resolving time, power
* ======================================================================
.options method=trap

.param per   = {1/600meg}
.param edge  = 50p
.param t0    = 1n
.param skew  = 0
.param pre   = -100p

* ----------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------
* The cell has its own supply so that its power excludes the bench drivers.
vdd          vdd   0 {vdd}
vcell        vcell 0 {vdd}

* Sources are inverted by the rx-type buffers below. The first clk edge sits at skew pre to set q
* to a known level, the next three at skew. Every low phase of clk lasts half a period, as in the
* loop, because the sense amplifier's tail node remembers how long it was off.
vd           dsrc 0 pulse({vdd} 0 {t0} {edge} {edge} {per/2-edge} {per})
vclk         csrc 0 pwl(0 {vdd}
+ {t0+pre}           {vdd} {t0+pre+edge}           0 {t0+per/2+skew}        0 {t0+per/2+skew+edge}        {vdd}
+ {t0+per+skew}      {vdd} {t0+per+skew+edge}      0 {t0+1.5*per+skew}      0 {t0+1.5*per+skew+edge}      {vdd}
+ {t0+2*per+skew}    {vdd} {t0+2*per+skew+edge}    0 {t0+2.5*per+skew}      0 {t0+2.5*per+skew+edge}      {vdd}
+ {t0+3*per+skew}    {vdd} {t0+3*per+skew+edge}    0 {t0+3.5*per+skew}      0 {t0+3.5*per+skew+edge}      {vdd})
rd           dsrc dbuf 50
rclk         csrc cbuf 50

* rx-type CMOS output buffers
xpd          d   dbuf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnd          d   dbuf 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpc          clk cbuf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnc          clk cbuf 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------
xpd_dut      d clk q vcell 0 pd
xsync        qbuf q vdd 0 sg13g2_buf_1

.control
set num_threads=1
let per = 1/600e6

* results are declared before the first run so that they outlive each run's plot
let lo = 0
let hi = 0
let n = 0
let mid = 0
let vh = 0
let td = 0
let tc = 0
let tcl = 0
let tq = 0
let s = 0
let p = 0
let dt = 0
let pass = 0
let pin_skew = vector(2)
let threshold = vector(2)
let resolve_1ps = 0
let clk_to_q = 0
let offset_ps = 0
let hysteresis_ps = 0
let power_uw = 0
let tread = 1e-9 + 3*per - 0.05e-9

* ----------------------------------------------------------------------
* Offset by bisection on the source skew
* ----------------------------------------------------------------------
* q is read just before the fourth clk edge, after three edges at the same skew. The search runs
* once from q low and once from q high, and the pin skew at each threshold is measured at the block.
foreach pre -100p 100p
  let lo = -150e-12
  let hi = 150e-12
  let n = 0
  while n lt 15
    let mid = (lo + hi)/2
    set value = "$&mid"
    alterparam skew=$value
    alterparam pre=$pre
    reset
    tran 5p 7n
    meas tran qlate find v(q) at=$&tread
    if qlate gt v(vcell)[0]/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let mid = (lo + hi)/2
  set value = "$&mid"
  alterparam skew=$value
  reset
  tran 5p 7n
  let vh = v(vcell)[0]/2
  let td = -1
  let tc = -1
  meas tran td when v(d)=$&vh rise=2
  meas tran tc when v(clk)=$&vh rise=2
  if td lt 0
    echo "pd: d edge not found"
    let tc = td + 999e-12
  end
  if tc lt 0
    echo "pd: clk edge not found"
    let tc = td + 999e-12
  end
  let pin_skew[pass] = (tc - td)*1e12
  let threshold[pass] = mid
  let pass = pass + 1
end
let offset_ps = (pin_skew[0] + pin_skew[1])/2
let hysteresis_ps = abs(pin_skew[0] - pin_skew[1])

* ----------------------------------------------------------------------
* Resolving time
* ----------------------------------------------------------------------
* clk to q, taken 1 ps and 50 ps beyond the threshold met from the other side
foreach side 1 -1
  foreach away 1p 50p
    if $side gt 0
      let s = threshold[0] + $away
    else
      let s = threshold[1] - $away
    end
    let p = -$side*100e-12
    set value = "$&s"
    alterparam skew=$value
    set value = "$&p"
    alterparam pre=$value
    reset
    tran 5p 7n
    let tcl = -1
    let tq = -1
    meas tran tcl when v(clk)=$&vh rise=2
    meas tran tq when v(q)=$&vh cross=1 from=$&tcl
    let dt = (tq - tcl)*1e12
    if tq lt 0
      let dt = 9999
    end
    if $away gt 2e-12
      if dt gt clk_to_q
        let clk_to_q = dt
      end
    else
      if dt gt resolve_1ps
        let resolve_1ps = dt
      end
    end
  end
end

* ----------------------------------------------------------------------
* Power
* ----------------------------------------------------------------------
* Taken in the last run over three cycles, q toggling once.
meas tran icell avg i(vcell) from=1n to=$&tread
let power_uw = -icell*v(vcell)[0]*1e6

echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "resolve_ps_at_1ps = $&resolve_1ps"
echo "clk_to_q_ps = $&clk_to_q"
echo "power_uw = $&power_uw"
.endc
.end
