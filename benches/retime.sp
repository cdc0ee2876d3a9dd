* ======================================================================
* retime.sp  retime settle times, decode check, flop aperture, power
* ======================================================================

.options method=trap

.param per       = {1/600meg}
.param edge      = 40p
.param t0        = {1n + edge/2}
.param tcode     = 0.6n
.param vdll_drop = 0.07
.csparam drop    = {vdll_drop}

* ----------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------

* The cell has its own supply so that its power excludes the bench drivers.
* The clock swings to vdll, 70 mV below vdd, as linein does.
vdd       vdd       0         {vdd}
vcell     vcell     0         {vdd}
vclk      clk_src   0         pulse({vdd-vdll_drop} 0 1n {edge} {edge} {per/2-edge} {per})
rclk      clk_src   clk       50

* ----------------------------------------------------------------------
* Code from the logic through kit buffers
* ----------------------------------------------------------------------

* Each code changes tcode after a falling clk edge and is sampled on the
* next one. The codes run 0, 7, 8, 7, 8, 15, 16, 255, 0, 170, 85, 127, 128,
* 31, 32, 31, then 37 stays for the quiet power. Carries up and down at
* 7 to 8 and 31 to 32 move both predecode groups; 127 to 128 moves every bit.
.param c1  = 0
.param c2  = 7
.param c3  = 8
.param c4  = 7
.param c5  = 8
.param c6  = 15
.param c7  = 16
.param c8  = 255
.param c9  = 0
.param c10 = 170
.param c11 = 85
.param c12 = 127
.param c13 = 128
.param c14 = 31
.param c15 = 32
.param c16 = 31
.param c17 = 37
.func bit(code, k) {floor(code/2^k) - 2*floor(code/2^(k+1))}
.func lv(code, k) {vdd*bit(code, k)}

