# No clean time for a code change at ss and 600 MHz

The first cut of benches/line_code.sp drove the interpolator and line from ideal code sources at chosen times after linein fell, and found no clean time at ss_1p14V_105C and 600 MHz. An early change, 131 ps after linein fell, moved every falling output edge launched just before it 29 ps early, more than the 23 ps fine step, because the old sel fell before the 130 ps input tree had dropped the clock at the old entry NAND. A late change, 330 ps after linein fell, moved the next rising edge 16 ps early, because that edge entered the interpolator only 109 ps after linein fell and the fine bits switched while it was inside. A copy of the bench with the change 648 ps after linein fell, about where the first retime settled, put the first edge after a carry up 190 ps late and the one after a carry down 83 ps early. At tt_1p20V_27C the two effects gave 16 and 14 ps against a 17 ps fine step.

## 1. Fix

Three changes remove the miss. Retime now switches the fine bits about 0.15 ns after linein falls at ss and the selects about 0.48 ns after it, which puts each inside its own window (retime: outputs settled late at the slow corner). The interpolator at fine 0 is faster, so the fine window at ss, 600 MHz and 0.9 V CK common mode is 288 ps. The bench now runs rx, pi, line, retime, dqdrv, bias and vreg on a running clock, with the code from the logic's kit flop and buffer timing, so the change lands where the logic puts it.

## 2. Results

The code-change bench gives the figures below on the schematic, with CK at 0.9 V common mode. Each run makes a carry up from (3, 7) to (4, 0) and a carry down back, one at the earliest and one at the latest logic output time, and judges every DQ and line output edge against the nearer of the two codes' steady delays.

| Corner | CK | Fine window | Fine bits after linein | Selects after linein | Fine step | Worst edge error | Extra or missing edges |
|---|---|---|---|---|---|---|---|
| ss_1p14V_105C | 600 MHz | 289 ps | 148 ps | 479 ps | 24.3 ps | 3.9 ps (0.16 step) | 0 |
| ss_1p14V_105C | 400 MHz | 706 ps | 149 ps | 479 ps | 24.6 ps | 1.9 ps (0.08 step) | 0 |
| tt_1p20V_27C | 600 MHz | 451 ps | 105 ps | 345 ps | 16.9 ps | 2.0 ps (0.12 step) | 0 |
| tt_1p20V_27C | 400 MHz | 867 ps | 105 ps | 345 ps | 16.9 ps | 1.1 ps (0.07 step) | 0 |
| ff_1p26V_m40C | 600 MHz | 553 ps | 76 ps | 250 ps | 11.6 ps | 0.9 ps (0.08 step) | 0 |
| ff_1p26V_m40C | 400 MHz | 970 ps | 76 ps | 250 ps | 11.7 ps | 0.9 ps (0.08 step) | 0 |

The code reaches retime 226 to 787 ps after the linein fall before it, and the retime aperture lies 76 to 420 ps before an edge, so every change is taken whole by the next edge. With the first interpolator the same bench found the fine window at ss and 600 MHz negative, 52 ps with vdll from a source at vdd - 70 mV and 18 ps with vreg, and worst edge errors of 0.26 and 0.31 step, so that case passed without a window and is not evidence of one.

## 3. Run time

The bench costs 170 to 200 CPU seconds a point at 600 MHz and 200 to 260 at 400 MHz, about 20 CPU minutes for the six points, against about 2 minutes a point planned. It simulates six CK pairs at a 6 ps maximum step, the step that keeps the edges within 0.4 ps of a 1 ps run, and vreg's load step after the clock starts makes the steady delays drift by 3 to 5 ps a period at ss, so the drift is fitted from two steady pairs rather than waited out. A longer step or fewer pairs trades that resolution or that fit away.
