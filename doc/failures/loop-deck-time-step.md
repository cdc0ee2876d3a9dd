# Transistor loop read DQ 10 ps late

The transistor part of the loop bench ran with a maximum step of one fiftieth of a CK (33 ps at 600 MHz) and reltol 3e-3. At tt_1p20V_27C its DQ-CK phase error at codes 41, 42 and 43 read −16.4, +3.5 and +18.5 ps, while the model, fitted to block decks with a step of 8.3 ps, gave −26.0, −8.5 and +9.4 ps. At ff_1p26V_m40C the gap was 13 ps and at ss_1p14V_105C under 2 ps, so the model seemed to fail at tt and ff after its table was corrected at coarse 0 and 1.

The same deck was cut at 200 ns, about four logic cycles after the restore, and run four ways at tt (schematic, the loop bench's own netlist and restore to code 41). The table gives the phase error read at each code.

| Maximum step | reltol | Code 41 | Code 42 | Code 43 | CPU |
|---|---|---|---|---|---|
| 33 ps | 3e-3 | −16.4 ps | +3.5 ps | +18.5 ps | 1110 s |
| 33 ps | 1e-3 | −22.5 ps | −2.8 ps | +13.8 ps | 1544 s |
| 8.3 ps | 3e-3 | −26.6 ps | −7.2 ps | +9.4 ps | 1554 s |
| 8.3 ps | 1e-3 | −26.6 ps | −7.2 ps | +9.4 ps | 1785 s |

The maximum step sets the error and reltol does not, once the step is 8.3 ps. The transistor deck now runs at 200 steps a CK with reltol 3e-3, which costs about 40 % more CPU time in its transistor part, and it then agrees with the model within 1.3 ps at all three codes.

To fit CI's budget the deck now runs at 150 steps a CK (11.1 ps at 600 MHz). At tt, restored to code 42 on the redrawn interpolator, the same codes read 0.8 to 1.0 ps later than at 200 steps a CK (code 43 at −3.3 against −4.1 ps, code 44 at +15.0 against +14.2 ps, static skew 23.04 against 22.21 ps), with the same code sequence, and the transient took 1498 against 1779 CPU s (runs loop150_tt and loop3_tt_1p20V_27C).