vlogic0   logic0    0         pwl(0 {lv(c1,0)} {t0+0*per+tcode} {lv(c1,0)} {t0+0*per+tcode+edge} {lv(c2,0)} {t0+1*per+tcode} {lv(c2,0)} {t0+1*per+tcode+edge} {lv(c3,0)} {t0+2*per+tcode} {lv(c3,0)} {t0+2*per+tcode+edge} {lv(c4,0)} {t0+3*per+tcode} {lv(c4,0)} {t0+3*per+tcode+edge} {lv(c5,0)} {t0+4*per+tcode} {lv(c5,0)} {t0+4*per+tcode+edge} {lv(c6,0)} {t0+5*per+tcode} {lv(c6,0)} {t0+5*per+tcode+edge} {lv(c7,0)} {t0+6*per+tcode} {lv(c7,0)} {t0+6*per+tcode+edge} {lv(c8,0)} {t0+7*per+tcode} {lv(c8,0)} {t0+7*per+tcode+edge} {lv(c9,0)} {t0+8*per+tcode} {lv(c9,0)} {t0+8*per+tcode+edge} {lv(c10,0)} {t0+9*per+tcode} {lv(c10,0)} {t0+9*per+tcode+edge} {lv(c11,0)} {t0+10*per+tcode} {lv(c11,0)} {t0+10*per+tcode+edge} {lv(c12,0)} {t0+11*per+tcode} {lv(c12,0)} {t0+11*per+tcode+edge} {lv(c13,0)} {t0+12*per+tcode} {lv(c13,0)} {t0+12*per+tcode+edge} {lv(c14,0)} {t0+13*per+tcode} {lv(c14,0)} {t0+13*per+tcode+edge} {lv(c15,0)} {t0+14*per+tcode} {lv(c15,0)} {t0+14*per+tcode+edge} {lv(c16,0)} {t0+15*per+tcode} {lv(c16,0)} {t0+15*per+tcode+edge} {lv(c17,0)})
vlogic1   logic1    0         pwl(0 {lv(c1,1)} {t0+0*per+tcode} {lv(c1,1)} {t0+0*per+tcode+edge} {lv(c2,1)} {t0+1*per+tcode} {lv(c2,1)} {t0+1*per+tcode+edge} {lv(c3,1)} {t0+2*per+tcode} {lv(c3,1)} {t0+2*per+tcode+edge} {lv(c4,1)} {t0+3*per+tcode} {lv(c4,1)} {t0+3*per+tcode+edge} {lv(c5,1)} {t0+4*per+tcode} {lv(c5,1)} {t0+4*per+tcode+edge} {lv(c6,1)} {t0+5*per+tcode} {lv(c6,1)} {t0+5*per+tcode+edge} {lv(c7,1)} {t0+6*per+tcode} {lv(c7,1)} {t0+6*per+tcode+edge} {lv(c8,1)} {t0+7*per+tcode} {lv(c8,1)} {t0+7*per+tcode+edge} {lv(c9,1)} {t0+8*per+tcode} {lv(c9,1)} {t0+8*per+tcode+edge} {lv(c10,1)} {t0+9*per+tcode} {lv(c10,1)} {t0+9*per+tcode+edge} {lv(c11,1)} {t0+10*per+tcode} {lv(c11,1)} {t0+10*per+tcode+edge} {lv(c12,1)} {t0+11*per+tcode} {lv(c12,1)} {t0+11*per+tcode+edge} {lv(c13,1)} {t0+12*per+tcode} {lv(c13,1)} {t0+12*per+tcode+edge} {lv(c14,1)} {t0+13*per+tcode} {lv(c14,1)} {t0+13*per+tcode+edge} {lv(c15,1)} {t0+14*per+tcode} {lv(c15,1)} {t0+14*per+tcode+edge} {lv(c16,1)} {t0+15*per+tcode} {lv(c16,1)} {t0+15*per+tcode+edge} {lv(c17,1)})
vlogic2   logic2    0         pwl(0 {lv(c1,2)} {t0+0*per+tcode} {lv(c1,2)} {t0+0*per+tcode+edge} {lv(c2,2)} {t0+1*per+tcode} {lv(c2,2)} {t0+1*per+tcode+edge} {lv(c3,2)} {t0+2*per+tcode} {lv(c3,2)} {t0+2*per+tcode+edge} {lv(c4,2)} {t0+3*per+tcode} {lv(c4,2)} {t0+3*per+tcode+edge} {lv(c5,2)} {t0+4*per+tcode} {lv(c5,2)} {t0+4*per+tcode+edge} {lv(c6,2)} {t0+5*per+tcode} {lv(c6,2)} {t0+5*per+tcode+edge} {lv(c7,2)} {t0+6*per+tcode} {lv(c7,2)} {t0+6*per+tcode+edge} {lv(c8,2)} {t0+7*per+tcode} {lv(c8,2)} {t0+7*per+tcode+edge} {lv(c9,2)} {t0+8*per+tcode} {lv(c9,2)} {t0+8*per+tcode+edge} {lv(c10,2)} {t0+9*per+tcode} {lv(c10,2)} {t0+9*per+tcode+edge} {lv(c11,2)} {t0+10*per+tcode} {lv(c11,2)} {t0+10*per+tcode+edge} {lv(c12,2)} {t0+11*per+tcode} {lv(c12,2)} {t0+11*per+tcode+edge} {lv(c13,2)} {t0+12*per+tcode} {lv(c13,2)} {t0+12*per+tcode+edge} {lv(c14,2)} {t0+13*per+tcode} {lv(c14,2)} {t0+13*per+tcode+edge} {lv(c15,2)} {t0+14*per+tcode} {lv(c15,2)} {t0+14*per+tcode+edge} {lv(c16,2)} {t0+15*per+tcode} {lv(c16,2)} {t0+15*per+tcode+edge} {lv(c17,2)})
vlogic3   logic3    0         pwl(0 {lv(c1,3)} {t0+0*per+tcode} {lv(c1,3)} {t0+0*per+tcode+edge} {lv(c2,3)} {t0+1*per+tcode} {lv(c2,3)} {t0+1*per+tcode+edge} {lv(c3,3)} {t0+2*per+tcode} {lv(c3,3)} {t0+2*per+tcode+edge} {lv(c4,3)} {t0+3*per+tcode} {lv(c4,3)} {t0+3*per+tcode+edge} {lv(c5,3)} {t0+4*per+tcode} {lv(c5,3)} {t0+4*per+tcode+edge} {lv(c6,3)} {t0+5*per+tcode} {lv(c6,3)} {t0+5*per+tcode+edge} {lv(c7,3)} {t0+6*per+tcode} {lv(c7,3)} {t0+6*per+tcode+edge} {lv(c8,3)} {t0+7*per+tcode} {lv(c8,3)} {t0+7*per+tcode+edge} {lv(c9,3)} {t0+8*per+tcode} {lv(c9,3)} {t0+8*per+tcode+edge} {lv(c10,3)} {t0+9*per+tcode} {lv(c10,3)} {t0+9*per+tcode+edge} {lv(c11,3)} {t0+10*per+tcode} {lv(c11,3)} {t0+10*per+tcode+edge} {lv(c12,3)} {t0+11*per+tcode} {lv(c12,3)} {t0+11*per+tcode+edge} {lv(c13,3)} {t0+12*per+tcode} {lv(c13,3)} {t0+12*per+tcode+edge} {lv(c14,3)} {t0+13*per+tcode} {lv(c14,3)} {t0+13*per+tcode+edge} {lv(c15,3)} {t0+14*per+tcode} {lv(c15,3)} {t0+14*per+tcode+edge} {lv(c16,3)} {t0+15*per+tcode} {lv(c16,3)} {t0+15*per+tcode+edge} {lv(c17,3)})
vlogic4   logic4    0         pwl(0 {lv(c1,4)} {t0+0*per+tcode} {lv(c1,4)} {t0+0*per+tcode+edge} {lv(c2,4)} {t0+1*per+tcode} {lv(c2,4)} {t0+1*per+tcode+edge} {lv(c3,4)} {t0+2*per+tcode} {lv(c3,4)} {t0+2*per+tcode+edge} {lv(c4,4)} {t0+3*per+tcode} {lv(c4,4)} {t0+3*per+tcode+edge} {lv(c5,4)} {t0+4*per+tcode} {lv(c5,4)} {t0+4*per+tcode+edge} {lv(c6,4)} {t0+5*per+tcode} {lv(c6,4)} {t0+5*per+tcode+edge} {lv(c7,4)} {t0+6*per+tcode} {lv(c7,4)} {t0+6*per+tcode+edge} {lv(c8,4)} {t0+7*per+tcode} {lv(c8,4)} {t0+7*per+tcode+edge} {lv(c9,4)} {t0+8*per+tcode} {lv(c9,4)} {t0+8*per+tcode+edge} {lv(c10,4)} {t0+9*per+tcode} {lv(c10,4)} {t0+9*per+tcode+edge} {lv(c11,4)} {t0+10*per+tcode} {lv(c11,4)} {t0+10*per+tcode+edge} {lv(c12,4)} {t0+11*per+tcode} {lv(c12,4)} {t0+11*per+tcode+edge} {lv(c13,4)} {t0+12*per+tcode} {lv(c13,4)} {t0+12*per+tcode+edge} {lv(c14,4)} {t0+13*per+tcode} {lv(c14,4)} {t0+13*per+tcode+edge} {lv(c15,4)} {t0+14*per+tcode} {lv(c15,4)} {t0+14*per+tcode+edge} {lv(c16,4)} {t0+15*per+tcode} {lv(c16,4)} {t0+15*per+tcode+edge} {lv(c17,4)})
vlogic5   logic5    0         pwl(0 {lv(c1,5)} {t0+0*per+tcode} {lv(c1,5)} {t0+0*per+tcode+edge} {lv(c2,5)} {t0+1*per+tcode} {lv(c2,5)} {t0+1*per+tcode+edge} {lv(c3,5)} {t0+2*per+tcode} {lv(c3,5)} {t0+2*per+tcode+edge} {lv(c4,5)} {t0+3*per+tcode} {lv(c4,5)} {t0+3*per+tcode+edge} {lv(c5,5)} {t0+4*per+tcode} {lv(c5,5)} {t0+4*per+tcode+edge} {lv(c6,5)} {t0+5*per+tcode} {lv(c6,5)} {t0+5*per+tcode+edge} {lv(c7,5)} {t0+6*per+tcode} {lv(c7,5)} {t0+6*per+tcode+edge} {lv(c8,5)} {t0+7*per+tcode} {lv(c8,5)} {t0+7*per+tcode+edge} {lv(c9,5)} {t0+8*per+tcode} {lv(c9,5)} {t0+8*per+tcode+edge} {lv(c10,5)} {t0+9*per+tcode} {lv(c10,5)} {t0+9*per+tcode+edge} {lv(c11,5)} {t0+10*per+tcode} {lv(c11,5)} {t0+10*per+tcode+edge} {lv(c12,5)} {t0+11*per+tcode} {lv(c12,5)} {t0+11*per+tcode+edge} {lv(c13,5)} {t0+12*per+tcode} {lv(c13,5)} {t0+12*per+tcode+edge} {lv(c14,5)} {t0+13*per+tcode} {lv(c14,5)} {t0+13*per+tcode+edge} {lv(c15,5)} {t0+14*per+tcode} {lv(c15,5)} {t0+14*per+tcode+edge} {lv(c16,5)} {t0+15*per+tcode} {lv(c16,5)} {t0+15*per+tcode+edge} {lv(c17,5)})
vlogic6   logic6    0         pwl(0 {lv(c1,6)} {t0+0*per+tcode} {lv(c1,6)} {t0+0*per+tcode+edge} {lv(c2,6)} {t0+1*per+tcode} {lv(c2,6)} {t0+1*per+tcode+edge} {lv(c3,6)} {t0+2*per+tcode} {lv(c3,6)} {t0+2*per+tcode+edge} {lv(c4,6)} {t0+3*per+tcode} {lv(c4,6)} {t0+3*per+tcode+edge} {lv(c5,6)} {t0+4*per+tcode} {lv(c5,6)} {t0+4*per+tcode+edge} {lv(c6,6)} {t0+5*per+tcode} {lv(c6,6)} {t0+5*per+tcode+edge} {lv(c7,6)} {t0+6*per+tcode} {lv(c7,6)} {t0+6*per+tcode+edge} {lv(c8,6)} {t0+7*per+tcode} {lv(c8,6)} {t0+7*per+tcode+edge} {lv(c9,6)} {t0+8*per+tcode} {lv(c9,6)} {t0+8*per+tcode+edge} {lv(c10,6)} {t0+9*per+tcode} {lv(c10,6)} {t0+9*per+tcode+edge} {lv(c11,6)} {t0+10*per+tcode} {lv(c11,6)} {t0+10*per+tcode+edge} {lv(c12,6)} {t0+11*per+tcode} {lv(c12,6)} {t0+11*per+tcode+edge} {lv(c13,6)} {t0+12*per+tcode} {lv(c13,6)} {t0+12*per+tcode+edge} {lv(c14,6)} {t0+13*per+tcode} {lv(c14,6)} {t0+13*per+tcode+edge} {lv(c15,6)} {t0+14*per+tcode} {lv(c15,6)} {t0+14*per+tcode+edge} {lv(c16,6)} {t0+15*per+tcode} {lv(c16,6)} {t0+15*per+tcode+edge} {lv(c17,6)})
vlogic7   logic7    0         pwl(0 {lv(c1,7)} {t0+0*per+tcode} {lv(c1,7)} {t0+0*per+tcode+edge} {lv(c2,7)} {t0+1*per+tcode} {lv(c2,7)} {t0+1*per+tcode+edge} {lv(c3,7)} {t0+2*per+tcode} {lv(c3,7)} {t0+2*per+tcode+edge} {lv(c4,7)} {t0+3*per+tcode} {lv(c4,7)} {t0+3*per+tcode+edge} {lv(c5,7)} {t0+4*per+tcode} {lv(c5,7)} {t0+4*per+tcode+edge} {lv(c6,7)} {t0+5*per+tcode} {lv(c6,7)} {t0+5*per+tcode+edge} {lv(c7,7)} {t0+6*per+tcode} {lv(c7,7)} {t0+6*per+tcode+edge} {lv(c8,7)} {t0+7*per+tcode} {lv(c8,7)} {t0+7*per+tcode+edge} {lv(c9,7)} {t0+8*per+tcode} {lv(c9,7)} {t0+8*per+tcode+edge} {lv(c10,7)} {t0+9*per+tcode} {lv(c10,7)} {t0+9*per+tcode+edge} {lv(c11,7)} {t0+10*per+tcode} {lv(c11,7)} {t0+10*per+tcode+edge} {lv(c12,7)} {t0+11*per+tcode} {lv(c12,7)} {t0+11*per+tcode+edge} {lv(c13,7)} {t0+12*per+tcode} {lv(c13,7)} {t0+12*per+tcode+edge} {lv(c14,7)} {t0+13*per+tcode} {lv(c14,7)} {t0+13*per+tcode+edge} {lv(c15,7)} {t0+14*per+tcode} {lv(c15,7)} {t0+14*per+tcode+edge} {lv(c16,7)} {t0+15*per+tcode} {lv(c16,7)} {t0+15*per+tcode+edge} {lv(c17,7)})
xbuf0     code0     logic0    vdd       0         sg13g2_buf_1
xbuf1     code1     logic1    vdd       0         sg13g2_buf_1
xbuf2     code2     logic2    vdd       0         sg13g2_buf_1
xbuf3     code3     logic3    vdd       0         sg13g2_buf_1
xbuf4     code4     logic4    vdd       0         sg13g2_buf_1
xbuf5     code5     logic5    vdd       0         sg13g2_buf_1
xbuf6     code6     logic6    vdd       0         sg13g2_buf_1
xbuf7     code7     logic7    vdd       0         sg13g2_buf_1
cw_code0  code0     0         5f
cw_code1  code1     0         5f
cw_code2  code2     0         5f
cw_code3  code3     0         5f
cw_code4  code4     0         5f
cw_code5  code5     0         5f
cw_code6  code6     0         5f
cw_code7  code7     0         5f

