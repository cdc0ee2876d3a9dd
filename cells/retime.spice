* ======================================================================
* retime.spice  code register on linein fall, sel and fine decode
* ======================================================================

* ----------------------------------------------------------------------
* Code flop, fine bit
* ----------------------------------------------------------------------

* The pass gate's pmos takes linein itself and its nmos the first local
* inverter, so the bit leaves one gate after linein falls. The keeper's
* nmos lets go two inverters later and is weak enough to lose.

.subckt retime_flop_fine d q clk fsample sample sample_b vdd vss

* master, open while linein is high
xp_data    master_p d        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ data settles long before the edge
xp_open    master_b sample   master_p vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_data
xn_open    master_b sample_b master_n vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_data    master_n d        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_master  master   master_b vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ keeper feedback
xn_master  master   master_b vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ keeper feedback
xp_keep    keep_p   master   vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_hold    master_b sample_b keep_p   vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ closed while the master is open
xn_hold    master_b sample   keep_n   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ closed while the master is open
xn_keep    keep_n   master   vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
cw_master  master   vss      0.5f

* slave, a transmission gate from a driver onto the output
xp_drive   drive    master_b vdd      vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ drives the interpolator input and 4 fF of wire through the gate
xn_drive   drive    master_b vss      vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ half the pmos
xp_pass    q        clk      drive    vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ passes the rising output
xn_pass    q        fsample  drive    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ completes the falling output

* slave keeper, on while linein is high
xp_back    back     q        vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_back    back     q        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_keep_q  keep_qp  back     vdd      vdd  sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u  $ long, weak against the gate
xp_hold_q  q        fsample  keep_qp  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_hold_q  q        sample_b keep_qn  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_keep_q  keep_qn  back     vss      vss  sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u  $ long, weak against the gate
cw_back    back     vss      0.3f
.ends retime_flop_fine

* ----------------------------------------------------------------------
* Code flop, low predecode line
* ----------------------------------------------------------------------

.subckt retime_flop_low d q sample sample_b vdd vss

* master, open while linein is high
xp_data    master_p d        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ data settles long before the edge
xp_open    master_b sample   master_p vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_data
xn_open    master_b sample_b master_n vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_data    master_n d        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_master  master   master_b vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ keeper feedback
xn_master  master   master_b vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ keeper feedback
xp_keep    keep_p   master   vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_hold    master_b sample_b keep_p   vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ closed while the master is open
xn_hold    master_b sample   keep_n   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ closed while the master is open
xn_keep    keep_n   master   vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
cw_master  master   vss      0.5f

* slave, a transmission gate from a driver onto the output
xp_drive   drive    master_b vdd      vdd  sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ drives eight selects and 20 fF of strip through the gate
xn_drive   drive    master_b vss      vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ half the pmos
xp_pass    q        sample_b drive    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ passes the rising output
xn_pass    q        sample   drive    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ completes the falling output

* slave keeper, on while linein is high
xp_back    back     q        vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_back    back     q        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_keep_q  keep_qp  back     vdd      vdd  sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u  $ long, weak against the gate
xp_hold_q  q        sample   keep_qp  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_hold_q  q        sample_b keep_qn  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_keep_q  keep_qn  back     vss      vss  sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u  $ long, weak against the gate
cw_back    back     vss      0.3f
.ends retime_flop_low

* ----------------------------------------------------------------------
* Code flop, high predecode line
* ----------------------------------------------------------------------

.subckt retime_flop_high d q sample sample_b vdd vss

* master, open while linein is high
xp_data    master_p d        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ data settles long before the edge
xp_open    master_b sample   master_p vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_data
xn_open    master_b sample_b master_n vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_data    master_n d        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_master  master   master_b vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ keeper feedback
xn_master  master   master_b vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ keeper feedback
xp_keep    keep_p   master   vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_hold    master_b sample_b keep_p   vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ closed while the master is open
xn_hold    master_b sample   keep_n   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ closed while the master is open
xn_keep    keep_n   master   vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
cw_master  master   vss      0.5f

* slave, a transmission gate from a driver onto the output
xp_drive   drive    master_b vdd      vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ drives four selects and 6 fF through the gate
xn_drive   drive    master_b vss      vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ half the pmos
xp_pass    q        sample_b drive    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ passes the rising output
xn_pass    q        sample   drive    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ completes the falling output

