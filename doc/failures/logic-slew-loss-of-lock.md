# Slew limit reached the clock-change target with no margin

The tracker follows a fast step with a slew. Two agreeing vote pairs in a row start it, c then steps one fine step every logic cycle on the pipelined vote until the vote turns, and 24 steps drop lock, which lets a −60 mV supply step through and stops a clock change. The first cycle of a slew carries the vote of c from before the slew, so c does not move on it while the applied code does.

The first version counted only the moves of c. The model's controller (tb/plant.py, run_schedule, tt, ss and ff lines, 400 to 600 MHz and back, rxclk duty 48.8, 50 and 51.2 %, k = 0, 1, 3 and 7, the change placed at each of 16 logic cycles after lock) dropped lock at most 256 CK after the change, against a target of 256 CK. The worst case was 400 to 600 MHz at 51.2 % duty at tt and ff, where the loop slews down. There the pair that straddles the change reads as a lock split and costs a pair before the two agreeing pairs.

The slew now counts every one of its cycles, the first included, so the 24th count comes one cycle earlier. Over the same runs loss of lock comes at most 248 CK after the change, and relock with auto_relock at most 256 CK after the loss of lock. The longest slew of the supply step at tt counts 20 cycles at 400 MHz (a step of 277.5 ps, 18.5 codes) and 14 at 600 MHz (185 ps, 12.3 codes), and skew is back within ±40 ps 184 CK after the step at worst. The logic bench runs the slowest phase of each case on the logic and compares every loss of lock and relock with the model, cycle for cycle.

The targets are set at tt. The same step at the other corners of the bench's plants, at k = 3 over 16 phases in each direction, gives these figures. At ss and 600 MHz the loop locks at code 21, and the longer delay moves the crossing 7.8 codes down into the guard band, so 16 of 32 runs drop lock there. At ff on the plant's 75 ps coarse step (9.4 ps fine step) the step at 400 MHz is 29.6 codes and every run trips the slew limit. With the fine step that the drawn interpolator gives at ff (13.2 ps) it is 21.1 codes, and the longest slew counts 22.
