# Loop settles one code above the model at ff

With the extracted interpolator, the transistor loop at ff_1p26V_m40C, 600 MHz, restored at code 74, moved up as the model did but settled on the split 77/78 after 88 CK, where the model settled on 76/77 after 56 CK. The row model_agreement reads 57 % at ff and 0 % at tt and ss (CI run of commit 1490671).

## Cause

The one-period point at ff lies within about 1 ps of the detector's threshold at code 77. Over the locked window the transistors put DQ at −2.5 ps at code 76 and +10.4 ps at code 77, and the model put it at −0.9 and +12.0 ps, about 1.6 ps later at both codes. With the replica mismatch of 11.2 ps, the detector sees code 77 about 0.8 ps early on transistors and 0.8 ps late in the model, so the transistor loop votes up once more. The model's phase agrees with the transistors within 1.6 ps, which is its known accuracy (rms 1.65 ps at ff in the CI run of commit 2255b1d), but the row compares settling times, which a one-code difference doubles.

The same happened at tt on the schematic with the third fine-0 sizes, before the layout: 44/45 against the model's 43/44, with the code-44 phase 1.5 ps from the threshold. The row then depends on where the lock point falls against the codes, not on a fault of the loop.

## Fix

Not fixed, and no attempt has been made yet. Where the 1.6 ps between the model and the transistor deck comes from has not been traced. The row stays in the pending list with these figures.

After the interpolator's starving devices were redrawn in fewer, wider fingers, the settling run at ff found code 77, and the transistor loop restored at 76 settled on 77/78 as the model did (0 %). The same error then showed at tt and ss instead (see the failure note on the redraw).