* slave keeper, on while linein is high
xp_back    back     q        vdd      vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_back    back     q        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xp_keep_q  keep_qp  back     vdd      vdd  sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u  $ long, weak against the gate
xp_hold_q  q        sample   keep_qp  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_hold_q  q        sample_b keep_qn  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum
xn_keep_q  keep_qn  back     vss      vss  sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u  $ long, weak against the gate
cw_back    back     vss      0.3f
.ends retime_flop_high

* ----------------------------------------------------------------------
* Decoder gates
* ----------------------------------------------------------------------

* code input
.subckt retime_inv y a vdd vss
xp_a       y        a        vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ up to seven decoder inputs, with a period to settle
xn_a       y        a        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_a
.ends retime_inv

* The decoders ahead of the flops each drive one master input and have a
* period to settle, so they are small.

.subckt retime_nand2 y a b vdd vss
xp_a       y        a        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ one master input
xp_b       y        b        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_a
xn_a       y        a        stack    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ series pair
xn_b       stack    b        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xn_a
.ends retime_nand2

.subckt retime_nand3 y a b c vdd vss
xp_a       y        a        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ one master input
xp_b       y        b        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_a
xp_c       y        c        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xp_a
xn_a       y        a        upper    vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  $ stack of three
xn_b       upper    b        lower    vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  $ matches xn_a
xn_c       lower    c        vss      vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  $ matches xn_a
.ends retime_nand3

.subckt retime_nor2 y a b vdd vss
xp_a       stack    a        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ series pair
xp_b       y        b        stack    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ matches xp_a
xn_a       y        a        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ one master input
xn_b       y        b        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ matches xn_a
.ends retime_nor2

.subckt retime_nor3 y a b c vdd vss
xp_a       upper    a        vdd      vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u  $ stack of three
xp_b       lower    b        upper    vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u  $ matches xp_a
xp_c       y        c        lower    vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u  $ matches xp_a
xn_a       y        a        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ one master input
xn_b       y        b        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ matches xn_a
xn_c       y        c        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ matches xn_a
.ends retime_nor3

* y = not((a or b) and c)
.subckt retime_oai21 y a b c vdd vss
xp_a       stack    a        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ series with xp_b
xp_b       y        b        stack    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ matches xp_a
xp_c       y        c        vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ single pull-up
xn_a       mid      a        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ series with xn_c
xn_b       mid      b        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xn_a
xn_c       y        c        mid      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xn_a
.ends retime_oai21

* y = not((a and b) or c)
.subckt retime_aoi21 y a b c vdd vss
xp_a       mid      a        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ series with xp_c
xp_b       mid      b        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ matches xp_a
xp_c       y        c        mid      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ matches xp_a
xn_a       y        a        stack    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ series with xn_b
xn_b       stack    b        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matches xn_a
xn_c       y        c        vss      vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ single pull-down
.ends retime_aoi21

* entry select, the heavier low line on the pmos next to the output
.subckt retime_select y a b vdd vss
xp_a       stack    a        vdd      vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series pair into one entry NAND
xp_b       y        b        stack    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xp_a
xn_a       y        a        vss      vss  sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ small, eight hang on each low line
xn_b       y        b        vss      vss  sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ matches xn_a
.ends retime_select

* ======================================================================
* Retime
* ======================================================================

.subckt retime clk code0 code1 code2 code3 code4 code5 code6 code7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss

* ----------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------

* Two inverters on linein, so the fine gates see a light first stage.
* linein swings to vdll, 60 to 80 mV below this block's vdd.
xp_fsample fsample  clk      vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ seven fine pass nmos
xn_fsample fsample  clk      vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ matches xp_fsample
xp_sample  sample   clk      vdd      vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ nineteen masters, twelve coarse slaves
xn_sample  sample   clk      vss      vss  sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u  $ matches xp_sample
xp_sample_b sample_b sample   vdd      vdd  sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ nineteen masters, twelve coarse slaves
xn_sample_b sample_b sample   vss      vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ matches xp_sample_b
cw_fsample   fsample   vss  4f
cw_sample    sample    vss  6f
cw_sample_b  sample_b  vss  6f

* ----------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------

