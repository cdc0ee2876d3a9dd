# Interpolator too slow at fine 0 at the slow corner

The first cut blended two starved ramps, one stage apart, on sixteen tri-state units. Its ramps had to last about one and a half stage delays for a monotonic blend, and their first half was pure delay, so the interpolator took 0.55 to 0.72 ns at ss_1p14V_105C and the interpolator, line input tree and entry and output NANDs 0.88 ns, against 0.35 and 0.65 ns in the architecture's budget (revision B, section 4). The line then kept fewer than two coarse steps below one period at 600 MHz, and with CK at 0.9 V common mode the fine bits had only 0.25 ns between the retime clock and the next edge at the units.

The second design drops the ramps. One head NAND of eight y NAND inputs drives both the early units and four stage copies in parallel, so the late edge trails the early one by a copy alone, and eight weighted tri-state units blend the two edges directly. Each bit's P and N halves carry their own weight (0.84 to 1.23 and 0.67 to 1.79 of a unit) because the blend current does not add linearly. Runs of benches/pi.sp on the schematic with bias and vreg in the deck give t_pi at fine 0 of 191, 263 and 365 ps at ff_1p26V_m40C, tt_1p20V_27C and ss_1p14V_105C, fine steps within 5 % of their mean on both edges, and rise-to-fall differences under 3 ps. benches/line.sp gives 605 ps at ss for the interpolator, tree, entry and output NANDs at code 0, inside the 0.65 ns budget, and the range bench gives 2.45 coarse steps spare at the low end at ss, 600 MHz.

The fine-0 delay is still 15 ps over its 0.35 ns budget at ss after these two attempts, so the window T_low − t_pi(fine 7) with CK at 0.9 V common mode is 0.27 ns, not 0.30 ns. The line code-change bench, which runs exactly that case, puts every edge within 0.16 fine steps of the old or new code's delay at ss, 600 MHz, so the window is enough for the retime built here. The miss stays listed in the pending list.
