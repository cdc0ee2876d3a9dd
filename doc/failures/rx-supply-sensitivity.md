# Receiver delay follows the supply at mid common mode

The supply-jitter budget counts on an rx delay sensitivity of about -1 times dV/V. The first complete rx gave -1.74 in benches/rxdrv.sp at tt_1p20V_27C with cm = 0.6 (delay read at vdd plus and minus 20 mV). At cm = 0.6 both tails sit in triode, and the PMOS tail sees a drain-source voltage of vdd minus the common mode minus the pair's gate-source voltage, so the PMOS pair current rises with vdd even though pbias holds the tail gate. Two inverter stages after the summing nodes added their own -2 behaviour. One inverter stage was removed (out and outb are now driven straight from the summing nodes) and the pairs were widened for headroom. The same bench now gives -0.7 to -1.6 at tt, but -1.80 at ss_1p14V_105C with cm = 0.6, which is 9.8 ps peak to peak for 20 mV peak ripple against the 9 ps allocation. That case is still open. A PMOS pair that keeps its tail in saturation at mid common mode would cure it.