xin0      code0_b   code0     vdd vss retime_inv
xin1      code1_b   code1     vdd vss retime_inv
xin2      code2_b   code2     vdd vss retime_inv
xin3      code3_b   code3     vdd vss retime_inv
xin4      code4_b   code4     vdd vss retime_inv
xin5      code5_b   code5     vdd vss retime_inv
xin6      code6_b   code6     vdd vss retime_inv
xin7      code7_b   code7     vdd vss retime_inv
xtrue3    code3_t   code3_b   vdd vss retime_inv
xtrue4    code4_t   code4_b   vdd vss retime_inv
xtrue5    code5_t   code5_b   vdd vss retime_inv
xtrue6    code6_t   code6_b   vdd vss retime_inv
xtrue7    code7_t   code7_b   vdd vss retime_inv

* ----------------------------------------------------------------------
* Fine thermometer
* ----------------------------------------------------------------------

* Decoded ahead of the flops, so each fine bit is one flop from linein.
xnext0    next0  code0_b code1_b code2_b  vdd vss retime_nand3
xnext1    next1  code1_b code2_b          vdd vss retime_nand2
xnext2    next2  code1_b code0_b code2_b  vdd vss retime_oai21
xnext3    next3  code2_b                  vdd vss retime_inv
xnext4    next4  code1_b code0_b code2_b  vdd vss retime_aoi21
xnext5    next5  code2_b code1_b          vdd vss retime_nor2
xnext6    next6  code2_b code1_b code0_b  vdd vss retime_nor3

xfine0    next0  fine0   clk fsample sample sample_b vdd vss retime_flop_fine
xfine1    next1  fine1   clk fsample sample sample_b vdd vss retime_flop_fine
xfine2    next2  fine2   clk fsample sample sample_b vdd vss retime_flop_fine
xfine3    next3  fine3   clk fsample sample sample_b vdd vss retime_flop_fine
xfine4    next4  fine4   clk fsample sample sample_b vdd vss retime_flop_fine
xfine5    next5  fine5   clk fsample sample sample_b vdd vss retime_flop_fine
xfine6    next6  fine6   clk fsample sample sample_b vdd vss retime_flop_fine
cw_fine0  fine0  vss  4f
cw_fine1  fine1  vss  4f
cw_fine2  fine2  vss  4f
cw_fine3  fine3  vss  4f
cw_fine4  fine4  vss  4f
cw_fine5  fine5  vss  4f
cw_fine6  fine6  vss  4f

* ----------------------------------------------------------------------
* Coarse predecode
* ----------------------------------------------------------------------

* Decoded ahead of the flops into active-low lines, so each select is one
* gate from a flop.
xnext_low0   next_low0   code3_b code4_b          vdd vss retime_nand2
xnext_low1   next_low1   code3_t code4_b          vdd vss retime_nand2
xnext_low2   next_low2   code3_b code4_t          vdd vss retime_nand2
xnext_low3   next_low3   code3_t code4_t          vdd vss retime_nand2
xnext_high0  next_high0  code5_b code6_b code7_b  vdd vss retime_nand3
xnext_high1  next_high1  code5_t code6_b code7_b  vdd vss retime_nand3
xnext_high2  next_high2  code5_b code6_t code7_b  vdd vss retime_nand3
xnext_high3  next_high3  code5_t code6_t code7_b  vdd vss retime_nand3
xnext_high4  next_high4  code5_b code6_b code7_t  vdd vss retime_nand3
xnext_high5  next_high5  code5_t code6_b code7_t  vdd vss retime_nand3
xnext_high6  next_high6  code5_b code6_t code7_t  vdd vss retime_nand3
xnext_high7  next_high7  code5_t code6_t code7_t  vdd vss retime_nand3

* ----------------------------------------------------------------------
* Coarse flops
* ----------------------------------------------------------------------

* low pair code[4:3], each line runs the length of the strip
xlow0     next_low0   low0_b   sample sample_b vdd vss retime_flop_low
xlow1     next_low1   low1_b   sample sample_b vdd vss retime_flop_low
xlow2     next_low2   low2_b   sample sample_b vdd vss retime_flop_low
xlow3     next_low3   low3_b   sample sample_b vdd vss retime_flop_low
cw_low0   low0_b   vss  20f
cw_low1   low1_b   vss  20f
cw_low2   low2_b   vss  20f
cw_low3   low3_b   vss  20f

