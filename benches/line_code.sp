* ======================================================================
* line_code.sp  code changes on a running clock, pi, line and retime
* ======================================================================

.options method=trap

* ----------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------

* CK comes at 0.9 V common mode, where the receiver's low phase is shortest
* and the fine window smallest. The codes are the pair of the tracking
* alternation, A = (c, 7) and B = (c + 1, 0); c = 3 makes the carry move
* both predecode groups of retime.
.param fck_mhz   = 600
.param period    = {1e-6/fck_mhz}
.param ck_cm     = 0.9
.param ck_swing  = 0.2
.param ck_edge   = 50p
.param ck_delay  = 0.3n
.param coarse    = 3
.param code_a    = {8*coarse + 7}
.param code_b    = {8*coarse + 8}
.param code_edge = 40p

.func bit(code, k)   {floor(code/2^k) - 2*floor(code/2^(k+1))}
.func level(code, k) {vdd*bit(code, k)}
.func low_b(k)       {abs(coarse - 4*floor(coarse/4) - k) < 0.5 ? 0 : vdd}
.func high_b(k)      {abs(floor(coarse/4) - k) < 0.5 ? 0 : vdd}

.csparam t_period       = {period}
.csparam t_ck           = {ck_delay}
.csparam vdd_value      = {vdd}
.csparam code_edge_half = {code_edge/2}
.csparam code_edge_time = {code_edge}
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
* Logic clock and its output timing
* ----------------------------------------------------------------------

* The divider leaves reset before the first CK fall, so clk_logic rises on
* the first rising edge of rxclk_b. Two kit flops on the first logic edge
* give the clock-to-output of a rising and a falling code bit: flop rise
* takes a 1, and flop fall starts at 1 and takes the 0 that flop rise
* still holds.
vrstb     rstb      0         pwl(0 0 {ck_delay-0.2n} 0 {ck_delay-0.15n} {vdd})
xdiv      rxclk_b   rstb      clk_logic vdd       0         div8
xclkbuf   clk_tree  clk_logic vdd       0         sg13g2_buf_1
cw_clk    clk_tree  0         10f
xflop_r   q_rise    clk_tree  vdd       rstb      vdd       0         sg13g2_dfrbpq_1
xflop_f   q_fall    clk_tree  q_rise    vdd       vdd       0         sg13g2_dfrbpq_1
xqbuf_r   pin_rise  q_rise    vdd       0         sg13g2_buf_1
xqbuf_f   pin_fall  q_fall    vdd       0         sg13g2_buf_1
cw_pin_r  pin_rise  0         5f
cw_pin_f  pin_fall  0         5f
.ic v(q_fall)={vdd} v(xflop_f.net5)={vdd} v(xflop_f.net1)=0 v(xflop_f.net2)=0

* ----------------------------------------------------------------------
* Code from the logic: flop output edges, kit buffers, 5 fF of wire
* ----------------------------------------------------------------------

* The sources stand for the logic flop outputs, with 40 ps edges as in the
* loop's co-simulation. The control block sets their change times once
* the first logic edge has given the clock-to-output.
vq0       q0        0         pwl(0 {level(code_a,0)} 1u {level(code_a,0)} {1u+code_edge} {level(code_b,0)} 2u {level(code_b,0)} {2u+code_edge} {level(code_a,0)})
vq1       q1        0         pwl(0 {level(code_a,1)} 1u {level(code_a,1)} {1u+code_edge} {level(code_b,1)} 2u {level(code_b,1)} {2u+code_edge} {level(code_a,1)})
vq2       q2        0         pwl(0 {level(code_a,2)} 1u {level(code_a,2)} {1u+code_edge} {level(code_b,2)} 2u {level(code_b,2)} {2u+code_edge} {level(code_a,2)})
vq3       q3        0         pwl(0 {level(code_a,3)} 1u {level(code_a,3)} {1u+code_edge} {level(code_b,3)} 2u {level(code_b,3)} {2u+code_edge} {level(code_a,3)})
vq4       q4        0         pwl(0 {level(code_a,4)} 1u {level(code_a,4)} {1u+code_edge} {level(code_b,4)} 2u {level(code_b,4)} {2u+code_edge} {level(code_a,4)})
vq5       q5        0         pwl(0 {level(code_a,5)} 1u {level(code_a,5)} {1u+code_edge} {level(code_b,5)} 2u {level(code_b,5)} {2u+code_edge} {level(code_a,5)})
vq6       q6        0         pwl(0 {level(code_a,6)} 1u {level(code_a,6)} {1u+code_edge} {level(code_b,6)} 2u {level(code_b,6)} {2u+code_edge} {level(code_a,6)})
vq7       q7        0         pwl(0 {level(code_a,7)} 1u {level(code_a,7)} {1u+code_edge} {level(code_b,7)} 2u {level(code_b,7)} {2u+code_edge} {level(code_a,7)})
xqbuf0    code0     q0        vdd       0         sg13g2_buf_1
xqbuf1    code1     q1        vdd       0         sg13g2_buf_1
xqbuf2    code2     q2        vdd       0         sg13g2_buf_1
xqbuf3    code3     q3        vdd       0         sg13g2_buf_1
xqbuf4    code4     q4        vdd       0         sg13g2_buf_1
xqbuf5    code5     q5        vdd       0         sg13g2_buf_1
xqbuf6    code6     q6        vdd       0         sg13g2_buf_1
xqbuf7    code7     q7        vdd       0         sg13g2_buf_1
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
let t_div    = 0
let t_cbuf   = 0
let tcq_r    = 0
let tcq_f    = 0
let buf_r    = 0
let buf_f    = 0
let t_early  = 0
let t_late   = 0
let t_up     = 0
let t_down   = 0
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
let j        = 0
let n        = 0

