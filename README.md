# DDR3 register-controlled DLL on IHP SG13G2

An all-digital delay-locked loop for a DDR3 DRAM die, designed on IHP SG13G2 thin-oxide devices at 1.2 V. It holds the forward path from the CK pins through the receiver, interpolator, delay line and DQ driver at one CK period from 400 to 600 MHz, so the DQ edge leaves the die aligned to the CK edge. A replica of the receiver and driver closes the loop through a bang-bang detector. The control logic finds the lock code with a delay range search and a 4-bit SAR, then tracks drift in fine steps, alternating c and c + 1 on every logic cycle.

```
 CK_P/CK_N ─► rx ─rxclk─► pi ─linein─► line (32 NAND-pair stages) ─dllclk─► dqdrv ─► DQ (1 pF)
               │  │        ▲ fine[6:0]   ▲ sel[31:0]                 │
               │  │        └── retime ◄── code[7:0] ◄── dll_ctrl     └─► repdrv ─► rx' ─fbclk─┐
               │  └─rxclk_b─► div8 ─clk_logic─► dll_ctrl ◄── pd ◄──────────────────────────────┤
               └─rxclk──────────────────────────────────────► pd (samples rxclk on fbclk) ◄────┘
```

Every analog block is a SPICE subcircuit in `cells/`, on kit transistors and passives, and `cells/dll_analog.spice` connects them. The interpolator is also drawn, by the klayout.db script `layout/pi_layout.py` on the kit's PCells, and every bench simulates the netlist extracted from its layout. The other blocks carry estimated wire loads. The control logic is synthesisable SystemVerilog in `rtl/`. It runs with the transistors in ngspice through d_cosim and Verilator.

## 1. Results

The figures below come from the CI run of `signoff run signoff/dll.toml` on commit b56e604, at the corners tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C), unless a row names another run. "Pi extracted" means the transistor netlists of `cells/` with estimated wire loads and the interpolator's netlist extracted from its layout (capacitance only), which every bench of `signoff/dll.toml` simulates. "Schematic" means the netlists of `cells/` alone, and "model" means the phase-domain loop model with parameters measured on the pi-extracted transistors at the same corner and frequency. Rows that miss or were not measured are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| lock_typical, CK held after the first split vote | ≥ 32 CK | 34.0 | | | loop | pi extracted |
| lock_corners | ≥ 32 CK | 34.0 | 34.0 | 34.0 | loop | pi extracted |
| static_skew, mean DQ − CK over the 32 locked CK | ±40 ps | 7.84 | 0.59 | 16.18 | loop | pi extracted |
| model_agreement, settling after a two-step restore | ≤ 20 % | 0.0 | 0.0 | **57.1** | loop | pi extracted and model |
| analog_power, 600 MHz into 1 pF | ≤ 8 mW | 4.30 | (3.53) | (5.20) | loop | pi extracted |
| line_spare_low, 400 / 600 MHz | ≥ 2 steps | 11.63 / 5.77 | 6.79 / 2.55 | 17.84 / 9.90 | range | pi extracted |
| line_spare_high, 400 / 600 MHz | ≥ 2 steps | 20.26 / 26.13 | 25.10 / 29.35 | 14.04 / 21.98 | range | pi extracted |
| code_change, worst edge at a code change, 400 / 600 MHz | ≤ 1 step | 0.07 / 0.11 | 0.08 / 0.24 | 0.08 / 0.07 | line_code | pi extracted |
| code_change_edges, extra or missing edges | 0 | 0 / 0 | 0 / 0 | 0 / 0 | line_code | pi extracted |
| supply_jitter, 20 mV at 10 MHz on vdd | ≤ 80 ps p-p | | 47.19 | | psij | pi extracted |
| lock_time, 400 / 600 MHz | ≤ 512 cycles | 208 / 184 | 192 / 176 | 232 / 200 | model | model |
| false_lock, 400 / 600 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| ramp_skew_low, 400 / 600 MHz | ±60 ps | −2.08 / −1.57 | −13.99 / **no lock at −40 °C** | 3.98 / 2.50 | model | model |
| ramp_skew_high, 400 / 600 MHz | ±60 ps | 19.42 / 20.38 | 20.92 / **no lock at −40 °C** | 18.92 / 16.78 | model | model |
| logic_bench and logic_reset | 0 failures, 0 unknown outputs after reset | 27 cases, 0 failures, 0 unknown outputs | | | logic | behavioural |
| duty_cycle (ten mismatch samples) and the flow rows | | not built | | | | |