* high triple code[7:5], each line serves four neighbouring stages
xhigh0    next_high0  high0_b  sample sample_b vdd vss retime_flop_high
xhigh1    next_high1  high1_b  sample sample_b vdd vss retime_flop_high
xhigh2    next_high2  high2_b  sample sample_b vdd vss retime_flop_high
xhigh3    next_high3  high3_b  sample sample_b vdd vss retime_flop_high
xhigh4    next_high4  high4_b  sample sample_b vdd vss retime_flop_high
xhigh5    next_high5  high5_b  sample sample_b vdd vss retime_flop_high
xhigh6    next_high6  high6_b  sample sample_b vdd vss retime_flop_high
xhigh7    next_high7  high7_b  sample sample_b vdd vss retime_flop_high
cw_high0  high0_b  vss  6f
cw_high1  high1_b  vss  6f
cw_high2  high2_b  vss  6f
cw_high3  high3_b  vss  6f
cw_high4  high4_b  vss  6f
cw_high5  high5_b  vss  6f
cw_high6  high6_b  vss  6f
cw_high7  high7_b  vss  6f

* ----------------------------------------------------------------------
* One-hot entry select
* ----------------------------------------------------------------------

xsel0    sel0   high0_b low0_b vdd vss retime_select
xsel1    sel1   high0_b low1_b vdd vss retime_select
xsel2    sel2   high0_b low2_b vdd vss retime_select
xsel3    sel3   high0_b low3_b vdd vss retime_select
xsel4    sel4   high1_b low0_b vdd vss retime_select
xsel5    sel5   high1_b low1_b vdd vss retime_select
xsel6    sel6   high1_b low2_b vdd vss retime_select
xsel7    sel7   high1_b low3_b vdd vss retime_select
xsel8    sel8   high2_b low0_b vdd vss retime_select
xsel9    sel9   high2_b low1_b vdd vss retime_select
xsel10   sel10  high2_b low2_b vdd vss retime_select
xsel11   sel11  high2_b low3_b vdd vss retime_select
xsel12   sel12  high3_b low0_b vdd vss retime_select
xsel13   sel13  high3_b low1_b vdd vss retime_select
xsel14   sel14  high3_b low2_b vdd vss retime_select
xsel15   sel15  high3_b low3_b vdd vss retime_select
xsel16   sel16  high4_b low0_b vdd vss retime_select
xsel17   sel17  high4_b low1_b vdd vss retime_select
xsel18   sel18  high4_b low2_b vdd vss retime_select
xsel19   sel19  high4_b low3_b vdd vss retime_select
xsel20   sel20  high5_b low0_b vdd vss retime_select
xsel21   sel21  high5_b low1_b vdd vss retime_select
xsel22   sel22  high5_b low2_b vdd vss retime_select
xsel23   sel23  high5_b low3_b vdd vss retime_select
xsel24   sel24  high6_b low0_b vdd vss retime_select
xsel25   sel25  high6_b low1_b vdd vss retime_select
xsel26   sel26  high6_b low2_b vdd vss retime_select
xsel27   sel27  high6_b low3_b vdd vss retime_select
xsel28   sel28  high7_b low0_b vdd vss retime_select
xsel29   sel29  high7_b low1_b vdd vss retime_select
xsel30   sel30  high7_b low2_b vdd vss retime_select
xsel31   sel31  high7_b low3_b vdd vss retime_select
cw_sel0   sel0   vss  3f
cw_sel1   sel1   vss  3f
cw_sel2   sel2   vss  3f
cw_sel3   sel3   vss  3f
cw_sel4   sel4   vss  3f
cw_sel5   sel5   vss  3f
cw_sel6   sel6   vss  3f
cw_sel7   sel7   vss  3f
cw_sel8   sel8   vss  3f
cw_sel9   sel9   vss  3f
cw_sel10  sel10  vss  3f
cw_sel11  sel11  vss  3f
cw_sel12  sel12  vss  3f
cw_sel13  sel13  vss  3f
cw_sel14  sel14  vss  3f
cw_sel15  sel15  vss  3f
cw_sel16  sel16  vss  3f
cw_sel17  sel17  vss  3f
cw_sel18  sel18  vss  3f
cw_sel19  sel19  vss  3f
cw_sel20  sel20  vss  3f
cw_sel21  sel21  vss  3f
cw_sel22  sel22  vss  3f
cw_sel23  sel23  vss  3f
cw_sel24  sel24  vss  3f
cw_sel25  sel25  vss  3f
cw_sel26  sel26  vss  3f
cw_sel27  sel27  vss  3f
cw_sel28  sel28  vss  3f
cw_sel29  sel29  vss  3f
cw_sel30  sel30  vss  3f
cw_sel31  sel31  vss  3f

.ends retime
