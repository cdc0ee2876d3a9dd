# Delay at code 0 too long for the low end at ss

The budget gives 0.17, 0.26 and 0.44 ns at ff, tt and ss for the interpolator at fine 0, the line input tree and one stage. benches/line.sp gives a code 0 delay from the interpolator input to the line output of 495 ps at ff_1p26V_m40C, 645 ps at tt_1p20V_27C and 882 ps at ss_1p14V_105C. With the budgeted 0.58 ns for rx and the replica driver at ss, 600 MHz leaves 1.09 ns for the interpolator and line, so the low end keeps only 1.1 coarse steps of 184 ps against the 2 the range asks. The interpolator alone takes about 0.55 ns at ss, since the blend needs ramps of at least 1.5 stage delays, whose first half is pure delay, behind a head NAND that keeps the early and late edges alike, and the line adds a two-level input tree, the entry NAND and the output NAND. The first cut gave 716 ps at tt in the same bench. The line now ends in a sized output NAND without an inverter, the stage copy and ramp drivers were matched, and the tree and interpolator output were upsized. The high end has ample room (code 255 is 3.83 ns at ff), so the low end at ss is the open case. Closing it needs about 0.16 ns at ss, from a faster ramp driver or a shorter rx and replica driver path.

Fix: the interpolator was redesigned around a single head node and weighted blend units (see the note on the interpolator's fine-0 delay). benches/line.sp now gives 605 ps at ss_1p14V_105C for the same path at code 0, and the range bench at that corner gives 2.45 coarse steps spare at the low end at ss, 600 MHz, on the schematic.