* ----------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------

xretime   clk       code0 code1 code2 code3 code4 code5 code6 code7
+         sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7
+         sel8  sel9  sel10 sel11 sel12 sel13 sel14 sel15
+         sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+         sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+         fine0 fine1 fine2 fine3 fine4 fine5 fine6 vcell 0 retime

* Each select drives the sel gates of one entry NAND and 2 fF of line wire
.subckt entry_load sel vdd vss
xmp_sel   vdd       sel       vdd       vdd       sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_sel   vss       sel       vss       vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw_sel    sel       vss       2f
.ends entry_load

* Each fine bit drives the interpolator's complement inverter, a PMOS and
* an NMOS enable, and 2 fF of wire, sized a little above the interpolator's
* widest bit
.subckt unit_load fine vdd vss
xmp_inv   vdd       fine      vdd       vdd       sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_inv   vss       fine      vss       vss       sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmn_en    vss       fine      vss       vss       sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_en    vdd       fine      vdd       vdd       sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
cw_fine   fine      vss       2f
.ends unit_load

xentry0   sel0  vdd 0 entry_load
xentry1   sel1  vdd 0 entry_load
xentry2   sel2  vdd 0 entry_load
xentry3   sel3  vdd 0 entry_load
xentry4   sel4  vdd 0 entry_load
xentry5   sel5  vdd 0 entry_load
xentry6   sel6  vdd 0 entry_load
xentry7   sel7  vdd 0 entry_load
xentry8   sel8  vdd 0 entry_load
xentry9   sel9  vdd 0 entry_load
xentry10  sel10 vdd 0 entry_load
xentry11  sel11 vdd 0 entry_load
xentry12  sel12 vdd 0 entry_load
xentry13  sel13 vdd 0 entry_load
xentry14  sel14 vdd 0 entry_load
xentry15  sel15 vdd 0 entry_load
xentry16  sel16 vdd 0 entry_load
xentry17  sel17 vdd 0 entry_load
xentry18  sel18 vdd 0 entry_load
xentry19  sel19 vdd 0 entry_load
xentry20  sel20 vdd 0 entry_load
xentry21  sel21 vdd 0 entry_load
xentry22  sel22 vdd 0 entry_load
xentry23  sel23 vdd 0 entry_load
xentry24  sel24 vdd 0 entry_load
xentry25  sel25 vdd 0 entry_load
xentry26  sel26 vdd 0 entry_load
xentry27  sel27 vdd 0 entry_load
xentry28  sel28 vdd 0 entry_load
xentry29  sel29 vdd 0 entry_load
xentry30  sel30 vdd 0 entry_load
xentry31  sel31 vdd 0 entry_load
xunit0    fine0 vdd 0 unit_load
xunit1    fine1 vdd 0 unit_load
xunit2    fine2 vdd 0 unit_load
xunit3    fine3 vdd 0 unit_load
xunit4    fine4 vdd 0 unit_load
xunit5    fine5 vdd 0 unit_load
xunit6    fine6 vdd 0 unit_load

