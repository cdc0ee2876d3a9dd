# DDR3 register-controlled DLL on IHP SG13G2

An all-digital delay-locked loop for a DDR3 DRAM die, designed on IHP SG13G2 thin-oxide devices at 1.2 V. It holds the forward path from the CK pins through the receiver, interpolator, delay line and DQ driver at one CK period from 400 to 600 MHz, so the DQ edge leaves the die aligned to the CK edge. A replica of the receiver and driver closes the loop through a bang-bang detector. The control logic finds the lock code with a delay range search and a 4-bit SAR, then tracks drift in fine steps, alternating c and c + 1 on every logic cycle, and follows a fast step with a slew of one fine step a logic cycle.

```
 CK_P/CK_N ─► rx ─rxclk─► pi ─linein─► line (32 NAND-pair stages) ─dllclk─► dqdrv ─► DQ (1 pF)
               │  │        ▲ fine[6:0]   ▲ sel[31:0]                 │
               │  │        └── retime ◄── code[7:0] ◄── dll_ctrl     └─► repdrv ─► rx' ─fbclk─┐
               │  └─rxclk_b─► div8 ─clk_logic─► dll_ctrl ◄── pd ◄──────────────────────────────┤
               └─rxclk──────────────────────────────────────► pd (samples rxclk on fbclk) ◄────┘
```

The datasheet (`doc/datasheet.md`) gives the pins, registers, operation, characteristics and area. Every analog block is a SPICE subcircuit in `cells/`, on kit transistors and passives, and `cells/dll_analog.spice` connects them. The interpolator is also drawn, by the klayout.db script `layout/pi_layout.py` on the kit's PCells, and every bench simulates the netlist extracted from its layout. The other blocks carry estimated wire loads. The control logic is synthesisable SystemVerilog in `rtl/`. It runs with the transistors in ngspice through d_cosim and Verilator.

## 1. Results

The figures below come from the CI run of `signoff run signoff/dll.toml` on commit 593d265, at the corners tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C), unless a row names another run. "Pi extracted" means the transistor netlists of `cells/` with estimated wire loads and the interpolator's netlist extracted from its layout (capacitance only), which every analog bench of `signoff/dll.toml` simulates. "Model" means the phase-domain loop model with parameters measured on the pi-extracted transistors at the same corner and frequency, "behavioural" the logic on the model's plant, and "routed" the control logic after the OpenROAD flow. Rows that miss or were not measured are listed in `signoff/pending` with their reasons, and bold figures miss their limit.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| lock_typical, CK held after the first split vote | ≥ 32 CK | 34.0 | | | loop | pi extracted |
| lock_corners | ≥ 32 CK | 34.0 | 34.0 | 34.0 | loop | pi extracted |
| static_skew, mean DQ − CK over the 32 locked CK | ±40 ps | 7.40 | 15.23 | 6.63 | loop | pi extracted |
| model_agreement, settling after a one-step restore | ≤ 20 % | 0.0 | 0.0 | 0.0 | loop | pi extracted and model |
| analog_power, 600 MHz into 1 pF | ≤ 8 mW | 4.57 | (3.57) | (6.11) | loop | pi extracted |
| line_spare_low, 400 / 600 MHz | ≥ 2 steps | 12.14 / 6.08 | 6.76 / 2.53 | 19.55 / 11.01 | range | pi extracted |
| line_spare_low_cold, ss at −40 °C, 400 / 600 MHz | ≥ 2 steps | | 6.26 / 2.22 | | range | pi extracted |
| line_spare_high, 400 / 600 MHz | ≥ 2 steps | 19.76 / 25.83 | 25.12 / 29.36 | 12.35 / 20.89 | range | pi extracted |
| code_change, worst edge at a code change, 400 / 600 MHz | ≤ 1 step | 0.06 / 0.09 | 0.06 / 0.30 | 0.10 / 0.08 | line_code | pi extracted, routed logic timing |
| code_change_edges, extra or missing edges | 0 | 0 / 0 | 0 / 0 | 0 / 0 | line_code | pi extracted, routed logic timing |
| code_change_split, codes 15 and 16 at 600 MHz, −40 / 105 °C | ≤ 1 step | | 0.21 / 0.28 | | line_code | pi extracted, routed logic timing |
| code_change_edges_split, the same changes | 0 | | 0 / 0 | | line_code | pi extracted, routed logic timing |
| duty_cycle, ten mismatch samples at 600 MHz, least / greatest | 46 to 54 % | 48.92 / 51.47 | 47.97 / 51.65 | 49.55 / 51.91 | duty | pi extracted |
| supply_jitter, 20 mV at 10 MHz on vdd | ≤ 80 ps p-p | | 47.13 | | psij | pi extracted |
| lock_time, 400 / 600 MHz | ≤ 512 cycles | 208 / 184 | 192 / 176 | 240 / 208 | model | model |
| false_lock, 400 / 600 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| ramp_lock, losses over both ramps at k = 3 and 7, 400 / 600 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| ramp_skew_low, 400 / 600 MHz | ±60 ps | −10.46 / −13.54 | −31.86 / −29.35 | −11.96 / −9.50 | model | model |
| ramp_skew_high, 400 / 600 MHz | ±60 ps | 22.15 / 16.37 | 23.78 / 25.22 | 16.27 / 17.79 | model | model |
| random_jitter (stretch) | ≤ 3 ps rms | not built | | | | |
| logic_bench and logic_reset | 0 failures, 0 unknown outputs after reset | 143 cases, 0 failures, 0 unknown outputs | | | logic | behavioural |
| flow_violations | 0 | 0 | | | flow | routed |
| setup_slow / hold_slow, 5 % derate | ≥ 0 ns | 0.065 / 0.368 | | | flow | routed |
| setup_fast / hold_fast, 5 % derate | ≥ 0 ns | 0.641 / 0.120 | | | flow | routed |

