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

The replica receiver now carries the interpolator head's whole input pair, with the replica driver's trim redone (see the note on the replica receiver's load), and the characterisation reads the replica settled (see the note on replica settling), within 1 ps of 22-CK static runs at every corner. The loop bench was then run again at tt_1p20V_27C and ss_1p14V_105C, 600 MHz, restored one fine step off as before (`signoff sim` of the loop bench on the cells of this change, pi extracted, 150 steps a CK). At both corners the transistors settled as the model did and model_agreement read 0 %.

| Figure | tt | ss |
|---|---|---|
| Replica mismatch, characterised | 2.48 ps | −6.06 ps |
| Detector offset | −2.83 ps | −1.80 ps |
| Restored code, phase error at the restore | 42, −25.8 ps | 18, +12.5 ps |
| Code sequence from the restore | 42 43 42 44 43 44 43 44 43 44 43 | 19 18 19 18 18 17 |
| Model, final split and settling | 43/44 after 24 CK | 17/18 after 24 CK |
| Transistors, final split and settling | 43/44 after 24 CK | 17/18 after 24 CK |
| settle_error_pct (model_agreement) | 0.00 % | 0.00 % |
| Model against transistors, rms / worst phase difference | 1.39 / 4.11 ps | 0.54 / 1.41 ps |
| Static skew, mean / peak-to-peak | 5.16 / 19.11 ps | 12.64 / 56.53 ps |
| Falling-edge skew, mean | −0.83 ps | 10.17 ps |
| Lock held after the first split vote | 34.0 CK | 34.0 CK |
| DQ duty, analog power | 49.64 %, 4.31 mW | 49.85 %, 3.54 mW |
| Bench CPU time | 1269 s | 809 s |

At ss lock rose at the first split vote and c then moved once more, from 18/19 to 17/18, inside the window, so its peak-to-peak spans three codes. ff was not run again.
