# Tracking held a half-period point with lock high

The tracking rule of rtl/dll_ctrl.sv, copied by model/controller.py, moved c when both votes of a pair agreed and held it on any split vote. A split with c late and c + 1 early is not the one-period point but a point where the loop delay is 0.5 T or 1.5 T from the detector's view, and DQ then leaves half a period off CK. The logic bench (tb/logic_bench.py, tt line) was run on that logic and failed four cases. Locked at code 117 at 400 MHz and then clocked at 600 MHz, the loop held code 117 (1.5 T) with lock high and no loss of lock. Restored at code 34 at 400 MHz (0.5 T), it asserted lock at its first split vote and held there.

Neither move direction is safe from such a point, because down from 0.5 T leads to the end of the line and up from 1.5 T leads to the 2 T harmonic. The fix, in the logic and in the model, counts inverted split votes instead. Only c early with c + 1 late is a lock split. Four inverted splits in a row drop lock, cancel a pending lock after a restore and raise loss of lock, and with auto_relock set the search restarts. Four were chosen so that detector noise at the true lock point, which can flip both votes of a pair, does not trip the rule. A lock split, a move or an agreeing vote at the end of the code range clears the count.

With the fix the four cases pass. Without auto_relock, loss of lock rises 520 CK after the frequency step and 408 CK after the restore (k = 3), and c stays where it was. With auto_relock the search relocks at one period (codes 61 and 117). The noisy-vote case (delay noise of half a fine step rms at the lock point, both codes flipping in about 14 % of their reads, 4096 logic cycles at k = 0) keeps lock with no loss of lock.