Power is specified at tt, and the ss and ff figures in parentheses are for information. The flow rows are judged once, at the flow's own slow and fast corners. The row line_spare_low_cold is the project's own, the slow corner's cold end at both frequencies, since the corner list holds ss only at 105 °C. The loop bench characterises the blocks with its main run at the transistor deck's own maximum step, 150 a CK, so that the model and the deck carry about the same integration error; the model's DQ phase then lies within 0.55 to 1.37 ps rms of the transistors' and both loops settle on the same split at every corner (see the failure note on model agreement at ff). The setup slack at the slow Liberty corner is that of the code ports against retime's window (section 1.7). The code-change bench times each code bit through the routed clock tree, code flops and output buffers of the logic (`benches/code_path.spice`, which `flow/code_path.py` writes from the routed design and the flow bench checks) and runs the changes at those times. Its rows code_change_split and code_change_edges_split are the project's own, codes 15 and 16 at ss and 600 MHz at −40 and 105 °C, where the slow corner locks (see the failure note on the routed code timing).

### 1.1 The loop on transistors

Every corner runs the split run at 600 MHz. The settling run puts behavioural blocks, fitted to that corner's block decks, around the Verilated logic in ngspice through d_cosim, and runs the search and SAR from reset at 400 and 600 MHz and restores five fine steps each side of lock. The transistor part then runs the whole analog top on transistors with the same logic, restored at k = 0 one fine step off the settling run's lock code, below it at tt and ff and above it at ss, and stops once its window of 32 CK after the first split vote is complete. The model is restored at the same code and compared CK by CK. The table gives the figures of the CI run named above.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run, lock code from reset at 600 / 400 MHz | 46 / 95 | 17 / 51 | 86 / 155 (see below) |
| Settling run, CK from reset release to lock at 600 / 400 MHz | 178.4 / 202.1 | 169.5 / 186.2 | 202.3 / 234.0 |
| Restored code, k = 0 | 45 | 18 | 85 |
| DQ − CK phase error at the restore | −15.7 ps | +14.5 ps | −9.7 ps |
| First correction of c | +1 | −1 | +1 |
| Code sequence from the restore, one a logic cycle | 45 46 45 47 46 47 46 47 46 47 46 | 19 18 19 18 18 17 | 85 86 85 87 86 87 86 87 86 87 86 |
| CK from the restore to the last move of c | 24 | 24 | 24 |
| Lower code of the final split | 46 | 17 | 86 |
| Lock held after the first split vote | 34.0 CK | 34.0 CK | 34.0 CK |
| Static skew, mean / peak-to-peak | 7.40 / 15.40 ps | 15.23 / 56.54 ps | 6.63 / 11.31 ps |
| Falling-edge skew, mean | 7.07 ps | 11.90 ps | 19.89 ps |
| DQ duty over the window | 49.98 % | 49.80 % | 50.80 % |
| Analog power over the window | 4.57 mW | 3.57 mW | 6.11 mW |
| Model from the same code, CK to the last move / final code | 24 / 46 | 24 / 17 | 24 / 86 |
| Model against transistors, rms / worst phase difference | 0.79 / 1.84 ps | 1.37 / 1.93 ps | 0.55 / 1.67 ps |
| Bench CPU time, characterisation and settling included | 751 s | 492 s | 801 s |

