* ======================================================================
* line_code.sp  code changes on a running clock, pi, line and retime
* ======================================================================

.options method=trap

* ----------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------

* model/line_code_bench.py runs this deck behind fck_mhz, coarse and the
* routed times of each code bit, tq_, ramp_ and tp_, which it measures on
* the routed clock-to-code path first. CK comes at 0.9 V common mode,
* where the receiver's low phase is shortest and the fine window smallest.
* The codes are the pair of the tracking alternation, A = (c, 7) and
* B = (c + 1, 0), with c = coarse.
.param period    = {1e-6/fck_mhz}
.param ck_cm     = 0.9
.param ck_swing  = 0.2
.param ck_edge   = 50p
.param ck_delay  = 0.3n
.param code_a    = {8*coarse + 7}
.param code_b    = {8*coarse + 8}

.func bit(code, k)   {floor(code/2^k) - 2*floor(code/2^(k+1))}
.func level(code, k) {vdd*bit(code, k)}
.func low_b(k)       {abs(coarse - 4*floor(coarse/4) - k) < 0.5 ? 0 : vdd}
.func high_b(k)      {abs(floor(coarse/4) - k) < 0.5 ? 0 : vdd}

.csparam t_period       = {period}
.csparam t_ck           = {ck_delay}
.csparam vdd_value      = {vdd}
.csparam level_a0       = {level(code_a,0)}
.csparam level_a1       = {level(code_a,1)}
.csparam level_a2       = {level(code_a,2)}
.csparam level_a3       = {level(code_a,3)}
.csparam level_a4       = {level(code_a,4)}
.csparam level_a5       = {level(code_a,5)}
.csparam level_a6       = {level(code_a,6)}
.csparam level_a7       = {level(code_a,7)}
.csparam level_b0       = {level(code_b,0)}
.csparam level_b1       = {level(code_b,1)}
.csparam level_b2       = {level(code_b,2)}
.csparam level_b3       = {level(code_b,3)}
.csparam level_b4       = {level(code_b,4)}
.csparam level_b5       = {level(code_b,5)}
.csparam level_b6       = {level(code_b,6)}
.csparam level_b7       = {level(code_b,7)}

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

vdd       vdd       0         {vdd}

xbias     vdd       0         vdll      pbias     nbias     pbiasl    bias
xvreg     vdd       0         vdll      nbias     vreg

* The reference has a zero-current solution, and the cold corner's operating
* point does not converge from zero without a hint.
.nodeset v(nbias)=0.45 v(pbias)={vdd-0.58}

* ----------------------------------------------------------------------
* Clock: differential CK through 50 ohm into the receiver
* ----------------------------------------------------------------------

