# First coarse step of the line longer than the others

To save the delay of one stage at code 0, entry 0 drives the line's output NAND directly, and codes 8 and up start their edge in a stage. The step from code 7 to code 8 then holds one stage and the difference between entry 0 and a stage entry, not one stage alone. benches/duty_path.sp at ss_1p14V_105C and 600 MHz (schematic) gives a forward delay of 1342.6 ps at code 7 and 1444.6 ps at code 8, a step of 102 ps against a fine step of 24 ps, while code 15 to 16 steps by 24.1 ps. The range bench at every corner shows the same step as its largest fine step (52 ps at ff, 70 ps at tt, 101 ps at ss). The code stays monotonic.

The loop never tracks across it at the three corners, since the lock code is 16 or more everywhere (17 at ss, 600 MHz, where the low end is shortest). A lock code of 7 would dither DQ by about 100 ps p-p at ss. The case is open. An entry 0 sized and loaded like a stage entry, followed by a dummy stage ahead of the output NAND, would even out the step at the cost of one stage at code 0, which the low end at ss cannot spare today.
