# Block characterisation over its CPU budget

The range, model and loop benches each measure the blocks at their corner and CK frequency before they run. A static reference run gives the schedule, the main run holds each fine code at coarse 0 and then sends one edge through every stage, the detector is bisected, and the model bench adds static runs at the other ends of the temperature range and at vdd ± 20 mV. The main run holds 20 to 24 CK of the whole path, whose line alone has 452 PSP devices, and a time point costs about 40 ms. CI aims at 30 minutes, which on a two-core machine leaves about 120 CPU minutes, and the characterisations were planned at 100 CPU s a range run, 120 s a model run and 90 s for the loop bench's, which the CI repeats six, twelve (with the circuit fault's reruns) and three times.

## 1. What the step costs in accuracy

Trapezoidal integration leaves each delay too long by an amount that grows as the square of the maximum step, and the stage delays add theirs up along the line. The following table compares main runs with the same schedule at tt_1p20V_27C and 600 MHz, with the line on a vdll source, against the limit of a zero step extrapolated from the runs at 8.3 and 16.7 ps. Errors are the largest over the codes named, in ps.

| Maximum step | Steps a CK | Main run, CPU s | Code 0 | Codes 0 to 71 | All codes | Interpolator steps |
|---|---|---|---|---|---|---|
| 8.3 ps | 200 | 178 | 0.6 | 1.3 | 3.4 | 0.03 |
| 16.7 ps | 100 | 117 | 2.5 | 5.3 | 13.5 | 0.10 |
| 25 ps | 67 | 93 | 5.3 | 10.3 | 27 | 0.28 |
| 33 ps | 50 | 84 | 8.7 | 17.3 | 44 | 1.6 |
| 67 ps | 25 | 81 | 17 | 57 | 140 | 5.1 |

At ss_1p14V_105C and 600 MHz the errors are about a quarter smaller. At ff_1p26V_m40C and 400 MHz, against a limit from 8.3 and 12.5 ps, the 8.3 ps step leaves 1.6, 5.2 (codes up to 127) and 8.6 ps, the 16.7 ps step 4.2, 13.5 and 22.8 ps with interpolator steps within 0.33 ps, and the 25 ps step 9.3, 23.8 and 41 ps with interpolator steps off by up to 1.8 ps, because linear interpolation of the crossing on the fast ff edges then dominates. Below about 50 steps a CK the truncation-error control and the breakpoints of the clock and code sources hold the number of time points, so a main run never costs less than about 63 CPU s.

A fine code read on the first edge after its change is slow by 0.96, 0.71, 0.69, 0.40, 0.36, 0.09 and 0.09 ps at fine 1 to 7 (tt_1p20V_27C, 600 MHz, 200 steps a CK, six code-0 edges ahead), and the second edge agrees with the third within 0.16 ps.

The model rows barely see these errors. The model figures of each table, with a common drift, keep their lock cycles at every step at tt_1p20V_27C and 600 MHz and at tt_1p20V_27C and ff_1p26V_m40C at 400 MHz. The lock code stays within one code at 16.7 ps and two at 25 ps, and the ramp skew within 0.5 ps and 2.2 ps.

## 2. Attempts

The characterisation has had five attempts, listed in the next table with the CPU seconds of one run at one corner and frequency.

| Attempt | Change | Range | Model |
|---|---|---|---|
| 1 | One coarse code a CK through the whole line | | 297 for the sweep alone |
| 2 | Steady-code runs, each fine code read on its first edge | | 208 |
| 3 | Each code held two edges, the line filled before the interpolator is read, 200 steps a CK | 167 to 218 | 262 to 322 |
| 4 | Main run at h and 2h, extrapolated to a zero step | | |
| 5 | Step and hold chosen by each bench, coarse static runs, KLU | 113 to 166 | 138 to 179 |

Attempt 4 was tried on recorded runs only. Extrapolation from 100 and 50 steps a CK came within 0.4 to 1.4 ps of the zero-step limit, but the pair costs more than one run at 200 steps a CK, and pairs below that left the square-law region.

Attempt 5 runs the range bench's main run at a 16.7 ps step with each fine code read on its second edge, the model bench's at 16.7 ps with each fine code read on its first edge, and the loop bench's at 8.3 ps on the second edge. The reference and drift runs take 50 steps a CK, because each drift is measured against a static run at the corner with the same step, so their step error cancels. The drift runs give the main run's tables and replica mismatch the changes between those static runs. KLU takes about a quarter off the operating point of the reference run, Newton gets 400 iterations from a finished run's operating point before source stepping, which saves about 5 s at −40 °C, and the second side of the detector bisection starts within 4 ps of the first side's threshold. The loop bench's characterisation with the detector and the timing deck took 215, 226 and 248 CPU s at tt_1p20V_27C, ss_1p14V_105C and ff_1p26V_m40C and 600 MHz, of which 161 to 182 s were the main run and 29 to 38 s the timing deck.

The CPU of attempt 5 stays above the plan: the range runs by 13 to 66 %, the model runs by 15 to 49 % and the loop bench's by 140 to 175 %. The remaining time is mostly the main run, whose step the accuracy sets. The timing deck holds retime's 638 devices and takes 29 to 38 CPU s, against about 10 s planned. Dropping the supply drift runs, which feed only printed coefficients, would take about 18 s off each model run.

A sixth step shares runs between benches. The range bench now takes the model bench's resolution, and a deck that reads nothing but its includes (the reference, regulator, main, static and drift runs) is run once for every bench that needs it in a CI run: its outputs are kept under build/spice-runs by a hash of the deck and of its included files without their comment lines, and a second bench waits for them and copies them. At tt_1p20V_27C and 600 MHz (runs share_range and share_model, started together) the range bench ran its own main run in 92.3 CPU s and took the reference and regulator runs from the model bench, which took the main run from the range bench, so the two benches together used 189 CPU s of ngspice time, against 131 s and 177 s in the CI run of commit 8b571a7. The range rows' fine steps are then read on the first edge of each code, up to 1 ps slow at fine 1 to 3, which the range rows do not use. The loop bench's header carries the loop's own load parameter, so its runs are not shared.

From commit 8fc97e9 the loop bench ran its main run at 16.7 ps, against the 8.3 ps of attempt 5, which put the model 2 to 4 ps late against its transistor deck at tt and ff. It now runs at the transistor deck's own maximum step, 150 a CK (see the failure note on model agreement at ff).
