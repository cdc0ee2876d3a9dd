* ======================================================================
* plant.cir  Behavioural DLL plant around the co-simulated logic
* ======================================================================
* The case deck supplies the parameters vdd, tck, trst and trep, the
* path_model line and the register port nodes reg_req, reg_we,
* reg_a0..reg_a2 and reg_d0..reg_d7.

* ======================================================================
* Clock and reset
* ======================================================================

* CK pair, 50 ohm source, 50 ps edges, 0.6 V common mode
vckp    ckp_src  0  pulse(0.4 0.8 0 50p 50p {tck/2-50p} {tck})
vckn    ckn_src  0  pulse(0.8 0.4 0 50p 50p {tck/2-50p} {tck})
rckp    ckp_src  ckp  50
rckn    ckn_src  ckn  50
cckp    ckp      0    20f     $ rx input
cckn    ckn      0    20f     $ rx input

vrst    rst_src  0  pwl(0 0 {trst} 0 {trst+50p} {vdd})
arst    [rst_src] [rst_n] buf_bridge
arstb   rst_n div_rst inv

atie1   one   tie_high
atie0   zero  tie_low
.model tie_high  d_pullup
.model tie_low   d_pulldown

* ======================================================================
* Forward path and replica
* ======================================================================

* rx: crossing detector with the tt receiver delay
arx     [%vd(ckp ckn)] [rxclk] rx_model
.model rx_model  adc_bridge in_low=0 in_high=0 rise_delay=150p fall_delay=150p   $ tt rx
arxb    rxclk rxclk_b inv

* pi, line and retime: Icarus stand-in, code-dependent transport delay
apath   [rxclk code0_r code1_r code2_r code3_r code4_r code5_r code6_r code7_r]
+       [dllclk] path_model

* dqdrv, and repdrv with rx' as one replica delay
adq     dllclk dq     dq_model
arep    dllclk fbclk  rep_model
.model dq_model   d_buffer rise_delay=200p   fall_delay=200p     $ tt dqdrv
.model rep_model  d_buffer rise_delay={trep} fall_delay={trep}  $ 350 ps at tt

* pd: rxclk sampled on the rising edge of fbclk, q = 1 when late, 50 ps
apd     rxclk fbclk zero zero pdq pdq_b pd_model
.model pd_model   d_dff clk_delay=40p set_delay=40p reset_delay=40p
+                 rise_delay=10p fall_delay=10p ic=0

* div8: three ripple toggle stages on rxclk_b, 100 ps each
adiv1   one rxclk_b zero div_rst div1 div1_b tff_model
adiv2   one div1_b  zero div_rst div2 div2_b tff_model
adiv3   one div2_b  zero div_rst clk_logic div3_b tff_model
.model tff_model  d_tff clk_delay=90p set_delay=90p reset_delay=90p
+                 rise_delay=10p fall_delay=10p ic=0

.model inv  d_inverter rise_delay=20p fall_delay=20p      $ one gate

* ======================================================================
* Control logic and bridges
* ======================================================================

* Logic, its d_cosim delay is the flop clock-to-output
* The code reaches retime 0.54 ns after the rxclk falling edge (inverter,
* divider, flop, dac_bridge half ramp, buffer), inside the 0.5 to 1.2 ns
* window that the retime clocking allows.
actrl   [clk_logic rst_n pdq reg_req reg_we reg_a0 reg_a1 reg_a2
+        reg_d0 reg_d1 reg_d2 reg_d3 reg_d4 reg_d5 reg_d6 reg_d7]
+       [code0 code1 code2 code3 code4 code5 code6 code7 lock lol reg_ack
+        rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7] ctrl_model
.model ctrl_model d_cosim simulation="build/cosim/dll_ctrl_cosim.so" delay=150p

* Logic outputs to analog, then a 40 ps buffer back to retime
aout    [code0 code1 code2 code3 code4 code5 code6 code7 lock lol reg_ack]
+       [code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a
+        lock_a lol_a ack_a] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

aret    [code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a]
+       [code0_r code1_r code2_r code3_r code4_r code5_r code6_r code7_r] buf_bridge
.model buf_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p

* Clock and data edges to analog for the measurements
aobs    [clk_logic dq pdq rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7]
+       [clk_logic_a dq_a pdq_a rd0_a rd1_a rd2_a rd3_a rd4_a rd5_a rd6_a rd7_a]
+       obs_bridge
.model obs_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2p t_fall=2p
