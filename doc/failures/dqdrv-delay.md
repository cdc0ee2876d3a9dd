# DQ driver slower than its first-cut delay

The first dqdrv tapered 1/2, 3/6, 8/16 and 24/48 um (NMOS/PMOS) and gave t_dqdrv = 228 ps in benches/rxdrv.sp at tt_1p20V_27C against 200 ps. Each stage took about 50 ps, close to the kit's FO4 delay, so four stages at a fan-out of three to four cannot reach 200 ps. The taper is now 1.5/3, 5/10, 15/30 and 45/90 um, which gives 210 ps at tt and 292 ps at ss_1p14V_105C for 1.33 mW. At ff_1p26V_m40C it is 154 ps against 130 ps. A slower driver at ff only lowers the delay the line must add, so the range is not hurt.
