# Loop settles one code above the model at ff

With the extracted interpolator, the transistor loop at ff_1p26V_m40C, 600 MHz, restored at code 74, moved up as the model did but settled on the split 77/78 after 88 CK, where the model settled on 76/77 after 56 CK. The row model_agreement reads 57 % at ff and 0 % at tt and ss (CI run of commit 1490671).

## Cause

The one-period point at ff lies within about 1 ps of the detector's threshold at code 77. Over the locked window the transistors put DQ at −2.5 ps at code 76 and +10.4 ps at code 77, and the model put it at −0.9 and +12.0 ps, about 1.6 ps later at both codes. With the replica mismatch of 11.2 ps, the detector sees code 77 about 0.8 ps early on transistors and 0.8 ps late in the model, so the transistor loop votes up once more. The model's phase agrees with the transistors within 1.6 ps, which is its known accuracy (rms 1.65 ps at ff in the CI run of commit 2255b1d), but the row compares settling times, which a one-code difference doubles.

The same happened at tt on the schematic with the third fine-0 sizes, before the layout: 44/45 against the model's 43/44, with the code-44 phase 1.5 ps from the threshold. The row then depends on where the lock point falls against the codes, not on a fault of the loop.

## Fix

Not fixed, and no attempt has been made yet. Where the 1.6 ps between the model and the transistor deck comes from has not been traced. The row stays in the pending list with these figures.

After the interpolator's starving devices were redrawn in fewer, wider fingers, the settling run at ff found code 77, and the transistor loop restored at 76 settled on 77/78 as the model did (0 %). The same error then showed at tt and ss instead (see the failure note on the redraw).

## After the replica load and the settled replica read

With the replica receiver carrying the head's whole input pair, the replica read at its settled level, the rsil bias and the detector deck loading rxclk as the top does, the CI run of commit 33ee486 reads model_agreement 0 % at tt and ss and 133.33 % at ff. At ff the settling run found code 85, the transistor loop restored at 84 moved up twice and settled on 86/87 after 56 CK, and the model settled on 85/86 after 24 CK. At every code the model puts DQ about 4 ps later than the transistors: −18.5 against −21.8 ps at code 84, −5.9 against −9.4 to −10.7 ps at code 85 and +5.2 against +0.8 to +1.0 ps at code 86, with a detector offset of −0.20 ps. Code 86 then reads early on transistors and late in the model. The transistor deck's DQ also drifts from −25.6 to −21.8 ps over its first 10 CK, before the first code change, which shows that the deck has not fully settled at its start at ff (the same drift is 2.9 ps at tt). The 4 ps offset is larger than the replica's settled-read error (0.84 ps at the lock code, make replica-check), so it lies in the forward path or in the deck's start, not in the replica. It has not been traced further, and the row stays pending with these figures.

## tt after the divider retimed its output

With the divider's retiming flop (see the failure note on the routed code timing), the CI run of commit 7f133e0 reads 133.33 % at tt as well. The transistors' DQ phase at each code is the same as before, code 45 at −15.2 ps and code 46 at +0.5 ps, while the model's moved about 0.8 ps later, code 46 from +1.7 to +2.5 ps against a detector offset of 1.83 ps. The model now reads code 46 late and settles on 45/46, the transistors read it early, slew to 48 and settle on 46/47 after 56 CK. The settling run's lock code moved from 46 to 45 for the same reason, with the one-period code at 45.99. The model's error is the size that design review D2 puts on its coarser characterisation step, which has not been changed.

## Fix: the model fitted at the deck's step

The loop bench's characterisation ran its main run at a 16.7 ps maximum step (100 a CK), while the transistor deck that its model is judged against steps at 11.1 ps (150 a CK). Trapezoidal integration leaves each delay long by an amount that grows with the square of the step and adds up along the line (2.5 to 5.3 ps at codes 0 to 71 at 16.7 ps, see the failure note on the characterisation's CPU time), which is the shape of the offsets above: about 0.6 ps at ss (code 17), 2 ps at tt (code 46) and 4 ps at ff (code 85), model late. A load change of a fraction of a fF moves such an error by a ps, as the divider's retiming flop did at tt. The main run now steps at the deck's own maximum step, so that the two carry about the same integration error, and a test holds the characterisation's main deck and the transistor deck to one step at 400 and 600 MHz. The bench's CPU time outside the transistor run rises from 83 to 90 s to 131 s at each corner; the transistor runs at tt and ff end sooner, since they no longer slew.

`signoff sim` of the loop bench at tt_1p20V_27C, ss_1p14V_105C and ff_1p26V_m40C, 600 MHz, on this change (runs d2-tt_1p20V_27C, d2-ss_1p14V_105C and d2-ff_1p26V_m40C, pi extracted, the three corners side by side):

| Figure | tt | ss | ff |
|---|---|---|---|
| One-period code of the settling run (before, CI run of commit 526490f) | 46.19 (45.99) | 17.49 (17.44) | 86.13 (85.76) |
| Restored code | 45 | 18 | 85 |
| Transistors, final split and CK to the last move | 46/47, 24 CK | 17/18, 24 CK | 86/87, 24 CK |
| Model, final split and CK to the last move | 46/47, 24 CK | 17/18, 24 CK | 86/87, 24 CK |
| model_agreement (before, the same CI run) | 0 % (133.33 %) | 0 % (0 %) | 0 % (133.33 %) |
| Model against transistors, rms phase difference (before) | 0.79 ps (15.78) | 1.37 ps (0.60) | 0.55 ps (10.52) |
| Bench CPU time (before, CI run of commit 526490f) | 761 s (857) | 475 s (403) | 831 s (919) |

At code 46 at tt the model now puts DQ at −0.1 ps and the transistors at −0.4 to +1.7 ps, and at ff code 86 at +1.4 against +1.0 to +3.0 ps. At ss the model now reads about 1.3 ps early (+12.6 against +13.4 to +14.5 ps at code 18), where it read 0.6 ps late. The row still turns on whether a code sits within about a ps of the detector's threshold, the settling measure's coarseness that finding D3 of the design review's fourth round names, which this fix leaves as it was.
