# retime: outputs settled late at the slow corner

The fine bits must settle within 0.20 ns of linein falling at ss_1p14V_105C, so that they switch inside the interpolator's idle window, and the entry selects within 0.65 ns, before the next rising edge reaches the entry NANDs. The first cut clocked eight kit flops from linein through a kit inverter and decoded both the thermometer and the one-hot select behind them.

The attempts, all on the schematic at ss_1p14V_105C with benches/retime.sp or a copy of it, are listed below.

| Attempt | Design | Fine bits | Selects |
|---|---|---|---|
| 1 | sg13g2_dfrbp_1 behind sg13g2_inv_2, kit x1 decoder gates | not taken apart | 760 ps, last of all outputs |
| 2 | sg13g2_dfrbp_2 behind sg13g2_inv_4, sized decoder gates, fine3 from a flop Q | 577 ps | 652 ps |
| 3 | own flops with a clocked-inverter slave and an output inverter, thermometer decoded ahead | 190 to 240 ps | 700 ps |
| 4 | own flops with a pass-gate slave, thermometer and coarse predecode ahead of the flops | 134 ps | 494 ps |

The kit flop alone brings Q_N out about 300 ps after its clock at ss, so attempts 1 and 2 could not close the fine budget by sizing. In attempt 3 every output needed three to four gates after linein, each about 60 ps at ss, and a first version with unclocked weak keepers could not be written at ss, because a 0.6 um PMOS write stack and the keeper's NMOS were about equally strong. Attempt 4 is the cell now in cells/retime.spice. Each fine bit is driven through a pass gate whose PMOS takes linein itself and whose NMOS takes the first local inverter, from a driver that the master has set long before the edge, so a fine bit leaves one gate after linein falls. The clocked keepers let go with the pass gate or up to two inverters later, and their long devices lose to the pass gate in between. The low and high predecode lines are flopped directly, so each select is one NOR after a flop.

The retime bench gives the settle times, code aperture and clock load below for attempt 4, on the schematic with linein swinging to vdd - 70 mV.

| Corner | Fine bits | Selects | Earliest select change | Aperture at the code pins | Load on linein |
|---|---|---|---|---|---|
| ss_1p14V_105C | 134 ps | 494 ps | 434 ps | 420 to 148 ps before the edge | 17.7 fF |
| tt_1p20V_27C | 104 ps | 354 ps | 314 ps | 296 to 102 ps before the edge | 18.8 fF |
| ff_1p26V_m40C | 74 ps | 254 ps | 234 ps | 218 to 76 ps before the edge | 19.8 fF |

The first cut's clock input measures 12.2 fF in the same bench at ss, so linein carries about 5 fF more. The aperture sits before the edge because the master closes one to two inverters after linein falls while the code needs the input inverter, a decoder gate and the master's own write after the pins. A code from the logic arrives after the linein fall that precedes it at every corner (benches/line_code.sp), so it is taken cleanly by the next edge.
