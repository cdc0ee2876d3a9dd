# Line and interpolator delay follow the supply like plain CMOS

The stages and the interpolator are meant to be starved lightly from pbias and nbias to a delay sensitivity within plus or minus 0.5. benches/line.sp at code (5, 3) gives -1.97 at tt_1p20V_27C, -2.19 at ss_1p14V_105C and -1.62 at ff_1p26V_m40C, about what plain CMOS gives. A NAND pair of minimum devices already takes about 100 ps at tt unstarved, so the stage delay of 120 to 190 ps leaves the starving device in charge of only part of each edge. Scratch chains of stages showed the trade at tt: 124 ps gave -2.1, 210 ps gave -1.0, and even a single gate starved to 180 ps from a step input gave only -0.3, not the +1 expected, because the starved current itself rises with its drain voltage and the input threshold moves with the supply. Self-cascode starving devices and starving next to the output were no better. At ss and 600 MHz this puts pi and line near 1.1 ns times 3.5 % times 2.2, about 85 ps peak to peak, against a 19 ps allocation. The case is open. A stage supply held by a source follower from a reference, or a starving current that falls with vdd, is needed to reach the allocation.

Fix: the interpolator and line now run on vdll from the regulator (cells/vreg.spice), 62 to 82 mV below vdd, with a starving bias referenced to vdll. The psij bench at ss_1p14V_105C, 600 MHz, with bias and vreg in the deck, gives 43.85 ps p-p for 20 mV at 10 MHz against the 80 ps row (psij bench, schematic).
