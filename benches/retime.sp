* ======================================================================
* retime.sp  retime settle time, decode check, flop margins, power
* ======================================================================
.options method=trap

.param per   = {1/600meg}
.param edge  = 50p
.param t0    = {1n + edge/2}
.param tcode = 0.6n

* ----------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------
* The cell has its own supply so that its power excludes the bench drivers.
vdd          vdd   0 {vdd}
vcell        vcell 0 {vdd}
vclk         clksrc 0 pulse({vdd} 0 1n {edge} {edge} {per/2-edge} {per})
rclk         clksrc clk 50

* ----------------------------------------------------------------------
* Code from the logic through kit buffers
* ----------------------------------------------------------------------
* Each bit changes tcode after a falling clk edge and is sampled on the next one. The codes run
* 0, 7, 8, 7, 8, 15, 16, 255, 0, 170, 85, 127, 128, 37, then 37 stays for the quiet power.
vlogic0  logic0 0 pwl(0 0 {t0+0*per+tcode} 0 {t0+0*per+tcode+edge} {vdd}
+ {t0+1*per+tcode} {vdd} {t0+1*per+tcode+edge} 0 {t0+2*per+tcode} 0 {t0+2*per+tcode+edge} {vdd}
+ {t0+3*per+tcode} {vdd} {t0+3*per+tcode+edge} 0 {t0+4*per+tcode} 0 {t0+4*per+tcode+edge} {vdd}
+ {t0+5*per+tcode} {vdd} {t0+5*per+tcode+edge} 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+9*per+tcode} 0 {t0+9*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0 {t0+12*per+tcode} 0 {t0+12*per+tcode+edge} {vdd})
vlogic1  logic1 0 pwl(0 0 {t0+0*per+tcode} 0 {t0+0*per+tcode+edge} {vdd}
+ {t0+1*per+tcode} {vdd} {t0+1*per+tcode+edge} 0 {t0+2*per+tcode} 0 {t0+2*per+tcode+edge} {vdd}
+ {t0+3*per+tcode} {vdd} {t0+3*per+tcode+edge} 0 {t0+4*per+tcode} 0 {t0+4*per+tcode+edge} {vdd}
+ {t0+5*per+tcode} {vdd} {t0+5*per+tcode+edge} 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+8*per+tcode} 0 {t0+8*per+tcode+edge} {vdd}
+ {t0+9*per+tcode} {vdd} {t0+9*per+tcode+edge} 0 {t0+10*per+tcode} 0 {t0+10*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0)
vlogic2  logic2 0 pwl(0 0 {t0+0*per+tcode} 0 {t0+0*per+tcode+edge} {vdd}
+ {t0+1*per+tcode} {vdd} {t0+1*per+tcode+edge} 0 {t0+2*per+tcode} 0 {t0+2*per+tcode+edge} {vdd}
+ {t0+3*per+tcode} {vdd} {t0+3*per+tcode+edge} 0 {t0+4*per+tcode} 0 {t0+4*per+tcode+edge} {vdd}
+ {t0+5*per+tcode} {vdd} {t0+5*per+tcode+edge} 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+9*per+tcode} 0 {t0+9*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0 {t0+12*per+tcode} 0 {t0+12*per+tcode+edge} {vdd})
vlogic3  logic3 0 pwl(0 0 {t0+1*per+tcode} 0 {t0+1*per+tcode+edge} {vdd}
+ {t0+2*per+tcode} {vdd} {t0+2*per+tcode+edge} 0 {t0+3*per+tcode} 0 {t0+3*per+tcode+edge} {vdd}
+ {t0+5*per+tcode} {vdd} {t0+5*per+tcode+edge} 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+8*per+tcode} 0 {t0+8*per+tcode+edge} {vdd}
+ {t0+9*per+tcode} {vdd} {t0+9*per+tcode+edge} 0 {t0+10*per+tcode} 0 {t0+10*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0)
vlogic4  logic4 0 pwl(0 0 {t0+5*per+tcode} 0 {t0+5*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+9*per+tcode} 0 {t0+9*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0)
vlogic5  logic5 0 pwl(0 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+8*per+tcode} 0 {t0+8*per+tcode+edge} {vdd}
+ {t0+9*per+tcode} {vdd} {t0+9*per+tcode+edge} 0 {t0+10*per+tcode} 0 {t0+10*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0 {t0+12*per+tcode} 0 {t0+12*per+tcode+edge} {vdd})
vlogic6  logic6 0 pwl(0 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+9*per+tcode} 0 {t0+9*per+tcode+edge} {vdd}
+ {t0+11*per+tcode} {vdd} {t0+11*per+tcode+edge} 0)
vlogic7  logic7 0 pwl(0 0 {t0+6*per+tcode} 0 {t0+6*per+tcode+edge} {vdd}
+ {t0+7*per+tcode} {vdd} {t0+7*per+tcode+edge} 0 {t0+8*per+tcode} 0 {t0+8*per+tcode+edge} {vdd}
+ {t0+9*per+tcode} {vdd} {t0+9*per+tcode+edge} 0 {t0+11*per+tcode} 0 {t0+11*per+tcode+edge} {vdd}
+ {t0+12*per+tcode} {vdd} {t0+12*per+tcode+edge} 0)
xbuf0        code0 logic0 vdd 0 sg13g2_buf_1
xbuf1        code1 logic1 vdd 0 sg13g2_buf_1
xbuf2        code2 logic2 vdd 0 sg13g2_buf_1
xbuf3        code3 logic3 vdd 0 sg13g2_buf_1
xbuf4        code4 logic4 vdd 0 sg13g2_buf_1
xbuf5        code5 logic5 vdd 0 sg13g2_buf_1
xbuf6        code6 logic6 vdd 0 sg13g2_buf_1
xbuf7        code7 logic7 vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------
xretime clk code0 code1 code2 code3 code4 code5 code6 code7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vcell 0 retime

