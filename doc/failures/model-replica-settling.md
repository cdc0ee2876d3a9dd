# Replica outputs unsettled in a short run

The replica driver couples its outputs to the CK common mode through capacitors and 50 kohm resistors, which settle with a time constant of about 11 ns. Started from the operating point, where both outputs sit at the common mode, the first rising replica edge of a short deck crosses at its very start, and 33 CK into a code sweep at ss_1p14V_105C and 600 MHz the middle of the differential still lay 68 mV off. A run long enough to settle costs about 60 ns of the whole path.

## First attempt: precharge from one time constant and a corrected crossing

The block decks started repp and repn from the levels that the reference run measured, its step at the first edge and its decay time constant, raised by the decay until the first dllclk edge. That left -20 to -45 mV of offset at the measured edge, so the measurement also corrected each crossing by the offset over the slope, the offset being read from the plateaus before the two crossings of a cycle. Two runs of different maximum step then agreed within 0.1 ps on t_repdrv, but the loop model read the replica path 4 to 5 ps longer than the transistor loop did (see the note on the loop after the redraw).

A static run at code 8 over 40 CK (tt_1p20V_27C, ss_1p14V_105C and ff_1p26V_m40C, 600 MHz, pi extracted) showed why. Each output started about 20 mV off its settled level, because the step read at an eighth of a CK after the first crossing still held a fast kick of about 30 mV from rx' and the driver's cross-couple, and the decay read on it was 9.5 ns at tt against 11.7 ns. dllclk to fbclk read 8.6, 9.7 and 7.8 ps long on the first edge and 1.8, 2.6 and 1.1 ps long on the eleventh, where the main run read it. The corrected crossing took off less than half of that, since rx' is slower on an offset input than the shift of its crossing accounts for, and the plateau estimate reads 3 to 5 mV on a pair that has settled.

## Fix: settled start levels

The network is linear with a single pole, so a run started off its settled state carries a residual that decays from t = 0 with one time constant, and on each leg the mean over a whole cycle is the residual alone, whatever the duty. The reference run now starts the outputs 0.17 V from the common mode and goes on for three dllclk cycles. The mean of each leg over the second and third cycle gives the residual at t = 0, the droop of the plateaus after the kick gives the time constant, and the precharge less the residual, decayed to the first edge, gives each output's settled level before a rising edge (model/characterise.py, settled_replica). Every later deck starts the outputs at those levels, raised by the decay until its own first dllclk edge. A run at code 8 started so stayed within 0.3 ps of its settled replica path from the second edge on.

Every code change moves one dllclk edge against the other once, which leaves the outputs a residual of their swing times the move over the time constant. In the main run the fine steps to code 7 and the carry to code 8 left 4.5 mV on each leg and read the path 1.8 ps short at tt. The main run therefore starts at code 8 and reads the replica on its second edge, before any code change, and the plateau correction is gone. The range bench prints the mean differential over the cycle before that edge (replica_offset_mv), 0.33, -0.96 and -0.59 mV at tt, ss and ff.

## Check

`make replica-check` runs the range bench at every corner with two static runs of 22 CK, at code 8 and at the characterisation's lock code, whose outputs start at the fixed 0.17 V, and compares dllclk to fbclk on their last edge with the characterisation's (pi extracted, 600 MHz, the cells of this change). Both agree within 1 ps at every corner.

| Corner | Characterisation | 22 CK at code 8 | Difference | 22 CK at the lock code | Difference |
|---|---|---|---|---|---|
| tt_1p20V_27C | 409.71 ps | 410.00 ps | −0.29 ps | 410.59 ps (code 43) | −0.88 ps |
| ss_1p14V_105C | 557.42 ps | 557.35 ps | +0.07 ps | 557.32 ps (code 17) | +0.10 ps |
| ff_1p26V_m40C | 315.32 ps | 315.85 ps | −0.53 ps | 316.16 ps (code 76) | −0.84 ps |

The longer path at the lock code comes from the line's output edge, not from settling, and code 8 stands for it in the model. With the settled levels but the replica still read after the fine steps, the same comparison gave −1.76 ps at tt.
