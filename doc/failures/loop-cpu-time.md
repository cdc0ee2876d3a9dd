# Transistor loop too slow for every corner

A 20-cycle slice of the transistor loop took 245 CPU seconds at ss_1p14V_105C, about 12 s a CK, with 1,300 PSP devices evaluated at every time point of a 33 ps maximum step. A run from reset through two register writes, five tracking moves at k = 0 and 40 locked cycles is about 280 CK, so about an hour a corner. Loosening reltol from 1e-3 to 3e-3 for the loop run alone cut the time by a third and moved DQ edges by 3 ps in an 8-cycle comparison, and a larger maximum step was rejected because it moved the line delay by up to 77 ps. The full run is kept at the typical corner. The slow and fast corners wait for the split run that the specification allows, with settling on models fitted at the corner and ten transistor cycles started in lock.

ngspice prints "Too many iterations without convergence" once, at the first resume after a progress stop, and then goes on from the same time point with a restarted time step. The waveform of the CI run has no gap or repeated time point there, so the run is used as it is.

The split run now covers every corner, but its transistor part runs the whole analog top from reset to about 84 CK past the restore and on for the 34 CK window, at 200 steps a CK since a 33 ps step read DQ 10 ps late. In the CI run of commit 8b571a7 the three loop runs took 2841, 2745 and 3059 CPU s at tt, ss and ff, and CI as a whole took 3950 s on 8 cores and 230.5 CPU min, against 30 min and about 120 CPU min. The case is open. The two savings in sight are one characterisation a corner and frequency shared by the loop, range and model benches, and a transistor deck that starts at the restore from a saved state of the analog top instead of running the 84 CK before it.