Power is specified at tt, and the ss and ff figures in parentheses are for information. At ff the transistor loop settled one code above the model (77/78 after 88 CK against 76/77 after 56 CK), because the one-period point lies within about 1 ps of the detector's threshold at code 77 and the model's phase there is 1.6 ps later than the transistors' (see the failure note on model agreement at ff). At ss and 600 MHz the model does not lock at −40 °C before its temperature ramp. By the model bench's figures the loop delay at code 16 is about 1624 ps at 105 °C (code 8 plus one coarse step) against a period of 1666.7 ps, and it grows by 591 ppm/°C at code 0 and 870 ppm/°C at code 255 as the die cools, so at −40 °C the one-period crossing falls below code 16, in the first scan segment, where the search raises search_fail by design. A bias whose current follows temperature was tried in five variants, and only the one that doubles the bias current locked (see the failure note on the bias temperature coefficient).

### 1.1 The loop on transistors

Every corner runs the split run at 600 MHz. The settling run puts behavioural blocks, fitted to that corner's block decks, around the Verilated logic in ngspice through d_cosim, and runs the search and SAR from reset at 400 and 600 MHz and restores five fine steps each side of lock. The transistor part then runs the whole analog top on transistors with the same logic, restored at k = 0 two fine steps off the settling run's lock code, below it at tt and ff and above it at ss, and reads its window over the 32 CK after the first split vote. The model is restored at the same code and compared CK by CK. The table gives the figures of the CI run named above.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run, lock code from reset at 600 / 400 MHz | 43 / 90 | 17 / 51 | 76 / 140 |
| Settling run, CK from reset release to lock at 600 / 400 MHz | 178.5 / 202.2 | 169.7 / 186.3 | 194.4 / 226.1 |
| Restored code, k = 0 | 41 | 19 | 74 |
| DQ − CK phase error at the restore | −45.4 ps | +41.7 ps | −33.7 ps |
| First correction of c | +1 | −1 | +1 |
| Code sequence from the restore, one a logic cycle | 41 42 41 43 42 43 42 44 43 44 … | 19 20 19 19 18 19 18 18 17 18 … | 74 75 74 76 75 76 75 77 76 77 76 78 77 78 … |
| CK from the restore to the last move of c | 56 | 56 | 88 |
| Lower code of the final split | 43 | 17 | 77 |
| Lock held after the first split vote | 34.0 CK | 34.0 CK | 34.0 CK |
| Static skew, mean / peak-to-peak | 7.84 / 19.26 ps | 0.59 / 29.17 ps | 16.18 / 12.60 ps |
| Falling-edge skew, mean | −1.11 ps | −4.44 ps | 19.97 ps |
| DQ duty over the window | 49.46 % | 49.70 % | 50.23 % |
| Analog power over the window | 4.30 mW | 3.53 mW | 5.20 mW |
| Model from the same code, CK to the last move / final code | 56 / 43 | 56 / 17 | 56 / 76 |
| Model against transistors, rms / worst phase difference | 2.34 / 6.34 ps | 1.82 / 2.98 ps | 7.13 / 11.31 ps |
| Bench CPU time, characterisation and settling included | 2296 s | 2205 s | 2933 s |

The logic cycle is 8 CK at every corner. In every run the first move of c goes against the phase error read at the restore, lock rises at the first split vote and holds through the window with no loss of lock, and the code then alternates between the two codes around the one-period point. At ff the rms phase difference includes the CK after the transistors moved to 77/78, where the model stayed one code lower. The transistor deck runs at 200 steps a CK, because at 50 a CK it read DQ 10 ps late at tt.

The transistor deck starts with the regulator at the load that the characterisation measured and the replica driver's outputs at their settled levels, since from rest the regulator needs about 200 ns to take up the running line's load and DQ drifts by 20 ps meanwhile. The register port stand-in releases the logic's reset and writes OVERRIDE and CTRL while the divider is held in reset, clocking the logic with CK itself. The restore is applied about 12 CK after the start, and the divider is released 8 CK later. The restored code's logic cycle is counted as the one before the divider's first edge. Before, the same writes took 80 CK of the whole deck on the divider's clock.

Two more loop runs are make targets outside CI, since each costs about as much as a corner of the CI run. Their last results follow.

