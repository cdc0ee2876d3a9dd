# No clean time for a code change at ss and 600 MHz

benches/line_code.sp changes the code from (c, 7) to (c+1, 0) and back, and sel alone, at an early and a late time after linein falls, and no run shows an extra or runt edge. At ss_1p14V_105C the early change, 131 ps after linein falls, brought every output falling edge launched just before a change 29 ps early, more than the 23 ps fine step, because the old sel fell before the 130 ps input tree had dropped the clock at the old entry NAND. The late change, 330 ps after linein falls, keeps those edges in place but moves the next rising edge 16 ps early, since that edge reaches the interpolator only 109 ps after linein falls (half a period minus the interpolator delay) and the fine bits switch while it is inside. At tt_1p20V_27C the two effects give 16 and 14 ps against a 17 ps fine step, and ff_1p26V_m40C has room for both (6.7 and 2.3 ps against 13 ps). A scratch copy of the bench with the change 648 ps after linein falls at ss, about where retime now settles there, put the first edge after the carry up 190 ps late and the one after the carry down 83 ps early, because the interpolator took that edge with the old fine code and the line with the new sel. The cells are unchanged. Driving the fine bits from a clock that leads linein by the interpolator delay, and sel from linein after the tree delay, would give each its own window.
