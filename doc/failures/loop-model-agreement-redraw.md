# Loop settles one code above the model at tt and ss after the redraw

Once the interpolator's starving devices were drawn in fewer, wider fingers, the transistor loop at tt_1p20V_27C and ss_1p14V_105C, 600 MHz, settled one code above the model restored from the same code. The row model_agreement read 133 % at tt and 100 % at ss, and 0 % at ff, in the loop runs at 200 steps a CK (loop3_tt_1p20V_27C, loop3_ss_1p14V_105C and loop3_ff_1p26V_m40C) and again in the CI run of commit bf64c43 at 150 steps a CK, whose figures the table gives (pi extracted, one-step restore). With the earlier layout and the same logic, restore and boot, the tt run (loop_tt2) settled on 43/44 as the model did, with 0 % and a static skew of 7.94 ps.

| Corner | Restored | Model, final split and settling | Transistors, final split and settling | Static skew |
|---|---|---|---|---|
| tt | 42 | 43/44 after 24 CK | 44/45 after 56 CK, through a slew to 46 | 23.04 ps |
| ss | 18 | 17/18 after 24 CK | 18/19 at once, no move | 25.87 ps |
| ff | 76 | 77/78 after 24 CK | 77/78 after 24 CK | 14.76 ps |

## Cause

The forward path agrees. At tt the model puts DQ at −2.7 and +15.8 ps at codes 43 and 44, and the transistors at −4.4 and +14.2 ps (run loop3_tt_1p20V_27C). The detector's reads differ. With the characterised replica mismatch of 11.35 ps and a detector offset of 0.11 ps the model reads code 44 late by 4.3 ps, where the transistors read it early. At ss the model reads code 18 late by 4.9 ps (phase +12.7 ps, mismatch 5.37 ps, offset 2.43 ps), and the transistors read it early, so the restore at 18 showed no correction at all. The replica path on transistors is therefore at least 4 to 5 ps shorter than the characterisation reads it, which matches the review's finding that the characterisation reads rx' 5 to 10 ps long while its inputs still carry their start-up offset. The redraw moved the interpolator's delays by 1 to 3 ps, and so moved the one-period points of tt and ss across the model's threshold, where before the margin hid the error. At ff in the CI run of commit b56e604 the same error gave 57 %.

## Fix

Not fixed. The replica is to be read once settled in the characterisation, or started at its settled level, with its delay within 1 ps of a long static run at every corner, and the row is then to be run again. It stays in the pending list with these figures.
