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