The logic cycle is 8 CK at every corner. From one step off, the tracker reads one agreeing pair, moves once and locks at the next split vote, 24 CK after the restore, as the model does at every corner. At ss lock rose at the first split vote and c then moved once more, from 18/19 to 17/18, inside the window, so its peak-to-peak spans three codes. In every run lock held through the window with no loss of lock. The deck runs at 150 steps a CK, which reads DQ 0.8 ps later than 200 steps a CK at tt and about 10 ps earlier than 50 (see the failure note on the loop deck's time step). In that CI run the settling run at ff and 400 MHz printed search_fail: the co-simulation link stopped delivering the logic's code to the plant after code 80, so the plant's line stayed there while the search scanned on. The reader now fails a record whose DQ leaves off the fit's forward delay of its cycle's code and runs the case again with the divider 0.5 ps later; run so on that CI run's ff fit, the case locks on code 155 after 234.0 CK, the figure in the table (see the failure note on the settling run's lost edges).

The transistor deck starts with the regulator at the load that the characterisation measured and the replica driver's outputs at their settled levels, since from rest the regulator needs about 200 ns to take up the running line's load and DQ drifts by 20 ps meanwhile. The register port stand-in releases the logic's reset and writes OVERRIDE and CTRL while the divider is held in reset, clocking the logic with a boot clock four times as fast as CK that stops after 6 CK. The restore is applied about 4 CK after the start, and the divider is released 8 CK later. The restored code's logic cycle is counted as the one before the divider's first edge.

Two more loop runs are make targets outside CI, since each costs about as much as a corner of the CI run. Their last results follow. Neither has been run on the cells of the CI run named above.

| Target | Run | Figures |
|---|---|---|
| `make loop-cm`, ss, CK at 0.3 / 0.9 V common mode | loop-cm, on commit b5590fe with the replica load, trim and settled replica read of commit 33ee486, before the rsil bias and the divider's reset, pi extracted; the loop bench now characterises the blocks at the deck's own common mode | Lock code 16 at both ends, settling error 0 % (rms phase difference 1.26 / 1.99 ps), lock held 34.0 CK, static skew 5.23 / 11.74 ps against 12.64 ps at 0.6 V in the same tree, a spread of 7.4 ps, 759 / 755 CPU s. Before the replica repair (commit befee8b) the same runs gave 21.72 / 28.13 ps against 0.59 ps. |
| `make loop-full`, tt, restored five fine steps below lock | loop-full, on commit 9e7c167, schematic interpolator before it was drawn | Restored at 38, phase error −84.6 ps, c moved up one step every four logic cycles to 43/44 in 152 CK, as the model did (settling error 0 %, rms phase difference 2.59 ps). Lock held 34.0 CK after the first split vote, static skew 15.88 ps, DQ duty 49.78 %, 4.19 mW. 3082 CPU s. |

### 1.2 Blocks

The next table gives supporting figures, from the CI run unless a run is named. Block testbenches in `benches/` run outside CI on the schematic.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Coarse step, mean over the line, 400 / 600 MHz | 137.9 / 138.2, 197.8 / 198.6, 97.8 / 97.9 ps | tt, ss, ff | range | pi extracted |
| Coarse step at ss and −40 °C, 400 / 600 MHz | 207.7 / 208.3 ps | ss | range, row line_spare_low_cold | pi extracted |
| Interpolator step 1, 600 MHz, read on the first edge of the code | 20.2 / 27.7 / 13.3 ps | tt / ss / ff | range | pi extracted |
| Largest step of the loop table, the first coarse step, 600 MHz | 58.8 / 91.7 / 43.8 ps | tt / ss / ff | range | pi extracted |
| Loop delay at code 0, 600 MHz | 827.0 / 1165.1 / 589.2 ps (1203.8 ps at ss and −40 °C) | tt / ss / ff | range | pi extracted |
| Replica mismatch t_rx − t_rx' + t_dqdrv − t_repdrv, 600 MHz, CK at 0.3 / 0.6 / 0.9 V common mode | −2.20 / 0.58 / 3.70, −9.66 / −6.12 / 0.61, 1.70 / 3.19 / 4.80 ps (−11.93 / −13.87 / −4.14 ps at ss and −40 °C) | tt, ss, ff | range | pi extracted |
| Replica path read by the characterisation less a 22-CK static run, at code 8 / at the lock code | −0.29 / −0.88, +0.07 / +0.10, −0.53 / −0.84 ps | tt, ss, ff | `make replica-check`, on commit b5590fe with the replica changes of commit 33ee486 | pi extracted |
| Detector offset, 600 MHz | 1.83 / 4.32 / −0.20 ps | tt / ss / ff | loop | pi extracted |
| Temperature coefficient of the loop delay at code 0, 600 MHz | +32 / −211 / +249 ppm/°C | tt / ss / ff | model | pi extracted |
| Bias mirror current, NMOS / PMOS copy (rsil degeneration) | 29.97 / 29.05, 23.94 / 23.17 (25.30 / 24.48 at −40 °C), 40.85 / 39.76 uA | tt, ss, ff | benches/bias.sp, on commit b5590fe with the rsil bias | schematic |
| Bias start-up from 0 V | 797, 868 (915 at −40 °C), 743 ns | tt, ss, ff | benches/bias.sp, as above | schematic |
| Regulator ripple ratio at 10 MHz, decoupling | 0.109 at ss (0.058 at ss and −40 °C), 400 pF (381 pF at ss) from 32,000 um² of thin oxide | ss | benches/vreg.sp, on commit b5590fe | schematic |
| Divider reset released at 16 points over one clk period, 600 MHz: bad releases, worst first-edge offset from the grid | 0, +0.2 ps; 0, −0.6 ps; 0, +0.2 ps | tt; ss; ff | benches/div8.sp, on commit c40a808, with the logic's clock port as load | schematic |
| Divider clock to clk_logic, 600 MHz, with the logic's clock port as load | 211 / 297 / 153 ps | tt / ss / ff | benches/div8.sp, as above | schematic |
| rxclk fall to clk_logic, and to the code at retime, through the routed clock tree, code flops and output buffers | 229 and 713 to 754, 323 and 998 to 1058, 165 and 518 to 544 ps | tt, ss, ff | line_code | routed logic, schematic |
| Last code bit before the linein fall that takes it, 600 MHz, change up / down, codes 31 and 32 | 1291 / 1170, 1155 / 983, 1392 / 1305 ps (retime's aperture opens 296, 420 and 218 ps before it) | tt, ss, ff | line_code | pi extracted, routed logic |
| Interpolator at fine 0, rise / fall, 600 MHz | 240.5 / 243.5, 342.6 / 347.8, 170.1 / 173.3 ps | tt, ss, ff | pi, in `signoff/pi.toml` | pi extracted |

### 1.3 Drawn interpolator

The interpolator (`cells/pi.spice`) is drawn by `layout/pi_layout.py`, a klayout.db script that places the kit's PCells in one PMOS row and one NMOS row and draws its own wires (`make layout` writes `build/gds/pi.gds`). The head and the four stage copies stand at the left, with their starving devices outside the span of early and late, and the eight blend bits follow, with the output buffer in the middle of them. The starving devices are drawn in few wide fingers (15 um P and 8 um N), and the far-side lines and the vdd rail cross the PMOS ones on Metal2. Early and late run on Metal3 tracks of one width and length, and the sixteen blend halves meet on one Metal5 line that the sharp inverter taps near its centre. `signoff run signoff/pi.toml` checks it as a block of kind analog, and its bench (`benches/pi.sp`) feeds the extracted netlist from sources at the vdll and bias levels that the loop's characterisation finds at each corner, with the line's entry NANDs and retime's clock pins as its load. Its sources now sit at the levels that the loop bench's characterisation finds with the rsil bias. The delay and step figures below come from the CI run of commit 12e7e68, whose fine_step_dnl figures the CI run of commit 593d265 repeats, the layout fault's figures from the CI run of commit bf64c43, and the wiring capacitance from `signoff extract` on the same layout.

| Figure | tt | ss | ff |
|---|---|---|---|
| DRC (kit deck), LVS (Magic and netgen) | zero errors, 128 devices and 13 ports matched | | |
| Area, pi.area_um2 | 5508.4 um² | | |
| Devices in the extracted netlist | 246, against 484 with the starving devices in 5 um P and 2 um N fingers | | |
| Extracted wiring capacitance | 399.9 fF, of which early 23.7, late 23.6 and blend 16.2 fF | | |
| Fine 0, rise / fall | 240.5 / 243.5 ps | 342.6 / 347.8 ps | 170.1 / 173.3 ps |
| Fine 7, rise / fall | 364.6 / 364.8 ps | 518.3 / 521.4 ps | 257.8 / 260.6 ps |
| Mean fine step, rise / fall | 17.73 / 17.34 ps | 25.10 / 24.80 ps | 12.52 / 12.47 ps |
| fine_step_dnl, worst step as a fraction of the mean minus one (limit ±0.5) | −0.184 | −0.173 | −0.157 |
| Fine window from the last fine-7 edge to the next rising edge | 466 ps | 312 ps | 572 ps |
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

| Corner, frequency | Lock code from reset at −40 / 27 / 105 °C | Spare below T at −40 / 27 / 105 °C, coarse steps | Losses over the four ramps |
|---|---|---|---|
| tt, 400 MHz | 96 / 95 / 95 | 12.21 / 12.14 / 12.13 | 0 |
| tt, 600 MHz | 45 / 46 / 46 | 6.00 / 6.08 / 6.14 | 0 |
| ss, 400 MHz | 47 / 49 / 51 | 6.27 / 6.50 / 6.76 | 0 |
| ss, 600 MHz | 15 / 16 / 17 | 2.24 / 2.37 / 2.53 | 0 |
| ff, 400 MHz | 154 / 150 / 145 | 19.55 / 19.02 / 18.43 | 0 |
| ff, 600 MHz | 85 / 84 / 82 | 11.01 / 10.82 / 10.61 | 0 |

Every corner locks from reset at every temperature, and no ramp loses lock. At ss and 600 MHz the lowest lock code is 15 at −40 °C, five codes above the lock floor of code 10, and the line keeps 2.24 coarse steps below the period there (2.22 on the range bench). Before the rsil bias and the guard band of one coarse step, the model at that point raised search_fail from reset at −40 and 27 °C and both ramps from 105 °C lost lock at 59.3 °C (see the failure notes on the bias temperature coefficient and on the guard band at the slow, cold corner). With the rsil bias the loop delay at code 0 grows when hot at ff (+249 ppm/°C at 600 MHz), so the lock code falls from 154 to 145 over the range at 400 MHz. The 105 to −40 °C ramps give the low skew figures at most points, and the −40 to 105 °C ramps the high ones. The skew extremes are the same at k = 3 and 7.

### 1.7 Control logic through the flow

`flow/flow_bench.py` runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on dll_ctrl with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty of sg13g2_stdcell, a 5 % derate on cells and nets, and clk_logic at 10 ns, a third faster than its 13.3 ns at 600 MHz CK. OpenSTA then times the routed netlist with its parasitics at each corner alone. The code ports must settle 0.05 to 1.27 ns after clk_logic, the window that retime takes at 600 MHz less the clock uncertainty, so the flow's repair sizes the code flops and their output buffers up and keeps the flops' outputs off the logic they feed. The figures come from the CI run named above.

| Figure | Value |
|---|---|
| Cells, cell area | 1170, 15406.5 um² |
| Die | 298.5 × 298.5 um, 20 % utilisation |
| Detailed-route violations | 0 |
| Setup / hold slack, slow corner | 0.065 / 0.368 ns |
| Setup / hold slack, fast corner | 0.641 / 0.120 ns |
| Code ports after clk_logic, slow corner | 0.95 to 1.01 ns, against 1.07 ns at the latest |

The worst setup path at the slow corner ends at a code port, whose window the slow Liberty (1.08 V, 125 °C, slower than the ss corner) narrows to 65 ps of slack; at ss the transistor bench puts the code 0.68 to 0.74 ns after clk_logic. The core is sparse because detailed routing spent most of its time reaching Metal1 pins from Metal2: at 40 % utilisation the flow took about 640 CPU s, at 20 % with a free site beside each cell about 380.

### 1.8 CPU time

Every bench prints its own CPU seconds (user and system, with the runs it starts), and `.ci/run` prints the wall and CPU time of the whole run. The CI run of commit 593d265 took 1028 s (17 min) on 8 cores and 94.8 CPU minutes, within the 30 minutes and the 120 CPU minutes aimed at. The DLL's rows took 891 s and its planted faults 128 s after them. The machine runs the same benches 40 to 50 % faster than in the CI runs of commits d28f4ca and 4815b25 (2518 and 2355 s, 178.0 and 165.2 CPU minutes), the duty samples 8 to 11 CPU s against 17 to 22 s there and 13 to 15 s in commit 12e7e68. The longest single run is the ff loop (801 CPU s), whose transistor part runs 24 CK to its final split, as the model does. The loop bench's characterisation, at its deck's step, takes about 131 CPU s a corner, about 45 s more than at the 16.7 ps step that it used before. A 2-core machine was not measured. The next table gives each bench's share in the CI run of commit 593d265.

| Bench | Runs | CPU seconds |
|---|---|---|
| loop | tt, ss, ff at 600 MHz | 751, 492, 801 |
| model | three corners at 400 and 600 MHz | 132 / 131, 121 / 105, 103 / 94 |
| range | three corners at 400 and 600 MHz, and ss at −40 °C | 708 in all (about 89 a run) |
| line_code | three corners at 400 and 600 MHz, and codes 15 and 16 at ss, 600 MHz, −40 and 105 °C | 956 in all, of which the routed code timing takes about 15 % |
| duty | ten samples at each corner, and again under its fault | 273, and 249 |
| psij | ss, 600 MHz | 262 |
| flow | once | 200 |
| logic | once, and again under its fault | 11 |
| pi, in `signoff/pi.toml` | tt, ss, ff at 600 MHz, and again under its fault | 37, 41, 31, and 106 s of wall time for the fault |

The two faults on the model's rows, circuit_stage_input and replica_trim_decimal, would each run the model bench at every corner and frequency again, about 870 CPU s each, so both are planted only at a release (see `signoff/pending`).

### 1.9 Corner crossings

`make crossings` runs every block testbench once at the four crossings that the specification's supply and temperature ranges allow, from `benches/crossings.toml`, which lies outside `signoff/` so that CI never runs it. Its rows are the project's own block budgets, not limits of the specification. The crossings are ss at 1.14 V and −40 °C (wcs passives), ff at 1.14 V and 105 °C (bcs passives), and the passives against the transistors, ss with bcs and ff with wcs passives at their sign-off supply and temperature. The table gives the run on commit 6a48e3a, before the divider retimed its output, which took about 25 minutes on 8 cores, and bold figures miss their budget. It has not been run on the present divider.

| Figure (budget) | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C | ss, 105 °C, bcs passives | ff, 1.26 V, −40 °C, wcs passives |
|---|---|---|---|---|
| Line spare below T at 400 / 600 MHz (≥ 2 steps) | 6.26 / 2.23 | 15.09 / 8.02 | 7.16 / 2.75 | 18.65 / 10.44 |
| Line spare above T at 400 / 600 MHz (≥ 2 steps) | 25.62 / 29.65 | 16.81 / 23.88 | 24.74 / 29.15 | 13.23 / 21.45 |
| Replica mismatch, range bench, 400 / 600 MHz (±15 ps) | −10.20 / −13.99 | 1.32 / 0.16 | −2.50 / −4.90 | 3.85 / 1.75 |
| Bias current, start-up from 0 V | 25.3 uA, 915 ns | 37.7 uA, 837 ns | 36.5 uA, 919 ns | 26.7 uA, 726 ns |
| Regulator ripple ratio at 10 MHz (≤ 0.25) | 0.058 | 0.121 | 0.097 | 0.056 |
| Regulator headroom at the ripple trough (≥ 40 mV) | 60.1 mV | 44.3 mV | 49.5 mV | 65.5 mV |
| Regulator drop with the line running (60 to 80 mV at ss) | 79.4 mV | | 67.6 mV | |
| vdll below vdd at the end of the 40 us start-up run (≤ 80 mV) | **116.8 mV** | 50.8 mV | 58.9 mV | **127.3 mV** |
| Regulator quiescent power (≤ 200 uW) | 102.2 uW | **220.3 uW** | 157.5 uW | 153.2 uW |
| Receiver and driver bench, replica mismatch / DQ driver fall less rise (±15 / ±10 ps) | **no operating point** | −0.37 / −4.34 ps | −4.79 / **−11.64 ps** | 2.07 / −7.29 ps |
| Detector offset (±8 ps) | −0.06 ps | −1.31 ps | 3.57 ps | −0.74 ps |
| Divider ratio at 600 and 400 MHz | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 |
| Interpolator DNL (±0.5) | −0.207 | −0.131 | −0.172 | −0.159 |
| Interpolator at fine 0 (≤ 350 ps) | 344.8 ps | 210.7 ps | 338.8 ps | 171.8 ps |
| Fine window (≥ 300 ps) | **297.4 ps** | 512.8 ps | 319.5 ps | 569.0 ps |
| Line at code 0, fall less rise | 589.0 ps, −0.22 ps | 359.0 ps, 2.83 ps | 577.2 ps, −11.29 ps | 297.4 ps, −2.32 ps |
| Retime fine / select settling, decode errors | 134 / 504 ps, 0 | 94 / 314 ps, 0 | 134 / 494 ps, 0 | 74 / 254 ps, 0 |

The rsil bias cleared the line's range, the interpolator's fine-0 delay and the regulator's drop at the slow-and-cold crossing, which missed on the cells of commit b5590fe (1.85 steps, 350.4 ps and 83.0 mV). The fine window there is 2.6 ps short of its 300 ps budget, the regulator has not finished its start-up after 40 us at either cold crossing, its quiescent power at ff, 1.14 V and 105 °C is 220 uW (the bias current is higher there now), the DQ driver's duty share misses with bcs passives at ss, and benches/rxdrv.sp finds no operating point at ss and −40 °C, where the range bench, which starts from the regulator's own operating point, runs. These stay in `signoff/pending` (see the failure note on the corner crossings). signoff writes no table value for a row whose bench failed at any corner, so the receiver bench's figures above come from each run's log.

## 2. Commands

The main job, the split run of the loop at the typical corner:

    make loop

The tests:

    make test

Each does its own set-up on a fresh machine. `make setup`, which every bench target runs first, installs the Python packages that the project imports (NumPy and pytest) where they are missing, builds the Verilator model of the logic (`make cosim`) and writes the interpolator's GDS with the klayout module of `$PYTHON_EXE` (`make layout`), whose extracted netlist the analog benches simulate. `make test` installs the packages and builds the Verilator model. `make behavioural` closes the loop around the logic on behavioural stand-ins. `make range`, `make psij`, `make model`, `make duty` (ten mismatch samples) and `make line-code` run the other benches at one corner, `make logic` runs the logic bench and reset test, and `make flow` runs the logic's OpenROAD flow and its timing into `build/flow/`, after which `python3 flow/code_path.py` rewrites `benches/code_path.spice` from the routed design, as the flow bench requires. `make layout-plot` redraws `doc/plots/pi_layout.png` from the GDS. `make bringup` builds the bring-up code of `bringup/` with g++ into `build/bringup/libdll_bringup.so`. It drives the register port through three callbacks (read a register, write a register, wait a number of logic cycles), restarts the search by clearing and setting enable, waits for lock up to a bound in logic cycles and reads CODE and LOCKCODE. A failed search is cleared and then searched again or restored from a saved code, and tracking is then enabled with loss of lock reported. `tests/test_bringup.py` runs it through ctypes on the model's register block (`model/registers.py`): lock at every corner of the logic bench's plant at 400 and 600 MHz, time-outs, both ways out of a failed search, loss of lock after a delay step, and bad register values refused before anything is written. The model applies each register access between two logic edges, without the RTL's request handshake. `make loop-cm` runs the loop at ss with CK at 0.3 and 0.9 V common mode, `make loop-full` runs it at tt from a restore five fine steps below lock, `make replica-check` compares the characterisation's replica path with 22-CK static runs at every corner, and `make crossings` (or `crossings-cold`, `crossings-hot` and `crossings-passives`) runs the block testbenches at the corner crossings. None of them runs in CI. `make signoff` runs both sign-offs.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the design machines. `signoff run signoff/dll.toml` runs every bench at the three corners and holds each figure to the specification's limits, copied unchanged into `signoff/dll.limits.toml`. `signoff run signoff/pi.toml` checks the drawn interpolator (DRC, LVS, extraction, the row fine_step_dnl at three corners on its extracted netlist, and its layout fault) against `signoff/pi.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. CI (`.ci/run`) installs what it uses, builds `make loop`'s prerequisites from a clean tree, runs the tests and both sign-offs, prints that list and its own wall and CPU time.

The CI run of commit 593d265, in a clean clone with an empty HOME, exited 0 with SIGNOFF PASS for both `signoff/dll.toml` and `signoff/pi.toml` and 673 tests passed, after 1028 s on 8 cores and 94.8 CPU minutes (user and system), within the CI budget of 30 minutes and 150 CPU minutes (section 1.8). Every row held in it at every corner where it is judged. `signoff/pending` still lists the project's open items: the planted faults judged only at a release, a target met at tt only, and the parts not built yet (among them the stretch row random_jitter, which no bench measures). A 2-core machine was not measured. The planted faults judged in it are logic_inverted_polarity (caught by logic_bench), dqdrv_first_stage_swap (caught by duty_cycle at every corner) and pi_layout_probe_route (caught by fine_step_dnl at every corner). The faults circuit_stage_input and replica_trim_decimal are planted only with `--release`. replica_trim_decimal was run once outside CI, at tt and 600 MHz, where it moved ramp_skew_low to −168.71 ps, and circuit_stage_input is a listed miss, as `signoff/pending` says.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | Analog blocks, one subcircuit a file, and the analog top |
| layout/ | The interpolator's layout script and its picture's generator |
| rtl/ | Control logic and its co-simulation wrapper |
| tb/ | Logic testbench, reset test and the model's plants for them |
| flow/ | OpenROAD flow script, constraints and timing of the control logic, and the writer of its routed clock-to-code path |
| benches/ | Block testbenches, the code-change deck and the routed clock-to-code path it runs (generated), the corner-crossing configuration and its table writer, the behavioural stand-ins in benches/behavioural/, the transistor loop's register port stand-in and the decks' CPU-time reader |
| model/ | Loop model, measurement code and the command benches that signoff runs |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, design-failure notes and plots (doc/plots/, each made by a make target) |
| mk/ | Makefile fragments for the logic, its testbenches, the layout, the flow and the corner crossings |