* entry NAND input of the line, and tri-state unit select of the interpolator
cnand0      sel0   0 3f
cnand1      sel1   0 3f
cnand2      sel2   0 3f
cnand3      sel3   0 3f
cnand4      sel4   0 3f
cnand5      sel5   0 3f
cnand6      sel6   0 3f
cnand7      sel7   0 3f
cnand8      sel8   0 3f
cnand9      sel9   0 3f
cnand10     sel10  0 3f
cnand11     sel11  0 3f
cnand12     sel12  0 3f
cnand13     sel13  0 3f
cnand14     sel14  0 3f
cnand15     sel15  0 3f
cnand16     sel16  0 3f
cnand17     sel17  0 3f
cnand18     sel18  0 3f
cnand19     sel19  0 3f
cnand20     sel20  0 3f
cnand21     sel21  0 3f
cnand22     sel22  0 3f
cnand23     sel23  0 3f
cnand24     sel24  0 3f
cnand25     sel25  0 3f
cnand26     sel26  0 3f
cnand27     sel27  0 3f
cnand28     sel28  0 3f
cnand29     sel29  0 3f
cnand30     sel30  0 3f
cnand31     sel31  0 3f
cunit0      fine0  0 5f
cunit1      fine1  0 5f
cunit2      fine2  0 5f
cunit3      fine3  0 5f
cunit4      fine4  0 5f
cunit5      fine5  0 5f
cunit6      fine6  0 5f

.control
set num_threads=1
let codes = vector(14)
compose codes values 0 7 8 7 8 15 16 255 0 170 85 127 128 37
let per  = 1/600e6
let t0   = 1.025e-9

* results are declared before the first run so that they outlive each run's plot
let vh = 0
let errors = 0
let settle = 0
let last = 13
let k = 0
let i = 0
let j = 0
let c = 0
let coarse = 0
let f = 0
let te = 0
let tchk = 0
let want = 0
let got = 0
let tfrom = 0
let tto = 0
let tsrc = 0
let tpin = 0
let buffer_ps = 0
let settle_ps = -1
let errors_mid = -1
let errors_hold = -1
let errors_setup = -1
let power_uw = -1
let power_static_uw = -1
let lo = 0
let hi = 0
let mid = 0
let n = 0
let hold_need_ps = 0
let setup_need_ps = 0
let hold_margin_ps = 0
let setup_margin_ps = 0

