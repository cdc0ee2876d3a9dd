* ======================================================================
* plant.cir  Behavioural loop around the co-simulated logic
* ======================================================================
* Each case deck defines the models plant_model, logic_model, ck_model and
* controller_model and the parameter vdd, then includes this file.

* ======================================================================
* Controller stand-in
* ======================================================================

* Divider reset, logic reset and the register port, toggle handshake
actl    [div_rstb rst_n reg_req reg_we reg_a0 reg_a1 reg_a2
+        reg_d0 reg_d1 reg_d2 reg_d3 reg_d4 reg_d5 reg_d6 reg_d7] controller_model

* CK for the record, its edges listed by the case deck at the times that
* the plant's own CK takes
ack     [ck] ck_model

* ======================================================================
* Analog blocks and control logic
* ======================================================================

* rx, pi, retime, line, dqdrv, repdrv with rx', pd and div8
aplant  [div_rstb code0 code1 code2 code3 code4 code5 code6 code7]
+       [dq clk_logic pdq] plant_model

* dll_ctrl; the d_cosim delay is the logic's clock to code at retime
alogic  [clk_logic rst_n pdq reg_req reg_we reg_a0 reg_a1 reg_a2
+        reg_d0 reg_d1 reg_d2 reg_d3 reg_d4 reg_d5 reg_d6 reg_d7]
+       [code0 code1 code2 code3 code4 code5 code6 code7 lock lol reg_ack
+        rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7] logic_model

* ======================================================================
* Analog copies
* ======================================================================

* CK and the plant's outputs drive bridges, so that every edge is also
* an analog time point. Without them ngspice stepped past the Icarus
* instance, which then ran ahead of it and dropped CK edges.
acopy   [ck dq clk_logic pdq] [ck_a dq_a clk_logic_a pdq_a] copy_bridge
.model copy_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p