| Target | Run | Figures |
|---|---|---|
| `make loop-cm`, ss, CK at 0.3 / 0.9 V common mode | loop-cm, on commit befee8b, pi extracted | Restored at 19, settled to 17/18 at both as the model did (settling error 0 %), lock held 34.0 CK, static skew 21.72 / 28.13 ps against 0.59 ps at 0.6 V, DQ duty 50.20 / 49.33 %, 3.47 / 3.61 mW, 1980 / 1999 CPU s. The model, characterised at 0.6 V common mode, differs from the transistors by 19.7 / 26.0 ps rms in phase. With the schematic interpolator on commit 8b571a7 the same runs gave 6.08 / 10.95 ps against 13.05 ps at 0.6 V, so the spread over the common mode has grown from about 7 to 28 ps (see the failure note on skew over the CK common mode). |
| `make loop-full`, tt, restored five fine steps below lock | loop-full, on commit 9e7c167, schematic interpolator before it was drawn | Restored at 38, phase error −84.6 ps, c moved up one step every four logic cycles to 43/44 in 152 CK, as the model did (settling error 0 %, rms phase difference 2.59 ps). Lock held 34.0 CK after the first split vote, static skew 15.88 ps, DQ duty 49.78 %, 4.19 mW. 3082 CPU s. |

### 1.2 Blocks

The next table gives supporting figures, from the CI run unless a run is named. Block testbenches in `benches/` run outside CI on the schematic.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Coarse step, mean over the line, 400 / 600 MHz | 142.7 / 143.0, 197.6 / 198.4, 105.3 / 105.4 ps | tt, ss, ff | range | pi extracted |
| Interpolator step 1, 600 MHz, read on the first edge of the code | 21.2 / 28.0 / 14.5 ps | tt / ss / ff | range | pi extracted |
| Largest step of the loop table, the first coarse step, 600 MHz | 58.6 / 86.5 / 50.1 ps | tt / ss / ff | range | pi extracted |
| Loop delay at code 0, 600 MHz | 841.4 / 1161.5 / 623.2 ps | tt / ss / ff | range | pi extracted |
| Replica mismatch t_rx − t_rx' + t_dqdrv − t_repdrv, 600 MHz | 10.5 / 4.1 / 10.7 ps | tt / ss / ff | range | pi extracted |
| Detector offset, 600 MHz | 0.11 / 2.43 / −1.09 ps | tt / ss / ff | loop | pi extracted |
| Temperature coefficient of the loop delay at code 0, 600 MHz | −353 / −591 / −174 ppm/°C | tt / ss / ff | model | pi extracted |
| Interpolator at fine 0, rise / fall, 600 MHz | 245.0 / 245.5, 345.4 / 347.7, 175.2 / 175.7 ps | tt, ss, ff | pi, in `signoff/pi.toml` | pi extracted |
| DQ duty at the static lock code, 600 MHz | 49.83 / 50.12 / 50.45 % | tt / ss / ff | benches/duty_path.sp, on the cells of commit 8b571a7 | schematic, before the interpolator was drawn |
| DQ duty at the static lock code, 400 MHz | 50.05 / 50.22 / 50.31 % | tt / ss / ff | benches/duty_path.sp, on the cells of commit 8b571a7 (ff with the bench's loaded operating point repaired) | schematic, before the interpolator was drawn |
| Forward path jitter for 20 mV at 10 MHz on vdd, code 20 | 47.19 ps p-p | ss | psij | pi extracted |

### 1.3 Drawn interpolator

The interpolator (`cells/pi.spice`) is drawn by `layout/pi_layout.py`, a klayout.db script that places the kit's PCells in one PMOS row and one NMOS row and draws its own wires (`make layout` writes `build/gds/pi.gds`). The head and the four stage copies stand at the left, with their starving devices outside the span of early and late, and the eight blend bits follow, with the output buffer in the middle of them. Early and late run on Metal3 tracks of one width and length, and the sixteen blend halves meet on one Metal5 line that the sharp inverter taps near its centre. `signoff run signoff/pi.toml` checks it as a block of kind analog, and its bench (`benches/pi.sp`) feeds the extracted netlist from sources at the vdll and bias levels that the loop's characterisation finds at each corner, with the line's entry NANDs and retime's clock pins as its load. The figures below come from the CI run of commit b56e604.

| Figure | tt | ss | ff |
|---|---|---|---|
| DRC (kit deck), LVS (Magic and netgen) | zero errors, 128 devices and 13 ports matched | | |
| Area, pi.area_um2 | 7443.5 um² | | |
| Extracted wiring capacitance, pi.wiring_fF | 635.7 fF, of which early 24.2, late 24.0 and blend 16.2 fF (`signoff extract signoff/pi.toml pi`) | | |
| Fine 0, rise / fall | 245.0 / 245.5 ps | 345.4 / 347.7 ps | 175.2 / 175.7 ps |
| Fine 7, rise / fall | 372.7 / 369.4 ps | 522.2 / 521.7 ps | 267.4 / 266.4 ps |
| Mean fine step, rise / fall | 18.24 / 17.71 ps | 25.25 / 24.85 ps | 13.17 / 12.96 ps |
| fine_step_dnl, worst step as a fraction of the mean minus one (limit ±0.5) | −0.189 | −0.174 | −0.167 |
| Fine window from the last fine-7 edge to the next rising edge | 461 ps | 311 ps | 566 ps |
| Layout fault pi_layout_probe_route, DNL with the fault | +0.804 | +0.800 | +0.762 |

The wiring on early and late is six times the schematic's first estimate, so the head, the stage copies, the blend units and the sharp inverter were resized on the extracted netlist until eight fine steps span one line stage within 1.3 % at every corner (see the failure note on the interpolator's wire load). The fine-0 delay at ss keeps 2 to 5 ps under its 0.35 ns budget. The layout fault is a probe route left on one blend unit's inner node, which DRC and LVS pass and the row catches at every corner.

