# Transistor loop too slow for every corner

A 20-cycle slice of the transistor loop took 245 CPU seconds at ss_1p14V_105C, about 12 s a CK, with 1,300 PSP devices evaluated at every time point of a 33 ps maximum step. A run from reset through two register writes, five tracking moves at k = 0 and 40 locked cycles is about 280 CK, so about an hour a corner. Loosening reltol from 1e-3 to 3e-3 for the loop run alone cut the time by a third and moved DQ edges by 3 ps in an 8-cycle comparison, and a larger maximum step was rejected because it moved the line delay by up to 77 ps. The full run is kept at the typical corner. The slow and fast corners wait for the split run that the specification allows, with settling on models fitted at the corner and ten transistor cycles started in lock.

ngspice prints "Too many iterations without convergence" once, at the first resume after a progress stop, and then goes on from the same time point with a restarted time step. The waveform of the CI run has no gap or repeated time point there, so the run is used as it is.

The split run now covers every corner, and its transistor part first ran the whole analog top from reset to about 84 CK past the restore and on for the 34 CK window, at 200 steps a CK since a 33 ps step read DQ 10 ps late. In the CI run of commit 8b571a7 the three loop runs took 2841, 2745 and 3059 CPU s at tt, ss and ff, and CI as a whole took 3950 s on 8 cores and 230.5 CPU min, against 30 min and about 120 CPU min.

The 80 CK before the restore carried the register writes, which wait on the divider's clock, and the start of the regulator. A deck that only wrote the restore sooner did not settle: at tt, with the restore applied 12 CK after the start, DQ's phase error at code 41 moved from −17.3 to +1.5 ps over the next 12 CK and was still 20 ps off its settled −27 ps after 30 CK, because the regulator starts from the operating point of a line at rest and needs about 200 ns to take up the running load. The old deck showed the same excursion of about 19 ps at code 0 in its first 100 ns. The deck now starts the regulator at the load that the characterisation measured and the replica driver's outputs at their settled levels, and the register port stand-in clocks the logic with CK while the divider is held in reset. At tt DQ then stayed between −807.1 and −806.1 ps at code 0, and moved from −31.4 to −29.1 ps over the first 12 CK at code 41.

With the restore applied 12 CK after the start and the divider released 8 CK later, the loop benches of this change (runs loop_tt_1p20V_27C, loop_ss_1p14V_105C and loop_ff_1p26V_m40C, schematic) took 1842, 1764 and 1933 CPU s at tt, ss and ff, a third less than before. Their figures moved by less than 3 ps (static skew 16.03, 13.05 and 13.46 ps, against 14.58, 10.42 and 13.23 ps), and the code sequences, the settling time and the model's agreement are unchanged. The remaining cost is the 120 CK from the restore through the two moves, the first split vote and the 32 CK window, at about 13 CPU s a CK, and three such runs stay well over the CPU that CI aims at.

In the CI run of commit 2255b1d the three loop benches took 1972, 2022 and 2109 CPU s with the same figures, and CI as a whole took 2735 s on 8 cores and 172.2 CPU min. The case stays open until a run fits the 30 minutes and the CPU that CI aims at.

The transistor part now restores one fine step off the settling run's code, where the slewing tracker settles with a single move and a split (lock 56 CK after the restore, against 96 CK from two steps, whose slew overshoots and returns). The register port stand-in boots the logic on a clock four times CK that stops after 6 CK, since each of its edges is a breakpoint that restarts the time step (with the clock left running the tt run took 27,180 time points for 95 CK, 286 a CK). The deck runs at 150 steps a CK, the characterisation's main, detector and timing decks run side by side, and the interpolator's extracted netlist has 246 devices instead of 484. In the CI run of commit bf64c43 the loop benches took 1536, 806 and 1257 CPU s at tt, ss and ff, and CI as a whole 1635 s on 8 cores and 135.8 CPU min. The ss run is short because its restore met a split at once (see the failure note on the redraw), and the tt run longer because it slewed past the model's code.

The next CI run of the same tree (commit d01f325) took 1855 s and 142.6 CPU min, with the tt loop run at 1751 CPU s and the same figures, because the tests and the interpolator's sign-off ran beside a DLL sign-off that used every core, and the oversubscribed cores slowed the tt run that sets CI's wall time. .ci/run now gives the tests and the interpolator's sign-off a core each and the DLL's sign-off the rest (at least two), and the run of commit 969af66 took 1639 s and 130.9 CPU min.
