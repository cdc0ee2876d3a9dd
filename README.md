# DDR3 register-controlled DLL on IHP SG13G2

An all-digital delay-locked loop for a DDR3 DRAM die, designed on IHP SG13G2 thin-oxide devices at 1.2 V. It holds the forward path from the CK pins through the receiver, interpolator, delay line and DQ driver at one CK period from 400 to 600 MHz, so the DQ edge leaves the die aligned to the CK edge. A replica of the receiver and driver closes the loop through a bang-bang detector. The control logic finds the lock code with a delay range search and a 4-bit SAR, then tracks drift in fine steps, alternating c and c + 1 on every logic cycle, and follows a fast step with a slew of one fine step a logic cycle.

```
 CK_P/CK_N ─► rx ─rxclk─► pi ─linein─► line (32 NAND-pair stages) ─dllclk─► dqdrv ─► DQ (1 pF)
               │  │        ▲ fine[6:0]   ▲ sel[31:0]                 │
               │  │        └── retime ◄── code[7:0] ◄── dll_ctrl     └─► repdrv ─► rx' ─fbclk─┐
               │  └─rxclk_b─► div8 ─clk_logic─► dll_ctrl ◄── pd ◄──────────────────────────────┤
               └─rxclk──────────────────────────────────────► pd (samples rxclk on fbclk) ◄────┘
```

Every analog block is a SPICE subcircuit in `cells/`, on kit transistors and passives, and `cells/dll_analog.spice` connects them. The interpolator is also drawn, by the klayout.db script `layout/pi_layout.py` on the kit's PCells, and every bench simulates the netlist extracted from its layout. The other blocks carry estimated wire loads. The control logic is synthesisable SystemVerilog in `rtl/`. It runs with the transistors in ngspice through d_cosim and Verilator.

## 1. Results

The figures below come from the CI run of `signoff run signoff/dll.toml` on commit 969af66, at the corners tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C), unless a row names another run. "Pi extracted" means the transistor netlists of `cells/` with estimated wire loads and the interpolator's netlist extracted from its layout (capacitance only), which every analog bench of `signoff/dll.toml` simulates. "Model" means the phase-domain loop model with parameters measured on the pi-extracted transistors at the same corner and frequency, "behavioural" the logic on the model's plant, and "routed" the control logic after the OpenROAD flow. Rows that miss or were not measured are listed in `signoff/pending` with their reasons, and bold figures miss their limit.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| lock_typical, CK held after the first split vote | ≥ 32 CK | 34.0 | | | loop | pi extracted |
| lock_corners | ≥ 32 CK | 34.0 | 34.0 | 34.0 | loop | pi extracted |
| static_skew, mean DQ − CK over the 32 locked CK | ±40 ps | 23.04 | 25.87 | 14.76 | loop | pi extracted |
| model_agreement, settling after a one-step restore | ≤ 20 % | **133.3** | **100.0** | 0.0 | loop | pi extracted and model |
| analog_power, 600 MHz into 1 pF | ≤ 8 mW | 4.31 | (3.53) | (5.20) | loop | pi extracted |
| line_spare_low, 400 / 600 MHz | ≥ 2 steps | 11.65 / 5.79 | 6.81 / 2.56 | 17.86 / 9.92 | range | pi extracted |
| line_spare_high, 400 / 600 MHz | ≥ 2 steps | 20.23 / 26.10 | 25.08 / 29.32 | 14.01 / 21.95 | range | pi extracted |
| code_change, worst edge at a code change, 400 / 600 MHz | ≤ 1 step | 0.06 / 0.10 | 0.07 / 0.29 | 0.07 / 0.06 | line_code | pi extracted |
| code_change_edges, extra or missing edges | 0 | 0 / 0 | 0 / 0 | 0 / 0 | line_code | pi extracted |
| supply_jitter, 20 mV at 10 MHz on vdd | ≤ 80 ps p-p | | 47.02 | | psij | pi extracted |
| lock_time, 400 / 600 MHz | ≤ 512 cycles | 208 / 184 | 192 / 176 | 232 / 200 | model | model |
| false_lock, 400 / 600 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| ramp_lock, losses over both ramps at k = 3 and 7, 400 / 600 MHz | 0 | 0 / 0 | 0 / **4** | 0 / 0 | model | model |
| ramp_skew_low, 400 / 600 MHz | ±60 ps | −10.43 / −11.47 | −29.04 / **none** | −2.82 / −3.56 | model | model |
| ramp_skew_high, 400 / 600 MHz | ±60 ps | 30.34 / 30.21 | 35.06 / **none** | 25.53 / 23.81 | model | model |
| logic_bench and logic_reset | 0 failures, 0 unknown outputs after reset | 100 cases, 0 failures, 0 unknown outputs | | | logic | behavioural |
| flow_violations | 0 | 0 | | | flow | routed |
| setup_slow / hold_slow, 5 % derate | ≥ 0 ns | 2.072 / 0.388 | | | flow | routed |
| setup_fast / hold_fast, 5 % derate | ≥ 0 ns | 3.281 / 0.127 | | | flow | routed |
| duty_cycle, ten mismatch samples | 46 to 54 % | not built | | | | |

