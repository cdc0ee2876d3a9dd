* ======================================================================
* rxdrv.sp  receiver and driver replica skew bench
* ======================================================================

.param cm    = 0.6
.param fck   = 600e6
.param tck   = {1/fck}
.param swing = 0.2
.param tedge = 50p

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* Each block has its own source so its power can be read apart.
vrx    vdd_rx   0  {vdd}
vrxr   vdd_rxr  0  {vdd}
vdq    vdd_dq   0  {vdd}
vrep   vdd_rep  0  {vdd}
vaux   vdd      0  {vdd}

* The line output swings to vdll. Until the regulator cell exists vdll is
* a plain source 70 mV below vdd.
vdll   vdll     0  {vdd-0.07}

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias  vdd  0  pbias  nbias  bias

* ----------------------------------------------------------------------
* CK through 50 ohm
* ----------------------------------------------------------------------
vckp   ckp_s  0    pulse({cm-swing} {cm+swing} 0.5n {tedge} {tedge} {tck/2-tedge} {tck})
vckn   ckn_s  0    pulse({cm+swing} {cm-swing} 0.5n {tedge} {tedge} {tck/2-tedge} {tck})
rckp   ckp_s  ckp  50
rckn   ckn_s  ckn  50

* ----------------------------------------------------------------------
* Forward receiver
* ----------------------------------------------------------------------
xrx    ckp   ckn   rxo   rxob  pbias  nbias  vdd_rx  0  rx
crxo   rxo   0     20f
crxob  rxob  0     10f

* ----------------------------------------------------------------------
* Line output stand-in and drivers
* ----------------------------------------------------------------------
* The driver edge runs 0.2 ns after CK so each delay is read on its own edge.
* A kit NAND with its lower input held high stands in for the line's output
* NAND, which has about the same devices, stack and wire load.
ved    e0    0     pulse(0 {vdd-0.07} 0.7n {tedge} {tedge} {tck/2-tedge} {tck})
xe1    e1    e0    vdll    0  sg13g2_inv_2
xe2    din   e1    vdll    vdll    0  sg13g2_nand2_2
cdin   din   0     10f
xdq    din   dq    vdd_dq  0  dqdrv
cdq    dq    0     1p
xrep   din   ckp   ckn     repp  repn  vdd_rep  0  repdrv

* ----------------------------------------------------------------------
* Replica receiver
* ----------------------------------------------------------------------
xrxr   repp  repn  rro   rrob  pbias  nbias  vdd_rxr  0  rx
crro   rro   0     20f
crrob  rrob  0     10f

.control
set num_threads=1
option method=trap

* ----------------------------------------------------------------------
* Nominal supply
* ----------------------------------------------------------------------
* The coupling network of repdrv settles with a 12 ns time constant, so the
* edges are read after 73 ns. At 38 ns the mismatch still read 2 ps high.
* The maximum step is 10 ps. A run with a 2 ps step moved the mismatch by
* 0.1 ps and no delay by more than 0.3 ps.
tran 2p 80n 0 10p
let vnom = v(vdd)[0]
let vh   = vnom/2
let vhl  = v(vdll)[0]/2
let v20  = 0.2*vnom
let v80  = 0.8*vnom
let tp   = 1/600e6
let tm   = 73n
let t0   = tm + 2*tp
let dck  = v(ckp) - v(ckn)
let drep = v(repp) - v(repn)
let mrep = (v(repp) + v(repn))/2

* Every result starts at -1, which a failed measure leaves in place.
let ck_r  = -1
let rx_r  = -1
let rx_f  = -1
let rx_r2 = -1
let din_r = -1
let din_f = -1
let dq_r  = -1
let dq_f  = -1
let rep_r = -1
let rr_r  = -1
let dq_20 = -1
let dq_80 = -1
let ck_lo = -1
let ck_hi = -1
let rp_lo = -1
let rp_hi = -1
let i_rx  = 1
let i_rxr = 1
let i_dq  = 1
let i_rep = 1
let cm_rep = -1
let rp_max = -1
let rp_min = -1
let ck_max = -1
let ck_min = -1

meas tran ck_r   when dck=0         rise=1 td=$&tm
meas tran rx_r   when v(rxo)=$&vh   rise=1 td=$&ck_r
meas tran rx_f   when v(rxo)=$&vh   fall=1 td=$&rx_r
meas tran rx_r2  when v(rxo)=$&vh   rise=1 td=$&rx_f
meas tran din_r  when v(din)=$&vhl  rise=1 td=$&tm
meas tran din_f  when v(din)=$&vhl  fall=1 td=$&din_r
meas tran dq_r   when v(dq)=$&vh    rise=1 td=$&din_r
meas tran dq_f   when v(dq)=$&vh    fall=1 td=$&din_f
meas tran rep_r  when drep=0        rise=1 td=$&din_r
meas tran rr_r   when v(rro)=$&vh   rise=1 td=$&rep_r
meas tran dq_20  when v(dq)=$&v20   rise=1 td=$&din_r
meas tran dq_80  when v(dq)=$&v80   rise=1 td=$&din_r
meas tran ck_lo  when dck=-0.2      rise=1 td=$&tm
meas tran ck_hi  when dck=0.2       rise=1 td=$&ck_lo
meas tran rp_lo  when drep=-0.2     rise=1 td=$&din_r
meas tran rp_hi  when drep=0.2      rise=1 td=$&rp_lo
meas tran i_rx   avg i(vrx)         from=$&tm to=$&t0
meas tran i_rxr  avg i(vrxr)        from=$&tm to=$&t0
meas tran i_dq   avg i(vdq)         from=$&tm to=$&t0
meas tran i_rep  avg i(vrep)        from=$&tm to=$&t0
meas tran cm_rep avg mrep           from=$&tm to=$&t0
meas tran rp_max max v(repp)        from=$&tm to=$&t0
meas tran rp_min min v(repp)        from=$&tm to=$&t0
meas tran ck_max max v(ckp)         from=$&tm to=$&t0
meas tran ck_min min v(ckp)         from=$&tm to=$&t0

