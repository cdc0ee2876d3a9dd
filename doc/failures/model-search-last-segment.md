# Range search refused the fast corner at 400 MHz

The loop model (model/model_bench.py, bench model, corner ff_1p26V_m40C, budget delays) locked at 400 MHz at code 223, one fine step below the last scan segment, because the loop delay at code 224 equals the 2.5 ns period exactly. With every delay 0.1 % shorter the crossing moved to code 224 and lock_from_reset ended in search_fail.

The cause was the end-of-line rule of the search in rtl/dll_ctrl.sv, which the model copies. A crossing between bounds 224 and 240 was refused, so the search needed four coarse steps above the crossing, while the line_spare_high row asks for two and the guard band of the tracking starts at code 240.

The fix adds a top bound at code 255 to the scan, in the logic and in the model. A crossing between 224 and 240 now goes to the SAR, and only a crossing above bound 240, or none at all, raises search_fail. The scan takes one more logic cycle. tests/test_model.py checks locks at codes 224 and 239 and the fast-corner case (test_fast_line_at_400_mhz_locks).