.control
set num_threads=1

* ----------------------------------------------------------------------
* Results, declared before the first run so that they outlive its plot
* ----------------------------------------------------------------------

let codes = vector(18)
compose codes values 0 0 7 8 7 8 15 16 255 0 170 85 127 128 31 32 31 37
let last    = 16
let per     = 1/600e6
let t0      = 1.02e-9
let vh      = 0
let vhl     = 0
let errors  = 0
let k       = 0
let i       = 0
let j       = 0
let c       = 0
let coarse  = 0
let f       = 0
let te      = 0
let tchk    = 0
let want    = 0
let got     = 0
let t_x     = 0
let n_pts   = 0
let fine_max    = 0
let sel_max     = 0
let sel_min     = 1
let fine_up     = 0
let sel_up      = 0
let fine_down   = 0
let sel_down    = 0
let errors_mid  = -1
let power_uw    = -1
let static_uw   = -1
let clk_load_ff = -1
let lo      = 0
let hi      = 0
let mid     = 0
let n       = 0
let hold_ps  = 0
let setup_ps = 0
let buffer   = 0
let half_edge = 20e-12

* ----------------------------------------------------------------------
* Decode check and settle times
* ----------------------------------------------------------------------

* Code k is sampled by falling edge k and checked 1.55 ns after it, just
* before the next edge. The settle time of an output is its last crossing
* of half supply in that window, against the clk edge at half of vdll,
* taken at the first time point past the crossing, so to within the 10 ps
* maximum step. Edges 3 and 4 are the carries 7 to 8 and 8 to 7.
tran 10p 33n 0 10p
let vh  = v(vcell)[0]/2
let vhl = (v(vcell)[0] - drop)/2
let n_pts = length(time)
let t_hi  = time[1,n_pts-1]
let k = 2
while k le last
  let c = codes[k]
  let coarse = floor(c/8)
  let f = c - 8*coarse
  meas tran te when v(clk)=vhl fall=$&k
  let tchk = te + 1.55e-9
  let win = (t_hi ge te) * (t_hi le tchk)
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
    let above = v($out) gt vh
    let a_hi  = above[1,n_pts-1]
    let a_lo  = above[0,n_pts-2]
    let moved = abs(a_hi - a_lo) * win
    let t_x   = vecmax(moved * t_hi) - te
    if t_x gt 0
      if i lt 32
        if t_x gt sel_max
          let sel_max = t_x
        end
        let t_first = vecmax(moved * (tchk - t_hi))
        let t_first = tchk - t_first - te
        if t_first lt sel_min
          let sel_min = t_first
        end
        if k eq 3
          if t_x gt sel_up
            let sel_up = t_x
          end
        end
        if k eq 4
          if t_x gt sel_down
            let sel_down = t_x
          end
        end
      else
        if t_x gt fine_max
          let fine_max = t_x
        end
        if k eq 3
          if t_x gt fine_up
            let fine_up = t_x
          end
        end
        if k eq 4
          if t_x gt fine_down
            let fine_down = t_x
          end
        end
      end
    end
    let i = i + 1
  end
  let k = k + 1