* ----------------------------------------------------------------------
* Decode check and settle time
* ----------------------------------------------------------------------
* Code k is sampled by edge k and checked 1.55 ns later, just before the next edge. The settle
* time is the last crossing of any output after its sampling edge, and is taken in the mid run.
* An output is timed only when it crosses half supply in the window.
foreach tc 0.6n 0.1n 1.0n
  alterparam tcode=$tc
  reset
  tran 20p 45n
  let vh = v(vcell)[0]/2
  let errors = 0
  let settle = 0
  let k = 1
  while k le last
    let c = codes[k]
    let coarse = floor(c/8)
    let f = c - 8*coarse
    let te = t0 + k*per
    let tchk = te + 1.55e-9
    let i = 0
    while i lt 39
      if i lt 32
        set out = sel$&i
        let want = coarse eq i
      else
        let j = i - 32
        set out = fine$&j
        let want = f gt j
      end
      meas tran level find v($out) at=$&tchk
      let got = level gt vh
      if got ne want
        let errors = errors + 1
      end
      if $tc eq 0.6n
        meas tran vmax max v($out) from=$&te to=$&tchk
        meas tran vmin min v($out) from=$&te to=$&tchk
        if vmax gt vh
          if vmin lt vh
            meas tran tx when v($out)=$&vh cross=LAST from=$&te to=$&tchk
            if tx - te gt settle
              let settle = tx - te
            end
          end
        end
      end
      let i = i + 1
    end
    let k = k + 1
  end
  if $tc eq 0.6n
    let errors_mid = errors
    let settle_ps = settle*1e12
    let tto = t0 + 13*per
    meas tran ibus avg i(vcell) from=$&t0 to=$&tto
    let tfrom = t0 + 16*per
    let tto = t0 + 24*per
    meas tran iquiet avg i(vcell) from=$&tfrom to=$&tto
    let power_uw = -ibus*v(vcell)[0]*1e6
    let power_static_uw = -iquiet*v(vcell)[0]*1e6
    meas tran tsrc when v(logic0)=$&vh cross=1
    meas tran tpin when v(code0)=$&vh cross=1
    let buffer_ps = (tpin - tsrc)*1e12
  end
  if $tc eq 0.1n
    let errors_hold = errors
  end
  if $tc eq 1.0n
    let errors_setup = errors
  end
end

* ----------------------------------------------------------------------
* Flop hold and setup need
* ----------------------------------------------------------------------
* Bisection on the code time over the first three changes, which include the carry 7 to 8 and
* back. A pass is a run without a decode error. The hold side runs first. Times are referred to the
* code pins.
let last = 3
foreach side 1 2
  if $side eq 1
    let lo = -0.4e-9
    let hi = 0.3e-9
  else
    let lo = 0.8e-9
    let hi = 1.66e-9
  end
  let n = 0
  while n lt 7
    let mid = (lo + hi)/2
    set value = "$&mid"
    alterparam tcode=$value
    reset
    tran 20p 8n
    let errors = 0
    let k = 1
    while k le last
      let c = codes[k]
      let coarse = floor(c/8)
      let f = c - 8*coarse
      let tchk = t0 + k*per + 1.55e-9
      let i = 0
      while i lt 39
        if i lt 32
          set out = sel$&i
          let want = coarse eq i
        else
          let j = i - 32
          set out = fine$&j
          let want = f gt j
        end
        meas tran level find v($out) at=$&tchk
        let got = level gt vh
        if got ne want
          let errors = errors + 1
        end
        let i = i + 1
      end
      let k = k + 1
    end
    if $side eq 1
      if errors gt 0
        let lo = mid
      else
        let hi = mid
      end
    else
      if errors gt 0
        let hi = mid
      else
        let lo = mid
      end
    end
    let n = n + 1
  end
  if $side eq 1
    let hold_need_ps = hi*1e12 + buffer_ps
  else
    let setup_need_ps = per*1e12 - lo*1e12 - buffer_ps
  end
end

* The logic's code reaches the pins 0.1 to 1.0 ns after the sampling edge at the worst pairing of
* its 0.5 to 1.2 ns output time with the 0.2 to 0.4 ns sampling time.
let hold_margin_ps = 100 - hold_need_ps
let setup_margin_ps = (per - 1.0e-9)*1e12 - setup_need_ps

echo "settle_ps = $&settle_ps"
echo "decode_errors = $&errors_mid"
echo "decode_errors_hold_window = $&errors_hold"
echo "decode_errors_setup_window = $&errors_setup"
echo "hold_need_ps = $&hold_need_ps"
echo "setup_need_ps = $&setup_need_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "power_code_each_cycle_uw = $&power_uw"
echo "power_static_code_uw = $&power_static_uw"
.endc
.end