* CK starts high, so the retime masters hold code A at the operating point
* and the first falling edge loads it before the first rising edge.
vckp      ckp_src   0         pulse({ck_cm+ck_swing} {ck_cm-ck_swing} {ck_delay} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
vckn      ckn_src   0         pulse({ck_cm-ck_swing} {ck_cm+ck_swing} {ck_delay} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
rckp      ckp_src   ckp       50
rckn      ckn_src   ckn       50
xrx       ckp       ckn       rxclk     rxclk_b   pbias     nbias     vdd       0         rx
cw_rxclk  rxclk     0         8f
cw_rxclkb rxclk_b   0         6f

* detector data input on rxclk, gate-only copy
xmp_dpd   vdd       rxclk     vdd       vdd       sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_dpd   0         rxclk     0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------
* Logic clock
* ----------------------------------------------------------------------

* The divider stays in reset here and loads rxclk_b as in the top
vrstb     rstb      0         0
xdiv      rxclk_b   rstb      clk_logic vdd       0         div8
cw_clk    clk_logic 0         36f

* ----------------------------------------------------------------------
* Code from the logic: flop outputs, routed output buffers, 5 fF of wire
* ----------------------------------------------------------------------

* The sources stand for the logic's code flop outputs. The control block
* gives each bit the change time and edge of its routed flop output.
vq0       q0        0         pwl(0 {level(code_a,0)} 1 {level(code_a,0)})
vq1       q1        0         pwl(0 {level(code_a,1)} 1 {level(code_a,1)})
vq2       q2        0         pwl(0 {level(code_a,2)} 1 {level(code_a,2)})
vq3       q3        0         pwl(0 {level(code_a,3)} 1 {level(code_a,3)})
vq4       q4        0         pwl(0 {level(code_a,4)} 1 {level(code_a,4)})
vq5       q5        0         pwl(0 {level(code_a,5)} 1 {level(code_a,5)})
vq6       q6        0         pwl(0 {level(code_a,6)} 1 {level(code_a,6)})
vq7       q7        0         pwl(0 {level(code_a,7)} 1 {level(code_a,7)})
xdrive    q0 q1 q2 q3 q4 q5 q6 q7 code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 code_drive
cw_code0  code0     0         5f
cw_code1  code1     0         5f
cw_code2  code2     0         5f
cw_code3  code3     0         5f
cw_code4  code4     0         5f
cw_code5  code5     0         5f
cw_code6  code6     0         5f
cw_code7  code7     0         5f

* ----------------------------------------------------------------------
* Interpolator, retime and line
* ----------------------------------------------------------------------

xpi       rxclk     fine0 fine1 fine2 fine3 fine4 fine5 fine6
+         linein    pbiasl    nbias     vdll      0         pi
cw_linein linein    0         6f

* The retime outputs are latches, closed at the operating point. They start
* at code A, so the line starts from a state that the code can reach.
.ic v(fine0)={vdd} v(fine1)={vdd} v(fine2)={vdd} v(fine3)={vdd} v(fine4)={vdd} v(fine5)={vdd} v(fine6)={vdd}
.ic v(xretime.low0_b)={low_b(0)} v(xretime.low1_b)={low_b(1)} v(xretime.low2_b)={low_b(2)} v(xretime.low3_b)={low_b(3)}
.ic v(xretime.high0_b)={high_b(0)} v(xretime.high1_b)={high_b(1)} v(xretime.high2_b)={high_b(2)} v(xretime.high3_b)={high_b(3)}
.ic v(xretime.high4_b)={high_b(4)} v(xretime.high5_b)={high_b(5)} v(xretime.high6_b)={high_b(6)} v(xretime.high7_b)={high_b(7)}

xretime   linein    code0 code1 code2 code3 code4 code5 code6 code7
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd 0 retime

xline     linein
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         dllclk    pbiasl    nbias     vdll      0         line
cw_dllclk dllclk    0         10f

* ----------------------------------------------------------------------
* DQ driver with 1 pF, and the replica driver input
* ----------------------------------------------------------------------

xdq       dllclk    dq        vdd       0         dqdrv
cdq       dq        0         1p
xmp_drep  vdd       dllclk    vdd       vdd       sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_drep  0         dllclk    0         0         sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.control
set num_threads=1

* ----------------------------------------------------------------------
* Results, declared before the run so that they outlive its plot
* ----------------------------------------------------------------------

let period   = t_period
let vh       = 0
let vhl      = 0
let t_rxb    = 0
let t_end    = 0
let d_r      = vector(14)*0
let d_f      = vector(14)*0
let drift_r  = vector(14)*0
let drift_f  = vector(14)*0
let bend     = 0
let worst    = 0
let step     = 0
let extra    = 0
let settle   = vector(4)*0
let window   = 0
let arrival  = vector(4)*0
let lead     = vector(2)*0
let match    = 0
let failed   = 0
let j        = 0
let n        = 0

* Routed times of each bit, from the rxclk_b rise that launches the logic
* edge: flop output, its edge stretched to the full swing, code port
let tq_r   = vector(8)*0
let tq_f   = vector(8)*0
let ramp_r = vector(8)*0
let ramp_f = vector(8)*0
let tp_r   = vector(8)*0
let tp_f   = vector(8)*0
let k = 0
while k lt 8
  let tq_r[k]   = tq_r$&k
  let tq_f[k]   = tq_f$&k
  let ramp_r[k] = ramp_r$&k
  let ramp_f[k] = ramp_f$&k
  let tp_r[k]   = tp_r$&k
  let tp_f[k]   = tp_f$&k
  let k = k + 1
end

* ----------------------------------------------------------------------
* First rxclk_b rise
* ----------------------------------------------------------------------

let t_max = t_ck + 10*period + 5e-9
let v_mid = vdd_value/2
stop when v(rxclk_b) > $&v_mid
tran 10p $&t_max 0 10p
let vh = v(vdd)[0]/2
let m_rxb = -1
meas tran m_rxb when v(rxclk_b)=vh rise=1
let t_rxb = m_rxb
if m_rxb lt 0
  let failed = 1
end

* ----------------------------------------------------------------------
* Code changes: A, carry up to B, carry down to A
* ----------------------------------------------------------------------

* Pair j is CK rise j and the fall after it. Each bit moves at its routed
* time after rxclk_b rises 2 and 4, as if they launched logic edges, so
* pairs 1 and 2 run at A, 3 and 4 at B, 5 and 6 at A again. A 6 ps maximum
* step resolved the edges to 0.4 ps against a 1 ps step on the same
* circuit, and this 10 ps step gives the same worst edge error within
* 0.003 fine steps as 6 ps at ss, at a fifth less CPU time.
let t_now = time[length(time)-1]
let k = 0
while k lt 8
  let la = level_a$&k
  let lb = level_b$&k
  let u0 = 1 + k
  let u1 = u0 + 0.1
  let d0 = u0 + 0.2
  let d1 = u0 + 0.3
  if la ne lb
    if lb gt la
      let t_u = t_rxb + period + tq_r[k]
      let r_u = ramp_r[k]
      let t_d = t_rxb + 3*period + tq_f[k]
      let r_d = ramp_f[k]
    else
      let t_u = t_rxb + period + tq_f[k]
      let r_u = ramp_f[k]
      let t_d = t_rxb + 3*period + tq_r[k]
      let r_d = ramp_r[k]
    end
    let u0 = t_u - r_u/2
    let u1 = t_u + r_u/2
    let d0 = t_d - r_d/2
    let d1 = t_d + r_d/2
    if u0 lt t_now
      echo "line_code: a change comes before the run has reached it"
      let failed = 1
    end
  end
  let pa$&k  = la
  let pb$&k  = lb
  let pu0$&k = u0
  let pu1$&k = u1
  let pd0$&k = d0
  let pd1$&k = d1
  let k = k + 1
end
alter @vq0[pwl] = [ 0 $&pa0 $&pu00 $&pa0 $&pu10 $&pb0 $&pd00 $&pb0 $&pd10 $&pa0 ]
alter @vq1[pwl] = [ 0 $&pa1 $&pu01 $&pa1 $&pu11 $&pb1 $&pd01 $&pb1 $&pd11 $&pa1 ]
alter @vq2[pwl] = [ 0 $&pa2 $&pu02 $&pa2 $&pu12 $&pb2 $&pd02 $&pb2 $&pd12 $&pa2 ]
alter @vq3[pwl] = [ 0 $&pa3 $&pu03 $&pa3 $&pu13 $&pb3 $&pd03 $&pb3 $&pd13 $&pa3 ]
alter @vq4[pwl] = [ 0 $&pa4 $&pu04 $&pa4 $&pu14 $&pb4 $&pd04 $&pb4 $&pd14 $&pa4 ]
alter @vq5[pwl] = [ 0 $&pa5 $&pu05 $&pa5 $&pu15 $&pb5 $&pd05 $&pb5 $&pd15 $&pa5 ]
alter @vq6[pwl] = [ 0 $&pa6 $&pu06 $&pa6 $&pu16 $&pb6 $&pd06 $&pb6 $&pd16 $&pa6 ]
alter @vq7[pwl] = [ 0 $&pa7 $&pu07 $&pa7 $&pu17 $&pb7 $&pd07 $&pb7 $&pd17 $&pa7 ]
delete all
let x = t_rxb + 5*period
stop when time > $&x
resume

* The run ends 0.2 ns after the last pair has left DQ
meas tran m_ir1 when v(rxclk)=vh rise=1
meas tran m_or1 when v(dq)=vh rise=1
meas tran m_if2 when v(rxclk)=vh fall=2
meas tran m_of2 when v(dq)=vh fall=2
let t_end = t_rxb + 6*period + (m_of2 - m_if2) + 0.2e-9
if m_or1 - m_ir1 gt m_of2 - m_if2
  let t_end = t_rxb + 6*period + (m_or1 - m_ir1) + 0.2e-9
end
delete all
stop when time > $&t_end
resume
let vh  = v(vdd)[0]/2
let vhl = v(vdll)[0]/2

* ----------------------------------------------------------------------
* Extra and missing edges
* ----------------------------------------------------------------------

* From a quarter period before the first rise of pair 1 to a quarter period
* after the fall of pair 6, each placed by pair 1's delays, DQ and the line
* output must each rise and fall 6 times.
meas tran m_if7 when v(rxclk)=vh fall=7
meas tran m_lr1 when v(dllclk)=vhl rise=1
meas tran m_lf2 when v(dllclk)=vhl fall=2
let n_pts = length(time)
let t_hi  = time[1,n_pts-1]
let extra = 0
foreach node dq dllclk
  if "$node" eq "dq"
    let level_half = vh
    let t_w0 = m_or1 - period/4
    let t_w1 = m_if7 + (m_of2 - m_if2) + period/4
  else
    let level_half = vhl
    let t_w0 = m_lr1 - period/4
    let t_w1 = m_if7 + (m_lf2 - m_if2) + period/4
  end
  let above = v($node) gt level_half
  let a_hi  = above[1,n_pts-1]
  let a_lo  = above[0,n_pts-2]
  let win   = (t_hi ge t_w0) * (t_hi le t_w1)
  let n_up  = floor(mean(((a_hi - a_lo) gt 0.5) * win) * (n_pts - 1) + 0.5)
  let n_dn  = floor(mean(((a_lo - a_hi) gt 0.5) * win) * (n_pts - 1) + 0.5)
  let extra = extra + abs(n_up - 6) + abs(n_dn - 6)
end

* ----------------------------------------------------------------------
* Edge delays and their error against the nearer steady code
* ----------------------------------------------------------------------

* A lost or extra edge leaves the pairs unmatched, so the delays are read
* only when every edge is there.
if extra eq 0
* Pair j is rxclk rise j and fall j + 1, and DQ and the line output carry
* exactly one edge for each. Index 2j holds DQ, 2j + 1 the line output.
  let j = 1
  while j le 6
    let jf = j + 1
    meas tran m_ir when v(rxclk)=vh rise=$&j
    meas tran m_if when v(rxclk)=vh fall=$&jf
    meas tran m_or when v(dq)=vh rise=$&j
    meas tran m_of when v(dq)=vh fall=$&jf
    meas tran m_lr when v(dllclk)=vhl rise=$&j
    meas tran m_lf when v(dllclk)=vhl fall=$&jf
    let n = 2*j
    let d_r[n]   = m_or - m_ir
    let d_f[n]   = m_of - m_if
    let d_r[n+1] = m_lr - m_ir
    let d_f[n+1] = m_lf - m_if
    let j = j + 1
  end

* vdll sags through the run as vreg takes up the load of the starting
* clock, by 3 to 5 ps of delay a period at ss, so the steady delays drift.
* The drift is taken as linear from pair 1 to pair 6, both steady at A, and
* pair 2 checks it. The steady delay of A at pair j is then A1 plus the
* drift, and that of B is the pair 4 delay plus the drift from pair 4.
* Only the rising edges of pair 2 check the drift, since its fall is the
* edge that takes the first change.
  let n = 2
  while n le 3
    let drift_r[n] = (d_r[n+10] - d_r[n])/5
    let drift_f[n] = (d_f[n+10] - d_f[n])/5
    let n = n + 1
  end
  let step = ((d_r[8] - d_r[2] - 3*drift_r[2]) + (d_f[8] - d_f[2] - 3*drift_f[2]))/2
  let bend = 0
  let worst = 0
  let n = 2
  while n le 13
    let node = n % 2
    let pair = floor(n/2)
    let a_r = d_r[2 + node] + (pair - 1)*drift_r[2 + node]
    let a_f = d_f[2 + node] + (pair - 1)*drift_f[2 + node]
    let b_r = d_r[8 + node] + (pair - 4)*drift_r[2 + node]
    let b_f = d_f[8 + node] + (pair - 4)*drift_f[2 + node]
    let e_r = abs(d_r[n] - a_r)
    if abs(d_r[n] - b_r) lt e_r
      let e_r = abs(d_r[n] - b_r)
    end
    let e_f = abs(d_f[n] - a_f)
    if abs(d_f[n] - b_f) lt e_f
      let e_f = abs(d_f[n] - b_f)
    end
    if e_r gt worst
      let worst = e_r
    end
    if e_f gt worst
      let worst = e_f
    end
    if pair eq 2
      if abs(d_r[n] - a_r) gt bend
        let bend = abs(d_r[n] - a_r)
      end
    end
    let n = n + 1
  end
end

* ----------------------------------------------------------------------
* Code arrival at the retime pins
* ----------------------------------------------------------------------

* For each change, the first and last code pin to cross, each against its
* routed time, and the linein fall that follows the last one, which takes
* the change. arrival holds the first and last crossing of each change.
let match = 0
let c = 0
while c lt 2
  let first = 1
  let last  = 0
  let k = 0
  while k lt 8
    let la = level_a$&k
    let lb = level_b$&k
    if la ne lb
      let m_x = -1
      let goes_up = 0
      if lb gt la
        let goes_up = 1
      end
      if c eq 1
        let goes_up = 1 - goes_up
      end
      if goes_up eq 1
        meas tran m_x when v(code$&k)=vh rise=1
        let target = t_rxb + (1 + 2*c)*period + tp_r[k]
      else
        meas tran m_x when v(code$&k)=vh fall=1
        let target = t_rxb + (1 + 2*c)*period + tp_f[k]
      end
      if m_x lt 0
        let failed = 1
      end
      if abs(m_x - target) gt match
        let match = abs(m_x - target)
      end
      if m_x lt first
        let first = m_x
      end
      if m_x gt last
        let last = m_x
      end
    end
    let k = k + 1
  end
  let arrival[2*c]   = first
  let arrival[2*c+1] = last
  let c = c + 1
end

* The linein fall after each change's last pin
let sample = vector(2)*0
let c = 0
while c lt 2
  let idx = 1
  let found = 0
  while found eq 0 & idx lt 16
    let m_x = -1
    meas tran m_x when v(linein)=vhl fall=$&idx
    if m_x gt arrival[2*c+1]
      let sample[c] = idx
      let lead[c]   = m_x - arrival[2*c+1]
      let found = 1
    end
    let idx = idx + 1
  end
  if found eq 0
    let failed = 1
  end
  let c = c + 1
end

* ----------------------------------------------------------------------
* Retime outputs after the sampling edges
* ----------------------------------------------------------------------

* Last crossing of any fine or sel output within a period after the linein
* falls that take the two changes, to within the maximum step
let c = 0
while c lt 2
  let edge = sample[c]
  let m_ls = -1
  let m_in = -1
  meas tran m_ls when v(linein)=vhl fall=$&edge
  meas tran m_in when v(rxclk)=vh rise=$&edge
  let win = (t_hi ge m_ls) * (t_hi le m_ls + period)
  let last_fine = 0
  let last_sel  = 0
  let j = 0
  while j lt 39
    if j lt 7
      set out = fine$&j
    else
      let n = j - 7
      set out = sel$&n
    end
    let above = v($out) gt vh
    let a_hi  = above[1,n_pts-1]
    let a_lo  = above[0,n_pts-2]
    let t_x   = vecmax(abs(a_hi - a_lo) * win * t_hi)
    if j lt 7
      if t_x gt last_fine
        let last_fine = t_x
      end
    else
      if t_x gt last_sel
        let last_sel = t_x
      end
    end
    let j = j + 1
  end
  if last_fine eq 0 | last_sel eq 0
    let failed = 1
  end
  let settle[2*c]   = last_fine - m_ls
  let settle[2*c+1] = last_sel - m_ls
  if c eq 0
    let window = m_in - m_ls
  end
  let c = c + 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let up_lead_ps    = lead[0]*1e12
let down_lead_ps  = lead[1]*1e12
let up_spread_ps  = (arrival[1] - arrival[0])*1e12
let down_spread_ps = (arrival[3] - arrival[2])*1e12
let match_ps      = match*1e12
let window_ps     = window*1e12
let fine_up_ps    = settle[0]*1e12
let sel_up_ps     = settle[1]*1e12
let fine_dn_ps    = settle[2]*1e12
let sel_dn_ps     = settle[3]*1e12
let step_ps       = step*1e12
let bend_ps       = bend*1e12
let error_ps      = worst*1e12
if failed eq 0
  echo "code_up_settled_before_edge_ps = $&up_lead_ps"
  echo "code_down_settled_before_edge_ps = $&down_lead_ps"
  echo "code_up_spread_ps = $&up_spread_ps"
  echo "code_down_spread_ps = $&down_spread_ps"
  echo "code_source_error_ps = $&match_ps"
  echo "fine_window_ps = $&window_ps"
  echo "fine_after_linein_up_ps = $&fine_up_ps"
  echo "fine_after_linein_down_ps = $&fine_dn_ps"
  echo "sel_after_linein_up_ps = $&sel_up_ps"
  echo "sel_after_linein_down_ps = $&sel_dn_ps"
  echo "extra_edges = $&extra"
  if extra eq 0
    let error_steps = worst/step
    echo "drift_check_ps = $&bend_ps"
    echo "fine_step_ps = $&step_ps"
    echo "edge_error_ps = $&error_ps"
    echo "edge_error_steps = $&error_steps"
  else
    echo "line_code: an edge is lost or added, so the edge errors are not read"
  end
else
  echo "line_code: a measure failed, so no figure is given"
end

.endc

.end
