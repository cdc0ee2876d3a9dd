# Interpolator too slow at fine 0 at the slow corner

The first cut blended two starved ramps, one stage apart, on sixteen tri-state units. Its ramps had to last about one and a half stage delays for a monotonic blend, and their first half was pure delay, so the interpolator took 0.55 to 0.72 ns at ss_1p14V_105C and the interpolator, line input tree and entry and output NANDs 0.88 ns, against 0.35 and 0.65 ns in the architecture's budget (revision B, section 4). The line then kept fewer than two coarse steps below one period at 600 MHz, and with CK at 0.9 V common mode the fine bits had only 0.25 ns between the retime clock and the next edge at the units.

The second design drops the ramps. One head NAND of eight y NAND inputs drives both the early units and four stage copies in parallel, so the late edge trails the early one by a copy alone, and eight weighted tri-state units blend the two edges directly. Each bit's P and N halves carry their own weight (0.84 to 1.23 and 0.67 to 1.79 of a unit) because the blend current does not add linearly. Runs of benches/pi.sp on the schematic with bias and vreg in the deck give t_pi at fine 0 of 191, 263 and 365 ps at ff_1p26V_m40C, tt_1p20V_27C and ss_1p14V_105C, fine steps within 5 % of their mean on both edges, and rise-to-fall differences under 3 ps. benches/line.sp gives 605 ps at ss for the interpolator, tree, entry and output NANDs at code 0, inside the 0.65 ns budget, and the range bench gives 2.45 coarse steps spare at the low end at ss, 600 MHz.

After these two attempts the fine-0 delay was still 15 ps over its 0.35 ns budget at ss, and the window T_low − t_pi(fine 7) with CK at 0.9 V common mode was 0.27 ns, not 0.30 ns.

The third attempt changes device sizes only, so the device list of the drawn layout stays as it was. Moving the output buffer's taper either way (sharp inverter 0.5 to 1.4 times, output inverter 1.3 times) gained at most 2 ps, so the taper was already near its optimum. The time was found in the head's own drain load and in the blend. The head's always-off PMOS is now 0.3 um instead of 4.8 um, its inner NMOS is twice the input, and its starving devices have 64 and 72 unit fingers instead of 32 and 48. The blend units are 1.25 times wider with unchanged weights. The head's input devices, which load rxclk, are unchanged, so its pull-up stays the slower edge. The sharp inverter's P to N ratio goes from 2 to 2.4 to even the rise and fall delays. The stage copies drive the wider late units with five P and eight N starving fingers instead of four and six, and with a y NAND about 1.25 times wider. Wider starving devices alone brought the steps back at ss but left them 1.5 to 2 % short at tt and ff.

Runs of benches/pi.sp on the schematic at 600 MHz give the figures below, with the second design's in parentheses.

| Corner | Fine 0 rise / fall (ps) | Fine 7 rise / fall (ps) | Mean step rise / fall (ps) | DNL (LSB) | Fine window (ps) |
|---|---|---|---|---|---|
| ss_1p14V_105C | 342.1 / 342.9 (364.6 / 364.2) | 515.5 / 517.2 (537.8 / 538.8) | 24.77 / 24.89 (24.75 / 24.94) | −0.044 (−0.045) | 316 (295) |
| tt_1p20V_27C | 246.7 / 245.5 (263.2 / 260.6) | 373.4 / 371.7 (389.7 / 387.2) | 18.11 / 18.02 (18.1 / 18.1) | 0.044 (−0.031) | 459 (444) |
| ff_1p26V_m40C | 178.4 / 179.7 (191.3 / 190.7) | 272.3 / 273.3 (285.0 / 284.4) | 13.42 / 13.38 (13.4 / 13.4) | −0.027 (0.039) | 560 (549) |

The fall-to-rise difference at fine 0 is 0.8, −1.2 and 1.3 ps at ss, tt and ff. The range bench at ss, 600 MHz gives a 197.9 ps coarse step, carries from (c, 7) to (c+1, 0) of 25.7 to 26.7 ps rising and 26.3 to 29.5 ps falling for coarse 1 to 30 (25.9 to 27.1 and 26.1 to 29.3 ps before), and 2.56 coarse steps spare at the low end (2.45 before). The code-change bench at ss, 600 MHz puts every edge within 0.14 fine steps of the old or new code's delay, with no extra edges. The fine-0 budget is met with 7 ps to spare, and the head's P starving device doubles in area.
