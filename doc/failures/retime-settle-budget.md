# retime: outputs settle late at the slow corner

The first cut of retime used kit x1 gates after sg13g2_dfrbp_1 flops clocked through an sg13g2_inv_2, and a scratch deck at ss_1p14V_105C on the schematic gave 760 ps from the falling clk edge to the last select of the carry from code 7 to 8, against a budget of 500 ps. The kit flop alone brings Q_N out about 300 ps after the edge at ss and Q about 400 ps, and the coarse decoder then needs two gates, the second of which hangs on a predecode line with eight selects and the strip wire. The flops are now sg13g2_dfrbp_2 behind an sg13g2_inv_4, the decoder gates are sized transistor gates, fine3 is the Q output of its flop, and the late predecode line drives the pmos next to the select output. With these changes benches/retime.sp gives 652 ps at ss_1p14V_105C, 474 ps at tt_1p20V_27C and 346 ps at ff_1p26V_m40C on the schematic, so the ss budget is still missed by 150 ps. The outputs still settle 180 ps before the end of the 833 ps low phase at 600 MHz. Scratch decks at ss showed that the gap cannot be closed by sizing alone: without any wire load the carry step still takes 534 ps, and predecoding ahead of fifteen flops gives 567 ps at about twice the clock power. The budget row stays open until the architecture either accepts about 0.65 ns at ss or changes the retime structure.
