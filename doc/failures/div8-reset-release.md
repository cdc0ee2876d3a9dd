# div8: first edge off the clock grid after reset release

In the first div8, rstb cleared every stage's output reset at once, whatever the level of clk. While clk was high the first stage had already evaluated, so its output rose as soon as the reset let go, and the divider's output followed without any clk edge. The release sweep of benches/div8.sp (rstb released at 16 points over one clk period, schematic, 600 MHz) showed it at every corner. At tt_1p20V_27C the 7 releases inside the high phase gave a first clk_logic rise 109 to 743 ps after its place on the grid, none of them launched by a clk edge after the release, with the first pulse down to 0.888 of the later ones. A release just before the rising edge raced the input latch and came 13 ps late. At ss_1p14V_105C the same releases gave 117 to 900 ps and a first pulse of 0.864, and six releases in the low phase came 10 to 22 ps late, 13 bad releases of 16. At ff_1p26V_m40C there were 8 bad releases, from 10 to 734 ps off. At 400 MHz the worst were 1100, 1111 and 1094 ps at tt, ss and ff.

The stages are now held by a hold signal that may only fall while clk is high. Each stage's input latch takes the NOR of its state and hold, so while hold is high y stays precharged and out stays low, and a release while clk is high changes nothing until the next low phase. hold comes from a latch that rstb sets at once and that clk clears only in its high phase. The first edge then comes one steady clk-to-out delay after the first or second clk rise after the release. Three details of the fix were found on the way, each in the same sweep.

- With the hold PMOS at the top of the input stack, its channel charged on release and coupled into the floating output of the next stage, which rose to 0.35 V (out to 0.15 V), and the first edge came 24 ps early at tt. The hold PMOS now sits next to x, where the stack above it is already at vdd in reset.
- The node between the output stage's two PMOS devices drifted to 1.10 V in reset at ss and was still at 0.53 V one period after release, against 0.37 V before a steady rise of out. Its extra charge made the first edge up to 13 ps early for a release late in the high phase. The reset PMOS now sits on the vdd side, which holds that node at vdd in reset and in operation. This also shortened the clk-to-out delay at 600 MHz from 427 to 379 ps at tt, 593 to 525 ps at ss and 307 to 270 ps at ff.
- With the keeper on the node that drives the six stage gates, a release about 200 ps before the falling clk edge left hold at 0.55 V through the whole low phase at ss. A bisection on the release time found first edges up to 716 ps late over a window of at least 1.8 ps. The latch node now carries only its own devices and a minimum keeper, and an inverter drives the stages. The same bisection then found a late edge (164 ps) only inside a window narrower than 40 fs, at the resolution of the run.

After the fix the sweep gives no bad release at any corner. The worst first-edge offset from the grid is −6.0, −6.2 and −2.2 ps at tt, ss and ff at 600 MHz (−2.8, −5.9 and −2.6 ps at 400 MHz), the first pulse is at least 0.9996 of the later ones, and out stays below 0.001 of the supply before the launching edge. The latch adds one 0.42 um NMOS gate on clk, which the analog top's replica dummy on fbclk_b copies. Edge times in the sweep moved by up to 10 ps with the release time at the default reltol, so the bench runs at reltol=1e-4.
