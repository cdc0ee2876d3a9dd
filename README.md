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

The figures below come from the CI run of `signoff run signoff/dll.toml` on commit 2255b1d, at the corners tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C), unless a row names another run. "Schematic" means the transistor netlists of `cells/` with estimated wire loads, and "model" means the phase-domain loop model with parameters measured on those transistors at the same corner and frequency. No block is drawn yet, so no figure is from an extracted layout. Rows that miss or were not measured are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| lock_typical, CK held after the first split vote | ≥ 32 CK | 34.0 | | | loop | schematic |
| lock_corners | ≥ 32 CK | 34.0 | 34.0 | 34.0 | loop | schematic |
| static_skew, mean DQ − CK over the 32 locked CK | ±40 ps | 16.03 | 13.05 | 13.46 | loop | schematic |
| model_agreement, settling after a two-step restore | ≤ 20 % | 0.0 | 0.0 | 0.0 | loop | schematic and model |
| analog_power, 600 MHz into 1 pF | ≤ 8 mW | 4.19 | (3.44) | (5.08) | loop | schematic |
| line_spare_low, 400 / 600 MHz | ≥ 2 steps | 11.53 / 5.66 | 6.71 / 2.45 | 17.73 / 9.78 | range | schematic |
| line_spare_high, 400 / 600 MHz | ≥ 2 steps | 20.33 / 26.20 | 25.15 / 29.41 | 14.14 / 22.09 | range | schematic |
| code_change, worst edge at a code change, 400 / 600 MHz | ≤ 1 step | 0.07 / 0.10 | 0.07 / 0.16 | 0.08 / 0.08 | line_code | schematic |
| code_change_edges, extra or missing edges | 0 | 0 / 0 | 0 / 0 | 0 / 0 | line_code | schematic |
| supply_jitter, 20 mV at 10 MHz on vdd | ≤ 80 ps p-p | | 43.85 | | psij | schematic |
| lock_time, 400 / 600 MHz | ≤ 512 cycles | 208 / 184 | 192 / 176 | 232 / 200 | model | model |
| false_lock, 400 / 600 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| ramp_skew_low, 400 / 600 MHz | ±60 ps | −2.70 / −0.01 | −12.13 / **no lock at −40 °C** | 4.62 / 2.95 | model | model |
| ramp_skew_high, 400 / 600 MHz | ±60 ps | 18.03 / 20.88 | 18.78 / **no lock at −40 °C** | 18.51 / 16.22 | model | model |
| logic_bench and logic_reset | 0 failures, 0 unknown outputs after reset | 27 cases, 0 failures, 0 unknown outputs | | | logic | behavioural |
| duty_cycle (ten mismatch samples) and the flow rows | | not built | | | | |

Power is specified at tt, and the ss and ff figures in parentheses are for information. At ss and 600 MHz the model does not lock at −40 °C before its temperature ramp. The loop delay at code 16 is 1641.5 ps at 105 °C and 1810.7 ps at −40 °C against a period of 1666.7 ps (−634 ppm/°C at code 0), so the one-period crossing falls in the first scan segment, where the search raises search_fail by design. A bias whose current follows temperature was tried in five variants, and only the one that doubles the bias current locked (see the failure note on the bias temperature coefficient).

### 1.1 The loop on transistors

Every corner runs the split run at 600 MHz. The settling run puts behavioural blocks, fitted to that corner's block decks, around the Verilated logic in ngspice through d_cosim, and runs the search and SAR from reset at 400 and 600 MHz and restores five fine steps each side of lock. The transistor part then runs the whole analog top on transistors with the same logic, restored at k = 0 two fine steps off the settling run's lock code, below it at tt and ff and above it at ss, and reads its window over the 32 CK after the first split vote. The model is restored at the same code and compared CK by CK. The table gives the figures of the CI run named above.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run, lock code from reset at 600 / 400 MHz | 43 / 90 | 17 / 51 | 76 / 140 |
| Settling run, CK from reset release to lock at 600 / 400 MHz | 178.5 / 202.2 | 169.7 / 186.3 | 194.4 / 226.1 |
| Restored code, k = 0 | 41 | 19 | 74 |
| DQ − CK phase error at the restore | −31.3 ps | +49.2 ps | −22.8 ps |
| First correction of c | +1 | −1 | +1 |
| Code sequence from the restore, one a logic cycle | 41 42 41 43 42 43 42 44 43 44 … | 19 20 19 19 18 19 18 18 17 18 … | 74 75 74 76 75 76 75 77 76 77 … |
| CK from the restore to the last move of c | 56 | 56 | 56 |
| Lower code of the final split | 43 | 17 | 76 |
| Lock held after the first split vote | 34.0 CK | 34.0 CK | 34.0 CK |
| Static skew, mean / peak-to-peak | 16.03 / 18.20 ps | 13.05 / 25.18 ps | 13.46 / 13.84 ps |
| Falling-edge skew, mean | 12.41 ps | 14.19 ps | 19.51 ps |
| DQ duty over the window | 49.78 % | 50.07 % | 50.36 % |
| Analog power over the window | 4.19 mW | 3.44 mW | 5.08 mW |
| Model from the same code, CK to the last move / final code | 56 / 43 | 56 / 17 | 56 / 76 |
| Model against transistors, rms / worst phase difference | 2.09 / 5.65 ps | 1.49 / 2.58 ps | 1.65 / 6.23 ps |
| Bench CPU time, characterisation and settling included | 1972 s | 2022 s | 2109 s |

