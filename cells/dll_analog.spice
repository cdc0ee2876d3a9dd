* ======================================================================
* dll_analog.spice  DLL analog top, blocks and wiring only
* ======================================================================

.subckt dll_analog ckp ckn dq rstb clk_logic pdq code0 code1 code2 code3 code4 code5 code6 code7 vdd vss

* ----------------------------------------------------------------------
* Reference and receivers
* ----------------------------------------------------------------------

xbias  vdd vss vdll pbias nbias pbiasl               bias
xvreg  vdd vss vdll nbias                             vreg
xrx    ckp ckn rxclk rxclk_b pbias nbias vdd vss      rx
xrxr   repp repn fbclk fbclk_b pbias nbias vdd vss    rx

* ----------------------------------------------------------------------
* Forward path
* ----------------------------------------------------------------------

xpi    rxclk fine0 fine1 fine2 fine3 fine4 fine5 fine6 linein pbiasl nbias vdll vss pi
xline  linein sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 dllclk pbiasl nbias vdll vss line
xret   linein code0 code1 code2 code3 code4 code5 code6 code7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss retime
xdq    dllclk dq vdd vss                              dqdrv

* ----------------------------------------------------------------------
* Feedback and logic clock
* ----------------------------------------------------------------------

xrep   dllclk ckp ckn repp repn vdd vss               repdrv
xpd    rxclk fbclk pdq vdd vss                        pd
xdiv   rxclk_b rstb clk_logic vdd vss                 div8

* ----------------------------------------------------------------------
* Replica receiver dummy loads
* ----------------------------------------------------------------------

* rx' must see what the forward rx drives. Gate-only copies of the
* interpolator head's whole input pair, eight y-NAND inputs, load fbclk
* beside the detector clock pin, and copies of the divider's first-stage
* and retiming-flop clock gates load fbclk_b.
* No capacitor stands for the 2.2 fF of wiring that the drawn interpolator
* adds on its input. The head's NMOS turns on with early still high, so up
* to mid-swing the head draws less charge than these rail-tied copies, and
* the difference carries the wire. With a 2.2 fF capacitor added, rx' ran
* 1.7 to 3.0 ps slower than an rx driving the extracted interpolator.
xmp_dpi     vdd      fbclk    vdd  vdd  sg13_lv_pmos w=4.8u  l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u  $ pi_head xmp_a
xmn_dpi     vss      fbclk    vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=8 ad=0.76p  as=0.91p  pd=7.04u ps=8.64u  $ pi_head xmn_a
xmp_ddiv    vdd      fbclk_b  vdd  vdd  sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.428p as=0.428p pd=3.2u  ps=3.2u   $ div8 open and precharge pmos
xmn_ddiv    vss      fbclk_b  vss  vss  sg13_lv_nmos w=1.9u  l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u  $ div8 foot, clock and reset latch nmos
xmp_dsmp    vdd      fbclk_b  vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ div8 retiming flop clock pmos
xmn_dsmp    vss      fbclk_b  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ div8 retiming flop clock nmos

* ----------------------------------------------------------------------
* Top-level wires
* ----------------------------------------------------------------------

cw_rxclk    rxclk    vss 8f
cw_rxclk_b  rxclk_b  vss 6f
cw_fbclk    fbclk    vss 8f
cw_fbclk_b  fbclk_b  vss 6f
cw_linein   linein   vss 6f
cw_dllclk   dllclk   vss 10f
cw_repp     repp     vss 4f
cw_repn     repn     vss 4f

.ends
