# Ramp skew read after loss of lock

The model bench (model/model_bench.py, bench model) ran the temperature ramp from −40 to 105 °C only, after a lock at −40 °C, and returned the extremes of the 32-CK skew mean over every window of the ramp. Loss of lock was printed but judged by no row, and the windows after it counted like any other. A ramp that lost lock could then pass both skew rows. At ss_1p14V_105C and 600 MHz the reverse ramp, from lock at 105 °C on code 17, loses lock at 62.5 °C when c enters the guard band at code 15, and the design review (round 3, finding C3) found its extremes over all windows at −15.4 and +20.2 ps, inside ±60 ps. The forward ramp gave no figure at all, because the search fails at −40 °C.

The ramp now runs in both directions at both update intervals, each from lock from reset at its first temperature. A 32-CK window counts only if lock is high in each of its four logic cycles. Every fall of lock during the ramp counts as a loss, and so does a failed lock at the first temperature, which gives that ramp no window. The sum over the four ramps is the figure ramp_lock_losses, judged by the row ramp_lock. The skew rows get a figure only when every ramp has a locked window, and each ramp prints its own losses, first loss temperature, code range and skew.

On the parameters of run ss_1p14V_105C (model bench under signoff, 600 MHz), the reverse ramp at k = 3 and at k = 7 loses lock at 62.5 °C. Its 159,337 locked windows give −20.63 and +20.18 ps, and all of its windows together give −30.29 and +20.18 ps, because c runs on to code 11 after the loss. The two forward ramps end in search_fail at −40 °C, where the crossing lies at code 11, so ramp_lock_losses is 4 and neither skew row has a figure. The cause is the slow corner's loop delay over temperature, for which see the failure note on the bias temperature coefficient. Code 16 gives 1621.9 ps at 105 °C and 1783.0 ps at −40 °C against a period of 1666.7 ps, so the crossing falls from code 17 to code 11. tests/test_model.py holds a ramp that loses lock on a synthetic line whose crossing runs into the guard band, with a replica mismatch that grows to 200 ps after the loss. Its skew figures stay within ±30 ps, and a window read after the loss would show more than 150 ps.