compose tall values $&ck_r $&rx_r $&rx_f $&rx_r2 $&din_r $&din_f $&dq_r $&dq_f $&rep_r $&rr_r $&dq_20 $&dq_80 $&ck_lo $&ck_hi $&rp_lo $&rp_hi $&cm_rep $&rp_max $&rp_min $&ck_max $&ck_min
compose iall values $&i_rx $&i_rxr $&i_dq $&i_rep
if vecmin(tall) lt 0
  echo "rxdrv: a timing measure failed at nominal supply"
  quit 1
end
if vecmax(iall) gt 0
  echo "rxdrv: a power measure failed"
  quit 1
end

let t_rx     = (rx_r - ck_r)*1e12
let t_rxr    = (rr_r - rep_r)*1e12
let t_dqdrv  = (dq_r - din_r)*1e12
let t_repdrv = (rep_r - din_r)*1e12
let mismatch = (t_rx - t_rxr) + (t_dqdrv - t_repdrv)
let dq_slew  = (dq_80 - dq_20)*1e12
let rx_duty  = 100*(rx_f - rx_r)/(rx_r2 - rx_r)
let dq_duty  = ((dq_f - dq_r) - (din_f - din_r))*1e12
let ck_slew  = (ck_hi - ck_lo)*1e12
let rep_slew = (rp_hi - rp_lo)*1e12
let ck_amp   = (ck_max - ck_min)/2
let rep_amp  = (rp_max - rp_min)/2
let p_rx     = -i_rx*vnom*1e3
let p_rxr    = -i_rxr*vnom*1e3
let p_dq     = -i_dq*vnom*1e3
let p_rep    = -i_rep*vnom*1e3

echo "t_rx_ps = $&t_rx"
echo "t_rxr_ps = $&t_rxr"
echo "t_dqdrv_ps = $&t_dqdrv"
echo "t_repdrv_ps = $&t_repdrv"
echo "mismatch_ps = $&mismatch"
echo "dq_slew_ps = $&dq_slew"
echo "dq_duty_err_ps = $&dq_duty"
echo "rx_duty_pct = $&rx_duty"
echo "ck_cross_slew_ps = $&ck_slew"
echo "rep_cross_slew_ps = $&rep_slew"
echo "rep_cm_v = $&cm_rep"
echo "ck_amp_v = $&ck_amp"
echo "rep_amp_v = $&rep_amp"
echo "p_rx_mw = $&p_rx"
echo "p_rxr_mw = $&p_rxr"
echo "p_dqdrv_mw = $&p_dq"
echo "p_repdrv_mw = $&p_rep"

* ----------------------------------------------------------------------
* Supply steps of 20 mV
* ----------------------------------------------------------------------
* Only rx and dqdrv are read here, so a short run does. Each run opens a
* new plot, so the nominal figures travel as variables. vdll stays put,
* as the regulator holds it against vdd ripple.
set vnom_v  = "$&vnom"
set trx_v   = "$&t_rx"
set tdq_v   = "$&t_dqdrv"
foreach step 1 -1
  let vs = $vnom_v + $step*0.02
  alter vrx  dc = $&vs
  alter vrxr dc = $&vs
  alter vdq  dc = $&vs
  alter vrep dc = $&vs
  alter vaux dc = $&vs
  tran 2p 12n 0 10p
  let vsh   = v(vdd)[0]/2
  let vshl  = v(vdll)[0]/2
  let tms   = 9n
  let dcks  = v(ckp) - v(ckn)
  let cks_r = -1
  let rxs_r = -1
  let dis_r = -1
  let dqs_r = -1
  meas tran cks_r when dcks=0       rise=1 td=$&tms
  meas tran rxs_r when v(rxo)=$&vsh rise=1 td=$&cks_r
  meas tran dis_r when v(din)=$&vshl rise=1 td=$&tms
  meas tran dqs_r when v(dq)=$&vsh  rise=1 td=$&dis_r
  compose sall values $&cks_r $&rxs_r $&dis_r $&dqs_r
  if vecmin(sall) lt 0
    echo "rxdrv: a timing measure failed at a supply step"
    quit 1
  end
  let trxs = (rxs_r - cks_r)*1e12
  let tdqs = (dqs_r - dis_r)*1e12
  if $step gt 0
    set trx_hi = "$&trxs"
    set tdq_hi = "$&tdqs"
  else
    set trx_lo = "$&trxs"
    set tdq_lo = "$&tdqs"
  end
end
let rx_vsens = (($trx_hi - $trx_lo)/$trx_v)/(0.04/$vnom_v)
let dq_vsens = (($tdq_hi - $tdq_lo)/$tdq_v)/(0.04/$vnom_v)
echo "t_rx_vhi_ps = $trx_hi"
echo "t_rx_vlo_ps = $trx_lo"
echo "t_dqdrv_vhi_ps = $tdq_hi"
echo "t_dqdrv_vlo_ps = $tdq_lo"
echo "rx_vsens = $&rx_vsens"
echo "dqdrv_vsens = $&dq_vsens"
.endc
.end
