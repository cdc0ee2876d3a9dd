* ======================================================================
* dll_analog.spice  DLL analog top, blocks and wiring only
* ======================================================================

.subckt dll_analog ckp ckn dq rstb clk_logic pdq code0 code1 code2 code3 code4 code5 code6 code7 vdd vss

* ----------------------------------------------------------------------
* Reference and receivers
* ----------------------------------------------------------------------

xbias  vdd vss pbias nbias                            bias
xrx    ckp ckn rxclk rxclk_b pbias nbias vdd vss      rx
xrxr   repp repn fbclk fbclk_b pbias nbias vdd vss    rx

* ----------------------------------------------------------------------
* Forward path
* ----------------------------------------------------------------------

xpi    rxclk fine0 fine1 fine2 fine3 fine4 fine5 fine6 linein pbias nbias vdd vss pi
xline  linein sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 dllclk pbias nbias vdd vss line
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

* rx' must see what the forward rx drives: the interpolator input and the
* detector's d pin on out, the divider clock on outb. Gate-only copies of
* those input devices stand in, with the detector's clock pin already real.
DUMMY_LOADS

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
