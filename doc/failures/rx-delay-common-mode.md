# Receiver slow at the ends of the common-mode range

With 160 uA tails, the first rx gave t_rx = 206 ps at cm = 0.3 and 164 ps at cm = 0.9 in benches/rxdrv.sp at tt_1p20V_27C, against 150 ps. At either end only one input pair works, so only half of the tail current moves the summing nodes. The tails are now 24 times the pbias diode and 28 times the nbias diode, which gives 160, 124 and 158 ps at cm = 0.3, 0.6 and 0.9 at tt for 0.91 mW at cm = 0.6. At ff_1p26V_m40C the ends stay at 146 and 136 ps against 100 ps. A slower replica path at ff only lowers the delay the line must add, so the range at the binding corners is not hurt, and at ss_1p14V_105C the rx stays under 190 ps against 250 ps.