end
let errors_mid = errors

* Power with the code changing on every edge, then with the code held
meas tran t_a when v(clk)=vhl fall=2
meas tran t_b when v(clk)=vhl fall=17
meas tran t_c when v(clk)=vhl fall=18
meas tran t_d when v(clk)=vhl fall=19
meas tran ibus   avg i(vcell) from=$&t_a to=$&t_b
meas tran iquiet avg i(vcell) from=$&t_c to=$&t_d
let power_uw  = -ibus*v(vcell)[0]*1e6
let static_uw = -iquiet*v(vcell)[0]*1e6

* Kit buffer delay from the logic flop output to the code pin
meas tran t_src when v(logic2)=vh cross=1
meas tran t_pin when v(code2)=vh cross=1
let buffer = t_pin - t_src

* Clock input load, from the charge the clock source delivers over one
* falling edge, less what its own 50 ohm passes on to nothing else
meas tran t_f when v(clk)=vhl fall=5
let t_f0 = t_f - 0.15e-9
let t_f1 = t_f + 0.25e-9
meas tran q_clk integ i(vclk) from=$&t_f0 to=$&t_f1
let clk_load_ff = abs(q_clk)/(v(vcell)[0] - drop)*1e15

* ----------------------------------------------------------------------
* Flop aperture
* ----------------------------------------------------------------------