Power is specified at tt, and the ss and ff figures in parentheses are for information. The flow rows are judged once, at the flow's own slow and fast corners. At ss and 600 MHz the ramps from −40 °C do not lock at their first temperature, so the skew rows there have no figure, and the ramps from 105 °C lose lock at 59.3 °C when c enters the guard band. Over their locked windows those give −21.36 and +19.48 ps. By the characterisation code 16 takes about 1622 ps at 105 °C and 1783 ps at −40 °C against a period of 1666.7 ps, so the one-period point leaves the search's range as the die cools (see the failure notes on the bias temperature coefficient and on ramp skew read after loss of lock). At tt and ss the transistor loop settles one code above the model, which reads its replica path at least 4 to 5 ps long, and its static skew grew from 7.84 and 0.59 ps to 23.04 and 25.87 ps once the interpolator was redrawn (see the failure note on the redraw).

### 1.1 The loop on transistors

Every corner runs the split run at 600 MHz. The settling run puts behavioural blocks, fitted to that corner's block decks, around the Verilated logic in ngspice through d_cosim, and runs the search and SAR from reset at 400 and 600 MHz and restores five fine steps each side of lock. The transistor part then runs the whole analog top on transistors with the same logic, restored at k = 0 one fine step off the settling run's lock code, below it at tt and ff and above it at ss, and stops once its window of 32 CK after the first split vote is complete. The model is restored at the same code and compared CK by CK. The table gives the figures of the CI run named above.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run, lock code from reset at 600 / 400 MHz | 43 / 90 | 17 / 51 | 77 / 141 |
| Settling run, CK from reset release to lock at 600 / 400 MHz | 178.5 / 202.2 | 169.7 / 186.3 | 194.4 / 226.1 |
| Restored code, k = 0 | 42 | 18 | 76 |
| DQ − CK phase error at the restore | −25.6 ps | +12.7 ps | −6.3 ps |
| First correction of c | +1 | none | +1 |
| Code sequence from the restore, one a logic cycle | 42 43 42 44 43 44 43 45 46 44 45 44 45 44 45 44 | 19 18 19 18 19 18 | 76 77 76 78 77 78 77 78 77 78 77 |
| CK from the restore to the last move of c | 56 | 0 | 24 |
| Lower code of the final split | 44 | 18 | 77 |
| Lock held after the first split vote | 34.0 CK | 34.0 CK | 34.0 CK |
| Static skew, mean / peak-to-peak | 23.04 / 17.88 ps | 25.87 / 27.71 ps | 14.76 / 12.81 ps |
| Falling-edge skew, mean | 18.08 ps | 21.52 ps | 21.50 ps |
| DQ duty over the window | 49.70 % | 49.74 % | 50.40 % |
| Analog power over the window | 4.31 mW | 3.53 mW | 5.20 mW |
| Model from the same code, CK to the last move / final code | 24 / 43 | 24 / 17 | 24 / 77 |
| Model against transistors, rms / worst phase difference | 20.02 / 51.09 ps | 17.02 / 27.78 ps | 0.78 / 3.61 ps |
| Bench CPU time, characterisation and settling included | 1536 s | 806 s | 1257 s |

