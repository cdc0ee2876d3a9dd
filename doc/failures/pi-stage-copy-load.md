# Interpolator late input trailed by more than one stage

In the first cut of the interpolator, an instrumented run of benches/line.sp at tt_1p20V_27C put the late ramp 216 ps behind the early ramp, while a line stage took 152 ps. The stage copy drove both its ramp driver and a dummy input, and its input came from a plain inverter with a fast edge, so neither its load nor its input slope matched a line stage. The fine code then spanned 1.4 coarse steps, and the step from (c, 7) to (c+1, 0) would have gone backwards. Two equal starved head NANDs now take the input, one feeding the stage copy and one the early ramp driver, and each ramp driver is a starved NAND with the input devices of an x NAND. Each node then sees the load and the edge rate of a line y node. The same run now gives 136 ps against a 137 ps line stage at tt and 182 ps against 184 ps at ss.
