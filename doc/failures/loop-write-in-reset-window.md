# Loop bench restore write lost after reset

The first transistor loop run at tt_1p20V_27C (model/loop_bench.py) released rst_n at 15 ns and wrote OVERRIDE at 40 ns. The logic takes no request in its first three cycles after reset, so that a request standing across reset is not replayed, and the write fell inside that window. Restore then started tracking from the reset value of OVERRIDE, code 0, about thirty fine steps from lock, and the run passed its 55-minute limit without locking. The controller stand-in now releases rst_n at 5 ns and writes at 50 and 100 ns, after the window and after the first acknowledge, and the run prints its progress every 40 CK so that a stalled approach shows in the log.