* ----------------------------------------------------------------------
* Logic output time, from the first logic clock edge
* ----------------------------------------------------------------------

* The run stops once the kit flops have taken the first logic edge. The
* earliest flop output is clocked straight from the divider and the latest
* through one kit buffer, as in the loop's co-simulation.
let t_max = t_ck + 6*period + 5e-9
let v_stop = 0.05*vdd_value
stop when v(pin_fall) < $&v_stop
tran 10p $&t_max 0 10p
let vh = v(vdd)[0]/2
meas tran m_rxb  when v(rxclk_b)=vh rise=1
meas tran m_clk  when v(clk_logic)=vh rise=1
meas tran m_tree when v(clk_tree)=vh rise=1
meas tran m_qr   when v(q_rise)=vh rise=1
meas tran m_qf   when v(q_fall)=vh fall=1
meas tran m_pr   when v(pin_rise)=vh rise=1
meas tran m_pf   when v(pin_fall)=vh fall=1
let t_rxb  = m_rxb
let t_div  = m_clk - m_rxb
let t_cbuf = m_tree - m_clk
let tcq_r  = m_qr - m_tree
let tcq_f  = m_qf - m_tree
let buf_r  = m_pr - m_qr
let buf_f  = m_pf - m_qf
let t_early = t_div + tcq_r
if tcq_f lt tcq_r
  let t_early = t_div + tcq_f
end
let t_late = t_div + t_cbuf + tcq_r
if tcq_f gt tcq_r
  let t_late = t_div + t_cbuf + tcq_f
end

* ----------------------------------------------------------------------
* Code changes: A, carry up to B, carry down to A
* ----------------------------------------------------------------------

* Pair j is CK rise j and the fall after it, and takes the code that linein
* fall j sampled. The logic changes the code after rxclk_b rises 2 and 4,
* so pairs 1 and 2 run at A, 3 and 4 at B, 5 and 6 at A again. At 600 MHz
* the carry up comes at the earliest logic time and the carry down at the
* latest, at 400 MHz the other way round, so each corner has both times in
* both directions. A 6 ps maximum step resolved the edges to 0.4 ps
* against a 1 ps step on the same circuit, and this 10 ps step gives the
* same worst edge error within 0.003 fine steps as 6 ps at ss, at a fifth
* less CPU time.
if period lt 2e-9
  let t_up   = t_rxb + period + t_early - code_edge_half
  let t_down = t_rxb + 3*period + t_late - code_edge_half
else
  let t_up   = t_rxb + period + t_late - code_edge_half
  let t_down = t_rxb + 3*period + t_early - code_edge_half
