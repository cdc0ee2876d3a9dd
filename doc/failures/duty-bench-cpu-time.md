# Duty bench over its CPU aim

The duty bench (`model/duty_bench.py`) runs rx, the extracted interpolator, the line and the DQ driver at the corner's lock code on bias and vreg, once for each of ten mismatch samples at three corners, and its fault runs the same thirty samples again. It was planned at 10 CPU s a run, 10 CPU minutes for the row and its fault together. The main run of a sample is one ngspice process of about 860 PSP devices. The kit draws each device's mismatch as the deck is read, in the order of the instances, so the load run and the main run of a sample must share a process or an order.

## 1. What a run costs

A first bench built as `benches/duty_path.sp` is, with a load run, an alterparam and reset, and a main run of 8 CK at a 4 ps maximum step, took 102 CPU s for one sample at tt_1p20V_27C (run t1). Its cost splits as follows, measured on that deck and its variants.

| Part | Cost |
|---|---|
| Reading the kit's models and expanding the deck | about 2 s a process, paid again at every reset |
| Operating point from no guess | plain Newton fails, dynamic gmin stepping takes 585 to 708 iterations |
| Time point | about 3.7 Newton iterations |
| Newton iteration | 6.5 ms alone, 10 to 12 ms beside six other ngspice runs |

With the characterisation's options (gminsteps=0) source stepping fails as well, and its fallback, the transient operating point, left the regulator on its second solution near 0.90 V. In run t1 that happened in the load run of both samples and in the main run of sample 1, whose vdll sat 280 mV below vdd. The bench now keeps gmin stepping.

## 2. Step and length

The next table gives DQ's duty from runs of one sample at several maximum steps, as differences from a 4 ps run of the same sample, in %.

| Maximum step | tt, sample 2 | ss, sample 3 | ff, sample 1 | ff, sample 2 |
|---|---|---|---|---|
| 16 ps | +0.005 | | −0.002 | +0.037 |
| 20 ps | +0.032 | −0.010 | +0.034 | +0.027 |
| 25 ps | +0.015 | | +0.033 | +0.027 |
| 33 ps | −0.047 | | | |

At 25 ps two cycles of one ff run differed by up to 0.35 %, and at 33 ps two cycles of the tt run by 0.14 %, so the bench runs at 20 ps. The first rising DQ edge comes out of a path at rest about 2 ps early (0.08 % in duty), and the cycles read start at the first falling edge. Each further cycle costs about 4 CPU s: four samples at tt took 16.6 CPU s a run with one cycle and 20.1 s with two, and the two cycles differed by at most 0.06 %. The bench reads one cycle.

The load run of `benches/duty_path.sp` costs a second operating point and a second expansion. Without it vdll sags by about 1.4 mV a CK from its rest level and the duty moves by 0.006 % a CK (tt, sample 2, 2 ps step). Over the same cycles 3 to 5 the run without the load run read 48.569 %, as the one with it did, so the bench starts the regulator at rest. Its rise and fall delays grow by about 4 ps a CK as vdll sags, and are not those of the settled load.

## 3. Operating point

A rest deck of bias, vreg, rx and the interpolator, with CK low, solves in about 70 iterations and 2 CPU s. Its instances come in the order of the full deck, so they draw the same mismatch, and its node voltages agreed with the full deck's operating point within 7 uV at tt, sample 1. These voltages, with the line's nets at their logic levels, let plain Newton solve the full deck in 14 to 34 iterations at every sample of the three rows and of the fault's runs, where gmin stepping had taken 585 to 940. Without the stage-internal nets of the line plain Newton still failed at ff, sample 1.

## 4. Result

The rows of this change (runs row_tt_1p20V_27C, row_ss_1p14V_105C and row_ff_1p26V_m40C, pi extracted, 2 runs at a time beside other workers' ngspice runs) took 12.0 to 17.9 CPU s a run and 424 CPU s for the thirty runs, and the fault's thirty runs (runs fault_*) 14.6 to 21.2 CPU s a run and 530 CPU s. The row and its fault add about 16 CPU minutes to CI against the 10 planned. The case stays open until the bench fits its aim.
