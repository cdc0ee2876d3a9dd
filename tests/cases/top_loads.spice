* analog top for the load reader test
.subckt dll_analog ckp ckn dq vdd vss
xbias  vdd vss pbias nbias                            bias
xrx    ckp ckn rxclk rxclk_b pbias nbias vdd vss      rx
xmp_dpi     vdd      fbclk    vdd  vdd  sg13_lv_pmos w=4.8u  l=0.13u ng=8 ad=0.912p as=1.092p pd=7.84u ps=9.64u  $ pi_head xmp_a
xmn_ddiv    vss      fbclk_b  vss  vss  sg13_lv_nmos w=1.48u l=0.13u ng=1
+ ad=0.503p as=0.503p pd=3.64u ps=3.64u
cw_rxclk    rxclk    vss 8f
cw_code3    code3    vss 5f
.ends