end
let t_up_e   = t_up + code_edge_time
let t_down_e = t_down + code_edge_time
alter @vq0[pwl] = [ 0 $&level_a0 $&t_up $&level_a0 $&t_up_e $&level_b0 $&t_down $&level_b0 $&t_down_e $&level_a0 ]
alter @vq1[pwl] = [ 0 $&level_a1 $&t_up $&level_a1 $&t_up_e $&level_b1 $&t_down $&level_b1 $&t_down_e $&level_a1 ]
alter @vq2[pwl] = [ 0 $&level_a2 $&t_up $&level_a2 $&t_up_e $&level_b2 $&t_down $&level_b2 $&t_down_e $&level_a2 ]
alter @vq3[pwl] = [ 0 $&level_a3 $&t_up $&level_a3 $&t_up_e $&level_b3 $&t_down $&level_b3 $&t_down_e $&level_a3 ]
alter @vq4[pwl] = [ 0 $&level_a4 $&t_up $&level_a4 $&t_up_e $&level_b4 $&t_down $&level_b4 $&t_down_e $&level_a4 ]
alter @vq5[pwl] = [ 0 $&level_a5 $&t_up $&level_a5 $&t_up_e $&level_b5 $&t_down $&level_b5 $&t_down_e $&level_a5 ]
alter @vq6[pwl] = [ 0 $&level_a6 $&t_up $&level_a6 $&t_up_e $&level_b6 $&t_down $&level_b6 $&t_down_e $&level_a6 ]
alter @vq7[pwl] = [ 0 $&level_a7 $&t_up $&level_a7 $&t_up_e $&level_b7 $&t_down $&level_b7 $&t_down_e $&level_a7 ]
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
* Edge delays and their error against the nearer steady code
* ----------------------------------------------------------------------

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

* ----------------------------------------------------------------------
* Extra and missing edges
* ----------------------------------------------------------------------

* From a quarter period before the first rise of pair 1 to 80 ps after the
* fall of pair 6, DQ and the line output must each rise and fall 6 times.
meas tran m_ir1 when v(rxclk)=vh rise=1
meas tran m_if7 when v(rxclk)=vh fall=7
let n_pts = length(time)
let t_hi  = time[1,n_pts-1]
let extra = 0
foreach node dq dllclk
  if "$node" eq "dq"
    let level_half = vh
    let t_w0 = m_ir1 + d_r[2] - period/4
    let t_w1 = m_if7 + d_f[12] + 80e-12
  else
    let level_half = vhl
    let t_w0 = m_ir1 + d_r[3] - period/4
    let t_w1 = m_if7 + d_f[13] + 80e-12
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
* Retime outputs after the sampling edges
* ----------------------------------------------------------------------

* Last crossing of any fine or sel output within a period after linein
* falls 3 and 5, the edges that take the two changes, to within the 6 ps
* maximum step
foreach edge 3 5
  meas tran m_ls when v(linein)=vhl fall=$edge
  meas tran m_in when v(rxclk)=vh rise=$edge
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
  if $edge eq 3
    let settle[0] = last_fine - m_ls
    let settle[1] = last_sel - m_ls
    let window = m_in - m_ls
  else
    let settle[2] = last_fine - m_ls
    let settle[3] = last_sel - m_ls
  end
end

* Code arrival at the retime pins after the linein fall before it
meas tran m_lf2  when v(linein)=vhl fall=2
meas tran m_lf4  when v(linein)=vhl fall=4
meas tran m_up   when v(code5)=vh rise=1
meas tran m_down when v(code5)=vh fall=1

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let early_ps    = (t_early + buf_r)*1e12
let late_ps     = (t_late + buf_f)*1e12
let up_ps       = (m_up - m_lf2)*1e12
let down_ps     = (m_down - m_lf4)*1e12
let window_ps   = window*1e12
let fine_up_ps  = settle[0]*1e12
let sel_up_ps   = settle[1]*1e12
let fine_dn_ps  = settle[2]*1e12
let sel_dn_ps   = settle[3]*1e12
let step_ps     = step*1e12
let bend_ps     = bend*1e12
let error_ps    = worst*1e12
let error_steps = worst/step
echo "logic_early_ps = $&early_ps"
echo "logic_late_ps = $&late_ps"
echo "code_up_after_linein_ps = $&up_ps"
echo "code_down_after_linein_ps = $&down_ps"
echo "fine_window_ps = $&window_ps"
echo "fine_after_linein_up_ps = $&fine_up_ps"
echo "fine_after_linein_down_ps = $&fine_dn_ps"
echo "sel_after_linein_up_ps = $&sel_up_ps"
echo "sel_after_linein_down_ps = $&sel_dn_ps"
echo "drift_check_ps = $&bend_ps"
echo "fine_step_ps = $&step_ps"
echo "edge_error_ps = $&error_ps"
echo "edge_error_steps = $&error_steps"
echo "extra_edges = $&extra"

* ngspice reports wall time only, so the run's CPU time comes from its process
shell python3 $ROOT/benches/cpu_seconds.py
.endc

.end