The logic cycle is 8 CK at every corner. From one step off, the tracker reads one agreeing pair, moves once and locks at the next split vote, 56 CK after the restore. At ff the transistors did so as the model did. At tt the transistors read code 44 early where the model reads it late, so the second agreeing pair started a slew that went up to 45 and turned, and lock rose at 44/45. At ss the restored code 18 already read as a split on transistors, so c never moved and the run shows no correction. In every run lock held through the window with no loss of lock. The rms phase difference at tt and ss includes the CK after the transistors and the model parted. The deck runs at 150 steps a CK, which reads DQ 0.8 ps later than 200 steps a CK at tt and about 10 ps earlier than 50 (see the failure note on the loop deck's time step).

The transistor deck starts with the regulator at the load that the characterisation measured and the replica driver's outputs at their settled levels, since from rest the regulator needs about 200 ns to take up the running line's load and DQ drifts by 20 ps meanwhile. The register port stand-in releases the logic's reset and writes OVERRIDE and CTRL while the divider is held in reset, clocking the logic with a boot clock four times as fast as CK that stops after 6 CK. The restore is applied about 4 CK after the start, and the divider is released 8 CK later. The restored code's logic cycle is counted as the one before the divider's first edge.

Two more loop runs are make targets outside CI, since each costs about as much as a corner of the CI run. Their last results follow. Neither has been run again with the slewing tracker or the redrawn interpolator.

| Target | Run | Figures |
|---|---|---|
| `make loop-cm`, ss, CK at 0.3 / 0.9 V common mode | loop-cm, on commit befee8b, pi extracted | Restored at 19, settled to 17/18 at both as the model did (settling error 0 %), lock held 34.0 CK, static skew 21.72 / 28.13 ps against 0.59 ps at 0.6 V, DQ duty 50.20 / 49.33 %, 3.47 / 3.61 mW, 1980 / 1999 CPU s. The model, characterised at 0.6 V common mode, differs from the transistors by 19.7 / 26.0 ps rms in phase. With the schematic interpolator on commit 8b571a7 the same runs gave 6.08 / 10.95 ps against 13.05 ps at 0.6 V, so the spread over the common mode has grown from about 7 to 28 ps (see the failure note on skew over the CK common mode). |
| `make loop-full`, tt, restored five fine steps below lock | loop-full, on commit 9e7c167, schematic interpolator before it was drawn | Restored at 38, phase error −84.6 ps, c moved up one step every four logic cycles to 43/44 in 152 CK, as the model did (settling error 0 %, rms phase difference 2.59 ps). Lock held 34.0 CK after the first split vote, static skew 15.88 ps, DQ duty 49.78 %, 4.19 mW. 3082 CPU s. |

### 1.2 Blocks

The next table gives supporting figures, from the CI run unless a run is named. Block testbenches in `benches/` run outside CI on the schematic.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Coarse step, mean over the line, 400 / 600 MHz | 142.7 / 143.0, 197.6 / 198.4, 105.3 / 105.4 ps | tt, ss, ff | range | pi extracted |
| Interpolator step 1, 600 MHz, read on the first edge of the code | 20.9 / 27.6 / 14.1 ps | tt / ss / ff | range | pi extracted |
| Largest step of the loop table, the first coarse step, 600 MHz | 59.9 / 87.9 / 52.1 ps | tt / ss / ff | range | pi extracted |
| Loop delay at code 0, 600 MHz | 838.8 / 1158.6 / 621.3 ps | tt / ss / ff | range | pi extracted |
| Replica mismatch t_rx − t_rx' + t_dqdrv − t_repdrv, 600 MHz | 10.2 / 3.8 / 10.5 ps | tt / ss / ff | range | pi extracted |
| Detector offset, 600 MHz | 0.11 / 2.43 / −1.09 ps | tt / ss / ff | loop | pi extracted |
| Temperature coefficient of the loop delay at code 0, 600 MHz | −333 / −588 / −180 ppm/°C | tt / ss / ff | model | pi extracted |
| Interpolator at fine 0, rise / fall, 600 MHz | 242.4 / 245.1, 342.2 / 347.1, 173.2 / 175.5 ps | tt, ss, ff | pi, in `signoff/pi.toml` | pi extracted |
| DQ duty at the static lock code, 600 MHz | 49.83 / 50.12 / 50.45 % | tt / ss / ff | benches/duty_path.sp, on the cells of commit 8b571a7 | schematic, before the interpolator was drawn |
| DQ duty at the static lock code, 400 MHz | 50.05 / 50.22 / 50.31 % | tt / ss / ff | benches/duty_path.sp, on the cells of commit 8b571a7 (ff with the bench's loaded operating point repaired) | schematic, before the interpolator was drawn |
| Forward path jitter for 20 mV at 10 MHz on vdd, code 20 | 47.02 ps p-p | ss | psij | pi extracted |

### 1.3 Drawn interpolator

The interpolator (`cells/pi.spice`) is drawn by `layout/pi_layout.py`, a klayout.db script that places the kit's PCells in one PMOS row and one NMOS row and draws its own wires (`make layout` writes `build/gds/pi.gds`). The head and the four stage copies stand at the left, with their starving devices outside the span of early and late, and the eight blend bits follow, with the output buffer in the middle of them. The starving devices are drawn in few wide fingers (15 um P and 8 um N), and the far-side lines and the vdd rail cross the PMOS ones on Metal2. Early and late run on Metal3 tracks of one width and length, and the sixteen blend halves meet on one Metal5 line that the sharp inverter taps near its centre. `signoff run signoff/pi.toml` checks it as a block of kind analog, and its bench (`benches/pi.sp`) feeds the extracted netlist from sources at the vdll and bias levels that the loop's characterisation finds at each corner, with the line's entry NANDs and retime's clock pins as its load. The figures below come from the CI run of commit bf64c43, the wiring capacitance from `signoff extract` on the same layout.

| Figure | tt | ss | ff |
|---|---|---|---|
| DRC (kit deck), LVS (Magic and netgen) | zero errors, 128 devices and 13 ports matched | | |
| Area, pi.area_um2 | 5508.4 um² | | |
| Devices in the extracted netlist | 246, against 484 with the starving devices in 5 um P and 2 um N fingers | | |
| Extracted wiring capacitance | 399.9 fF, of which early 23.7, late 23.6 and blend 16.2 fF | | |
| Fine 0, rise / fall | 242.4 / 245.1 ps | 342.2 / 347.1 ps | 173.2 / 175.5 ps |
| Fine 7, rise / fall | 368.7 / 368.4 ps | 517.4 / 520.3 ps | 264.1 / 265.7 ps |
| Mean fine step, rise / fall | 18.04 / 17.61 ps | 25.04 / 24.75 ps | 12.99 / 12.89 ps |
| fine_step_dnl, worst step as a fraction of the mean minus one (limit ±0.5) | −0.185 | −0.173 | −0.161 |
| Fine window from the last fine-7 edge to the next rising edge | 462 ps | 313 ps | 567 ps |
| Layout fault pi_layout_probe_route, DNL with the fault | +0.637 | +0.633 | +0.608 |

The wiring on early and late is six times the schematic's first estimate, so the head, the stage copies, the blend units and the sharp inverter were sized on the extracted netlist until eight fine steps span one line stage at every corner (see the failure note on the interpolator's wire load). Wider fingers carry a different current per um in the kit's models (PMOS 4 to 6 % less at 15 um, NMOS 1.25 to 1.33 times more at 8 um than at 2 um), so the finger count was cut only as far as the mean step stayed within 1.4 % of the earlier layout's (see the failure note on the finger width). The fine-0 delay at ss keeps 2.9 to 7.8 ps under its 0.35 ns budget. The layout fault is a probe route left on bit 2's late NMOS node, which DRC and LVS pass and the row catches at every corner.

![Interpolator layout](doc/plots/pi_layout.png)

### 1.4 Behavioural closure

The behavioural closure (`make behavioural`) runs the Verilated logic through d_cosim around behavioural stand-ins of the analog blocks, with the architecture's typical delays (120 ps coarse and 15 ps fine steps). Cycles count CK from the release of rst_n. The table comes from a run on the RTL of commit c7f164b.

| Case | One-period code | Lock code | CK cycles to lock |
|---|---|---|---|
| 600 MHz, search from reset | 70.44 | 70 | 194.5 |
| 400 MHz, search from reset | 126.00 | 125 | 218.2 |
| 600 MHz, crossing near code 20 | 20.44 | 20 | 170.5 |
| 400 MHz, fast-corner steps, crossing near 235 | 235.56 | 235 | 274.1 |
| 400 MHz, crossing near 245 | 245.56 | search_fail | none |
| Restore at 65 and at 75, k = 0 | 70.44 | 70 | 120.1 from the restore, settled after 88 CK |

### 1.5 Tracking and loss of lock

The tracker alternates c and c + 1 on every logic cycle and reads every vote pair whatever the update interval k. At the split it moves c one fine step on one agreeing pair in 2^k. Two agreeing pairs in a row start a slew, which moves c one step every logic cycle on the pipelined vote until the vote turns, so a fast step is followed at 8 CK a fine step at any k. Lock falls, with loss of lock, after 24 slew cycles, twelve inverted splits in a row, on entering a guard band (codes 0 to 7 at the bottom, c + 1 from 240 at the top), and on an agreeing vote at either end of the code range. Lock is taken only two codes clear of either band, with c from 10 to 236. A search whose SAR ends outside that range raises search_fail, and a crossing in the first scan segment goes to the SAR like any other. A restore locks at its first lock split inside the range, and raises loss of lock at a lock split outside it or on reaching either end of the code range. The logic bench (`tb/logic_bench.py`) runs 143 cases of the RTL in Icarus on the model's plants, and `tests/test_tracking.py` runs the same cases on the model's controller. The guard band was moved from codes 0 to 15 to codes 0 to 7 for the slow corner's cold end, and one reviewer read that change against the specification before it landed (doc/design_review.rst, section 5). The table gives the new cases of the CI run named above.

| Case | Target | Result |
|---|---|---|
| Supply step of −60 mV in 200 ns and back at tt (+185 ps at 600 MHz, +277.5 ps at 400 MHz), k = 0, 3, 7 | lock held, skew back within ±40 ps within 512 CK | lock held, skew back after 88 to 176 CK, longest slew 20 cycles |
| Clock change 400 to 600 MHz and 600 to 400 MHz at tt and ss, rxclk duty 48.8 and 51.2 %, k = 0, 3, 7 | lock low within 256 CK | lock low 208 to 248 CK after the change |
| The same with auto-relock | lock at one period within 512 CK after the loss | relock 160 to 208 CK after the loss |
| Restores to 0, 7, 8, 9, 237, 238, 239 and 244, and to 10, 15, 16 and 236 | loss of lock outside the lock range, lock inside it | loss of lock 24 CK after the restore at 0 to 9 and 237 to 244, lock 24 CK after it at 10, 15, 16 and 236 |
| Crossings at 8 and 9, at 237 to 239, and at 10 and 236 | search_fail outside the lock range, lock inside it | search_fail at 8, 9 and 237 to 239, lock at 10 and 236 |
| Restore to 10 on the ff line at 600 MHz, below its 0.5 T point, and to 9 with the point on the cold line's step from code 7 to 8 | loss of lock within 256 CK | loss of lock after 136 and 96 CK; with auto-relock, relock 216 CK after it, and search_fail |
| Search from reset with the point just above code 8, 9 or 10 on the cold line, half a fine step rms, auto-relock, k = 0 and 3, 20000 logic cycles | ends without lock, or locked with no loss | search_fail at 8, lock held at 9 and 10 |
| Votes held one way at codes 0 and 254 | loss of lock | loss of lock 8 CK after the vote |
| Crossing between codes 239 and 240 | search_fail | search_fail |
| Noisy votes at the lock point, half a fine step rms, k = 0, 3, 7 | no loss of lock | none in 4096 logic cycles, 256 to 302 flips at each code |
| Inverted-split trip rate from that noise, worst placement of the lock point (logic.inverted_trip_per_pair) | below 1e-12 a pair | 6.31e-20 a pair |

The supply step is specified at tt. On the bench's plants the same step at ss, 600 MHz moves c from 21 to 13 with lock held in all 32 runs, and at ff, 400 MHz it is 29.6 codes on the plant's 9.4 ps fine step (21.1 codes with the drawn interpolator's 13.2 ps step), which trips the slew limit. The ff case is listed in `signoff/pending` (see the failure note on the slew limit).

### 1.6 Temperature ramps and lock from reset

The model bench runs the temperature ramp both ways, −40 to 105 °C and 105 to −40 °C at 20 °C/ms, at k = 3 and 7, each from a lock from reset at its first temperature. Skew counts only over 32-CK windows with lock high throughout, and a failed lock at the first temperature counts as one loss. The model also locks from reset at −40, 27 and 105 °C. The table gives the lock codes of the CI run named above, with the code range that the ramps cover.

| Corner, frequency | Lock code from reset at −40 / 27 / 105 °C | Ramp code range | Losses over the four ramps |
|---|---|---|---|
| tt, 400 MHz | 84 / 91 / 93 | 84 to 93 | 0 |
| tt, 600 MHz | 40 / 43 / 46 | 40 to 46 | 0 |
| ss, 400 MHz | 41 / 46 / 51 | 41 to 51 | 0 |
| ss, 600 MHz | search_fail (crossing at 11) / search_fail (crossing at 14) / 17 | 11 to 17 on the 105 to −40 °C ramps | 4 |
| ff, 400 MHz | 141 / 144 / 148 | 141 to 148 | 0 |
| ff, 600 MHz | 77 / 79 / 82 | 77 to 82 | 0 |

At ss, 600 MHz both ramps from −40 °C fail to lock at their start, and both ramps from 105 °C lose lock at 59.3 °C as c enters the guard band. The 105 to −40 °C ramps give the low skew figures at every other point, and the −40 to 105 °C ramps the high ones. The skew extremes are the same at k = 3 and 7.

### 1.7 Control logic through the flow

`flow/flow_bench.py` runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on dll_ctrl with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty of sg13g2_stdcell, a 5 % derate on cells and nets, and clk_logic at 10 ns, a third faster than its 13.3 ns at 600 MHz CK. OpenSTA then times the routed netlist with its parasitics at each corner alone. The figures come from the CI run named above.

| Figure | Value |
|---|---|
| Cells, cell area | 1178, 15314.0 um² |
| Die | 302.1 × 302.1 um, 20 % utilisation |
| Detailed-route violations | 0 |
| Setup / hold slack, slow corner | 2.072 / 0.388 ns |
| Setup / hold slack, fast corner | 3.281 / 0.127 ns |

The core is sparse because detailed routing spent most of its time reaching Metal1 pins from Metal2: at 40 % utilisation the flow took about 640 CPU s, at 20 % with a free site beside each cell about 380.

### 1.8 CPU time

Every bench prints its own CPU seconds (user and system, with the runs it starts), and `.ci/run` prints the wall and CPU time of the whole run. The CI run of commit 969af66 took 1639 s on 8 cores and 130.9 CPU minutes, within the 30 minutes and 150 CPU minutes budgeted and over the 120 aimed at. The typical loop run is the longest of CI and sets its wall time, so `.ci/run` gives the tests and the interpolator's sign-off a core each and the DLL's sign-off the rest. Run with every core shared among them, the same tree took 1855 s and 142.6 CPU minutes (commit d01f325), and its tt loop 1751 CPU s. The next table gives each bench's share in the run of 969af66.

| Bench | Runs | CPU seconds |
|---|---|---|
| loop | tt, ss, ff at 600 MHz | 1549, 742, 1317 |
| model | three corners at 400 and 600 MHz | 195 / 191, 204 / 191, 189 / 185 |
| range | three corners at 400 and 600 MHz | 116 / 85, 126 / 105, 134 / 117 |
| line_code | three corners at 400 and 600 MHz | 154 / 127, 278 / 235, 158 / 132 |
| psij | ss, 600 MHz | 460 |
| flow | once | 334 |
| logic | once, and again under its fault | 6 |
| pi, in `signoff/pi.toml` | tt, ss, ff at 600 MHz, and again under its fault | 65, 67, 56 |

The circuit fault circuit_stage_input would run the model bench at every corner and frequency again, about 1,200 CPU s, while it can catch nothing (see `signoff/pending`), so it is planted only at a release.

## 2. Commands

The main job, the split run of the loop at the typical corner:

    make loop

The tests:

    make test

Each does its own set-up on a fresh machine. `make setup`, which every bench target runs first, installs the Python packages that the project imports (NumPy and pytest) where they are missing, builds the Verilator model of the logic (`make cosim`) and writes the interpolator's GDS with the klayout module of `$PYTHON_EXE` (`make layout`), whose extracted netlist the analog benches simulate. `make test` installs the packages and builds the Verilator model. `make behavioural` closes the loop around the logic on behavioural stand-ins. `make range`, `make psij`, `make model` and `make line-code` run the other benches at one corner, `make logic` runs the logic bench and reset test, and `make flow` runs the logic's OpenROAD flow and its timing into `build/flow/`. `make layout-plot` redraws `doc/plots/pi_layout.png` from the GDS. `make loop-cm` runs the loop at ss with CK at 0.3 and 0.9 V common mode, and `make loop-full` runs it at tt from a restore five fine steps below lock. Neither runs in CI. `make signoff` runs both sign-offs.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the design machines. `signoff run signoff/dll.toml` runs every bench at the three corners and holds each figure to the specification's limits, copied unchanged into `signoff/dll.limits.toml`. `signoff run signoff/pi.toml` checks the drawn interpolator (DRC, LVS, extraction, the row fine_step_dnl at three corners on its extracted netlist, and its layout fault) against `signoff/pi.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. CI (`.ci/run`) installs what it uses, builds `make loop`'s prerequisites from a clean tree, runs the tests and both sign-offs, prints that list and its own wall and CPU time.

The CI run of commit 969af66, in a clean clone with an empty HOME, exited 0 with SIGNOFF OPEN for `signoff/dll.toml` and SIGNOFF PASS for `signoff/pi.toml`, after 1639 s on 8 cores and 130.9 CPU minutes (user and system). Its row figures equal those of the run of commit bf64c43. A 2-core machine was not measured. The planted faults judged in it are logic_inverted_polarity (caught by logic_bench) and pi_layout_probe_route (caught by fine_step_dnl at every corner). The circuit fault circuit_stage_input is planted only with `--release`, as `signoff/pending` says.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | Analog blocks, one subcircuit a file, and the analog top |
| layout/ | The interpolator's layout script and its picture's generator |
| rtl/ | Control logic and its co-simulation wrapper |
| tb/ | Logic testbench, reset test and the model's plants for them |
| flow/ | OpenROAD flow script, constraints and timing of the control logic |
| benches/ | Block testbenches, the behavioural stand-ins in benches/behavioural/, the transistor loop's register port stand-in and the decks' CPU-time reader |
| model/ | Loop model, measurement code and the command benches that signoff runs |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, design-failure notes and plots (doc/plots/, each made by a make target) |
| mk/ | Makefile fragments for the logic, its testbenches, the layout and the flow |
