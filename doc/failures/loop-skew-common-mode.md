# Static skew spread over the CK common mode

`make loop-cm` at ss_1p14V_105C, 600 MHz, on the extracted interpolator (commit befee8b) gives static skew 21.72 ps with CK at 0.3 V common mode and 28.13 ps at 0.9 V, against 0.59 ps at 0.6 V in the CI run. All three settle to 17/18 with lock held, and the row static_skew (±40 ps) is met. The same runs on the schematic interpolator and the earlier loop deck (commit 8b571a7) gave 6.08 and 10.95 ps against 13.05 ps at 0.6 V, so the spread over the common mode grew from about 7 to 28 ps, which takes most of the row's margin at the ends of the range.

## Cause

Not found yet. At a fixed code the DQ − CK phase is steady over the whole window, so the loop deck does not drift. Since the loop settles on the same code at every common mode, the shift is in t_rx − t_rx', the receiver against its replica.

## Attempt

The loop deck precharges the replica driver's outputs so that they sit at their settled levels when the first edge arrives. The levels were centred on 0.6 V whatever the deck's common mode, so they are now centred on the deck's own (model/loop_bench.py). The runs at 0.3 and 0.9 V moved by under 0.1 ps (21.71 and 28.10 ps before), so that was not the cause.

Not tried yet: benches/rxdrv.sp at the three common modes with the extracted interpolator as the receiver's load, and gate copies on fbclk that match the head's input pair (the analog top carries 0.6 um and 0.5 um copies against the head's 4.8 um and 4 um).
