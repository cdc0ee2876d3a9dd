# Regulator slow to recover when the clock starts

In the first complete vreg, the lag network of the error amplifier was 7 kohm and 20 pF and the amplifier ran on 60 uA. When CK started from rest, the load on vdll stepped from about 25 uA to 260 uA. A 300 ns slice of the regulator deck at ss_1p14V_105C, with pi and line running at 600 MHz, showed vdll at 1.042, 1.051 and 1.057 V after 100, 200 and 300 ns, still rising by 6 mV every 100 ns towards about 1.066 V. The loop crossed over at 5 MHz, and with the lag zero at 1.2 MHz a fifth of the error was left to the integrator, which removed it with a time constant near 150 ns. Such a tail moves the line's delay through the whole window of a supply-jitter run. The amplifier now runs on 80 uA with 11 kohm and 4 pF, which puts the crossover near 8 MHz with 62 degrees of phase margin and the lag zero near 3.5 MHz. The same bench now shows a dip of 13 mV, and vdll is back within 1 mV of its level about 200 ns after CK starts. The 10 MHz ripple ratio stays at 0.10.
