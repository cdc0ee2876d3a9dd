# Receiver delay follows the supply at mid common mode

The supply-jitter budget counts on an rx delay sensitivity of about -1 times dV/V. The first complete rx gave -1.74 in benches/rxdrv.sp at tt_1p20V_27C with cm = 0.6 (delay read at vdd plus and minus 20 mV). At cm = 0.6 both tails sit in triode, and the PMOS tail sees a drain-source voltage of vdd minus the common mode minus the pair's gate-source voltage, so the PMOS pair current rises with vdd even though pbias holds the tail gate. Two inverter stages after the summing nodes added their own -2 behaviour. One inverter stage was removed (out and outb are now driven straight from the summing nodes) and the pairs were widened for headroom. The same bench then gave -0.7 to -1.6 at tt, but -1.80 at ss_1p14V_105C with cm = 0.6, which is 9.8 ps peak to peak for 20 mV peak ripple against the 9 ps allocation.

A second attempt widened the PMOS pair from 16 to 32 um and the PMOS tail from 120 to 180 um on a scratch copy at ss_1p14V_105C with cm = 0.6. The delay step for 40 mV on the receiver's own supply stayed at 13.5 ps in every case, so the tails are not what sets it. The output inverters, which switch where the supply puts their threshold on slow summing-node edges, carry most of it.

The followers added against the duty error (see the note on the receiver duty cycle) lengthened the delay by 9 ps at ss. The present cell gives -1.90 at ss_1p14V_105C with cm = 0.6, 11.0 ps peak to peak for 20 mV peak ripple, and -0.64 to -1.55 at tt. The case is open after two attempts. A differential output stage whose switching point does not follow vdd, or output inverters starved from the bias, would cure it at some delay.