* Bisection on the code time over the first three changes, which include
* the carry 7 to 8 and back. A pass is a run without a decode error. The
* hold side runs first. Both are times at the code pins, the hold need after
* the clk edge and the setup need before it.
let last = 4
foreach side 1 2
  if $side eq 1
    let lo = -0.4e-9
    let hi = 0.5e-9
  else
    let lo = 0.8e-9
    let hi = 1.66e-9
  end
  let n = 0
  while n lt 6
    let mid = (lo + hi)/2
    set value = "$&mid"
    alterparam tcode = $value
    reset
    tran 20p 8n 0 20p
    let vh = v(vcell)[0]/2
    let errors = 0
    let k = 2
    while k le last
      let c = codes[k]
      let coarse = floor(c/8)
      let f = c - 8*coarse
      let tchk = t0 + (k - 1)*per + 1.55e-9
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
    let hold_ps = (hi + half_edge + buffer)*1e12
  else
    let setup_ps = (per - lo - half_edge - buffer)*1e12
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let fine_settle_ps      = fine_max*1e12
let sel_settle_ps       = sel_max*1e12
let sel_first_ps        = sel_min*1e12
let fine_carry_up_ps    = fine_up*1e12
let sel_carry_up_ps     = sel_up*1e12
let fine_carry_down_ps  = fine_down*1e12
let sel_carry_down_ps   = sel_down*1e12
echo "fine_settle_ps = $&fine_settle_ps"
echo "sel_settle_ps = $&sel_settle_ps"
echo "sel_first_change_ps = $&sel_first_ps"
echo "fine_carry_up_ps = $&fine_carry_up_ps"
echo "sel_carry_up_ps = $&sel_carry_up_ps"
echo "fine_carry_down_ps = $&fine_carry_down_ps"
echo "sel_carry_down_ps = $&sel_carry_down_ps"
echo "decode_errors = $&errors_mid"
echo "hold_need_ps = $&hold_ps"
echo "setup_need_ps = $&setup_ps"
echo "power_code_each_cycle_uw = $&power_uw"
echo "power_static_code_uw = $&static_uw"
echo "clk_load_ff = $&clk_load_ff"
.endc

.end
