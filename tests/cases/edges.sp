measurement test case, two delayed pulses and a resistive load
* ======================================================================
* edges.sp  source of the measurement test waveforms
* ======================================================================

* Pulse b trails pulse a by 120 ps, both high 37.5 % of a 1.6 ns period.
vdd  vdd 0 1.2
rl   vdd 0 1k
va   a   0 pulse(0 1.2 0.2n 50p 50p 0.55n 1.6n)
vb   b   0 pulse(0 1.2 0.32n 50p 50p 0.55n 1.6n)
ra   a   0 1k
rb   b   0 1k

.control
set num_threads=1
tran 100p 5n
set wr_vecnames
wrdata edges_named.txt v(a) v(b) i(vdd)
unset wr_vecnames
wrdata edges_plain.txt v(a) v(b) i(vdd)
.endc
.end
