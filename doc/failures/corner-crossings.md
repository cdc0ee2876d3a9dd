# Blocks that miss at the corner crossings

The block testbenches were run once at the four crossings of benches/crossings.toml with `make crossings`, on the cells of commit b5590fe with the interpolator extracted from its layout. The crossings are ss at 1.14 V and −40 °C with wcs passives (ss_1p14V_m40C), ff at 1.14 V and 105 °C with bcs passives (ff_1p14V_105C), and the passives against the transistors (ss_1p14V_105C_rcbcs and ff_1p26V_m40C_rcwcs). Divider, detector, retime, line and the fine steps hold their rows at every crossing. The cases below miss, and none has been attempted yet.

| Case | Crossing | Figure | Budget |
|---|---|---|---|
| Line range at 600 MHz | ss_1p14V_m40C | 1.85 coarse steps spare at the low end | ≥ 2 |
| Interpolator at fine 0, rising | ss_1p14V_m40C | 350.4 ps | ≤ 350 ps |
| Fine window, CK low phase less fine 7 falling | ss_1p14V_m40C | 285.1 ps | ≥ 300 ps |
| Regulator drop with the line running | ss_1p14V_m40C | 83.0 mV | 60 to 80 mV |
| vdll below vdd at the end of the 40 us start-up run | ss_1p14V_m40C, ff_1p26V_m40C_rcwcs | 118.9, 129.8 mV | ≤ 80 mV |
| Regulator quiescent power | ff_1p14V_105C | 201.4 uW | ≤ 200 uW |
| DQ driver falling less rising delay | ss_1p14V_105C_rcbcs | −12.2 ps | ±10 ps |
| Receiver and driver bench | ss_1p14V_m40C | no operating point | a figure |

The slow-and-cold misses share one cause. The beta multiplier gives 13.6 uA at −40 °C against 32.3 uA at 105 °C with bcs passives, so the interpolator and line are starved harder when cold, and the interpolator's falling edge at fine 7 comes 546 ps after its input. Retime's fine bits settle 134 ps after linein falls there, so 151 ps of the 285 ps window are left against the 100 ps margin that the budget plans. The range case is the one in the note on the bias temperature coefficient.

At −40 °C the regulator has not finished its start-up after 40 us, while at 105 °C it settles in under 20 us. Both cold crossings also carry wcs passives, so these runs do not separate temperature from the reference filter's resistors. benches/bias.sp reads its figures at 30 us, so at both cold crossings its vdll-referenced copy (iplmos_ua, pbiasl_v and supply_sens_pl) is read with vdll still 173 and 189 mV below vdd.

benches/rxdrv.sp finds no operating point at ss_1p14V_m40C at code 16 or 11. Gmin stepping, source stepping and the transient operating point all fail, with ngspice naming xbias.core_nm. Scratch copies of the deck with no nodeset on vdll, or with the cold bias levels as nodesets, failed as well. The range bench, which starts its decks from the regulator's own operating point, runs at that crossing.

benches/pi.sp takes vdll, pbiasl and nbias from a table keyed by vdd alone, so at a crossing it would feed the levels of the sign-off corner with the same supply. benches/crossings.toml gives it the levels that the range bench's loaded regulator reaches at each crossing instead. At ss_1p14V_m40C the table's levels gave 341.4 ps at fine 0 and a 306.1 ps window, both inside their budgets, against 350.4 and 285.1 ps with the crossing's own levels.