![Interpolator layout](doc/plots/pi_layout.png)

### 1.4 Behavioural closure

The behavioural closure (`make behavioural`) runs the Verilated logic through d_cosim around behavioural stand-ins of the analog blocks, with the architecture's typical delays (120 ps coarse and 15 ps fine steps). Cycles count CK from the release of rst_n.

| Case | One-period code | Lock code | CK cycles to lock |
|---|---|---|---|
| 600 MHz, search from reset | 70.4 | 70 | 196 |
| 400 MHz, search from reset | 126.0 | 125 | 220 |
| 600 MHz, crossing near code 20 | 20.4 | 20 | 172 |
| 400 MHz, fast-corner steps, crossing near 235 | 235.6 | 235 | 276 |
| 400 MHz, crossing near 245 | 245.6 | search_fail | none |
| Restore at 65 and at 75, k = 0 | 70.4 | 70 | 276 |

## 2. Commands

The main job, the split run of the loop at the typical corner:

    make loop

The tests:

    make test

`make cosim` builds the Verilator model of the logic from source, and `make behavioural` closes the loop around it on behavioural stand-ins. `make range`, `make psij` and `make model` run the other benches at one corner, and `make logic` runs the logic bench and reset test. `make layout` writes the interpolator's GDS with the klayout module of `$PYTHON_EXE`, and `make layout-plot` redraws `doc/plots/pi_layout.png` from it. `make loop-cm` runs the loop at ss with CK at 0.3 and 0.9 V common mode, and `make loop-full` runs it at tt from a restore five fine steps below lock. Neither runs in CI.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the design machines. `signoff run signoff/dll.toml` runs every bench at the three corners and holds each figure to the specification's limits, copied unchanged into `signoff/dll.limits.toml`. `signoff run signoff/pi.toml` checks the drawn interpolator (DRC, LVS, extraction, the row fine_step_dnl at three corners on its extracted netlist, and its layout fault) against `signoff/pi.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source, the GDS included, runs the tests and both sign-offs, and prints that list.

The CI run of commit b56e604 exited 0, with SIGNOFF OPEN for `signoff/dll.toml` and SIGNOFF PASS for `signoff/pi.toml`, after 4043 s on 8 cores and 238.5 CPU minutes (user and system). `make loop-cm` ran beside it on two of the cores for its first 37 minutes, so the wall time is longer than CI alone would take. The three loop runs took 124 CPU minutes of it, and the extracted interpolator, with a device for every finger (484 against 98 in the schematic), made each slower than before. Both figures are over the 30 minutes and 120 CPU minutes that CI aims at, which is listed in `signoff/pending`.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | Analog blocks, one subcircuit a file, and the analog top |
| layout/ | The interpolator's layout script and its picture's generator |
| rtl/ | Control logic and its co-simulation wrapper |
| benches/ | Block testbenches, and the behavioural stand-ins in benches/behavioural/ |
| model/ | Loop model, measurement code and the command benches that signoff runs |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, design-failure notes and plots (doc/plots/, each made by a make target) |
| mk/ | Makefile fragments for the logic, its testbenches and the layout |