The logic cycle is 8 CK at every corner. In every run the first move of c goes against the phase error read at the restore, lock rises at the first split vote and holds through the window with no loss of lock, and the code then alternates between the two codes around the one-period point. The transistor deck runs at 200 steps a CK, because at 50 a CK it read DQ 10 ps late at tt.

The transistor deck starts with the regulator at the load that the characterisation measured and the replica driver's outputs at their settled levels, since from rest the regulator needs about 200 ns to take up the running line's load and DQ drifts by 20 ps meanwhile. The register port stand-in releases the logic's reset and writes OVERRIDE and CTRL while the divider is held in reset, clocking the logic with CK itself. The restore is applied about 12 CK after the start, and the divider is released 8 CK later. The restored code's logic cycle is counted as the one before the divider's first edge. Before, the same writes took 80 CK of the whole deck on the divider's clock.

Two more loop runs are make targets outside CI, since each costs about as much as a corner of the CI run. Their last results follow.

| Target | Run | Figures |
|---|---|---|
| `make loop-cm`, ss, CK at 0.3 / 0.9 V common mode | loop-cm, on commit 8b571a7 | Restored at 19, lock held 34.0 CK at both, static skew 6.08 / 10.95 ps, DQ duty 50.52 / 49.79 %, 3.38 / 3.52 mW. The transistors settled to 16/17 and the model, which is characterised at 0.6 V common mode, to 17/18, so the model's settling error reads 57 % at both. |
| `make loop-full`, tt, restored five fine steps below lock | loop-full, on commit 9e7c167 | Restored at 38, phase error −84.6 ps, c moved up one step every four logic cycles to 43/44 in 152 CK, as the model did (settling error 0 %, rms phase difference 2.59 ps). Lock held 34.0 CK after the first split vote, static skew 15.88 ps, DQ duty 49.78 %, 4.19 mW. 3082 CPU s. |

### 1.2 Blocks

The next table gives supporting figures, from the CI run unless a run is named. Block testbenches in `benches/` run outside CI on the schematic.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Coarse step, mean over the line, 400 / 600 MHz | 142.4 / 142.7, 196.9 / 197.8, 105.1 / 105.2 ps | tt, ss, ff | range | schematic |
| Interpolator step 1, 600 MHz, read on the first edge of the code | 18.3 / 24.2 / 12.9 ps | tt / ss / ff | range | schematic |
| Largest step of the loop table, the first coarse step, 600 MHz | 63.6 / 93.4 / 51.9 ps | tt / ss / ff | range | schematic |
| Loop delay at code 0, 600 MHz | 859.1 / 1182.5 / 638.6 ps | tt / ss / ff | range | schematic |
| Replica mismatch t_rx − t_rx' + t_dqdrv − t_repdrv, 600 MHz | 10.3 / 3.2 / 10.6 ps | tt / ss / ff | range | schematic |
| Detector offset, 600 MHz | 0.11 / 2.43 / −1.09 ps | tt / ss / ff | loop | schematic |
| Temperature coefficient of the loop delay at code 0, 600 MHz | −376 / −634 / −236 ppm/°C | tt / ss / ff | model | schematic |
| Interpolator at fine 0 | 263 / 365 / 191 ps | tt / ss / ff | benches/pi.sp, on the cells of commit 8fc97e9 | schematic |
| DQ duty at the static lock code, 600 MHz | 49.83 / 50.12 / 50.45 % | tt / ss / ff | benches/duty_path.sp, on the cells of commit 8b571a7 | schematic |
| DQ duty at the static lock code, 400 MHz | 50.05 / 50.22 / 50.31 % | tt / ss / ff | benches/duty_path.sp, on the cells of commit 8b571a7 (ff with the bench's loaded operating point repaired) | schematic |
| Forward path jitter for 20 mV at 10 MHz on vdd, code 19 | 43.85 ps p-p | ss | psij | schematic |

### 1.3 Behavioural closure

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

`make cosim` builds the Verilator model of the logic from source, and `make behavioural` closes the loop around it on behavioural stand-ins. `make range`, `make psij` and `make model` run the other benches at one corner, and `make logic` runs the logic bench and reset test. `make loop-cm` runs the loop at ss with CK at 0.3 and 0.9 V common mode, and `make loop-full` runs it at tt from a restore five fine steps below lock. Neither runs in CI.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the design machines. `signoff run signoff/dll.toml` runs every bench at the three corners and holds each figure to the specification's limits, copied unchanged into `signoff/dll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the whole sign-off, and prints that list.

The CI run of commit 2255b1d ended in SIGNOFF OPEN after 2735 s on 8 cores and used 172.2 CPU minutes, of which the three loop runs took 102 minutes and the faults 408 s of wall time. The range and model benches share their reference and main runs at each corner and frequency. Both figures are still over the 30 minutes and 120 CPU minutes that CI aims at. A machine with 2 cores would need at least 86 minutes for the same work, which is not measured, so the item is listed in `signoff/pending`.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | Analog blocks, one subcircuit a file, and the analog top |
| rtl/ | Control logic and its co-simulation wrapper |
| benches/ | Block testbenches, and the behavioural stand-ins in benches/behavioural/ |
| model/ | Loop model, measurement code and the command benches that signoff runs |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review and design-failure notes |
