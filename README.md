# DDR3 register-controlled DLL on IHP SG13G2

An all-digital delay-locked loop for a DDR3 DRAM die, designed on IHP SG13G2 thin-oxide devices at 1.2 V. It holds the forward path from the CK pins through the receiver, interpolator, delay line and DQ driver at one CK period from 400 to 600 MHz, so the DQ edge leaves the die aligned to the CK edge. A replica of the receiver and driver closes the loop through a bang-bang detector. The control logic finds the lock code with a delay range search and a 4-bit SAR, then tracks drift in fine steps, alternating c and c + 1 on every logic cycle.

```
 CK_P/CK_N ─► rx ─rxclk─► pi ─linein─► line (32 NAND-pair stages) ─dllclk─► dqdrv ─► DQ (1 pF)
               │  │        ▲ fine[6:0]   ▲ sel[31:0]                 │
               │  │        └── retime ◄── code[7:0] ◄── dll_ctrl     └─► repdrv ─► rx' ─fbclk─┐
               │  └─rxclk_b─► div8 ─clk_logic─► dll_ctrl ◄── pd ◄──────────────────────────────┤
               └─rxclk──────────────────────────────────────► pd (samples rxclk on fbclk) ◄────┘
```

Every analog block is a SPICE subcircuit in `cells/`, on kit transistors and passives with estimated wire loads, and `cells/dll_analog.spice` connects them. The control logic is synthesisable SystemVerilog in `rtl/`. It runs with the transistors in ngspice through d_cosim and Verilator.

## 1. Results

The figures below come from the CI run of `signoff run signoff/dll.toml` on commit 2b53634, at the corners tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C). "Schematic" means the transistor netlists of `cells/` with estimated wire loads, and "model" means the phase-domain loop model with parameters measured on those transistors at the same corner. No block is drawn yet, so no figure is from an extracted layout. Rows that miss or were not measured are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| lock_typical, lock held after settling | ≥ 32 CK | 40.0 | | | loop | schematic |
| lock_corners | ≥ 32 CK | 40.0 | **not run** | **not run** | loop | schematic |
| static_skew, mean over 32 locked CK | ±40 ps | 0.34 | **not run** | **not run** | loop | schematic |
| model_agreement, settling error | ≤ 20 % | 0.0 | **not run** | **not run** | loop | schematic and model |
| analog_power, 600 MHz with 1 pF | ≤ 8 mW | 3.98 | | | loop | schematic |
| line_spare_low, 400 / 600 MHz | ≥ 2 steps | 10.4 / 4.62 | 5.85 / **1.43** | 15.6 / 8.12 | range | schematic |
| line_spare_high, 400 / 600 MHz | ≥ 2 steps | 21.4 / 27.2 | 26.0 / 30.4 | 16.3 / 23.7 | range | schematic |
| supply_jitter | ≤ 80 ps p-p | | **125.6** | | psij | schematic |
| lock_time | ≤ 512 cycles | 208 | **no lock** | 224 | model | model |
| false_lock | 0 | 0 | **no figure** | 0 | model | model |
| ramp_skew_low / ramp_skew_high | ±60 ps | −10.95 / 13.13 | **no figure** | −5.19 / 19.85 | model | model |
| duty_cycle, logic and flow rows | | | | | not built | |

The loop bench at tt restored code 30, five fine steps below the estimated lock code of 35. The logic moved c one step every four logic cycles (30, 31, 32, 33, 34, 35), raised lock at the first split vote 456.7 ns into the run, and held it to the end, 40 CK later, alternating 35 and 36. The transistor loop took 152 CK from restore to its last move, as the model did. The run simulated 314 CK in 2,829 CPU seconds, characterisation included. At ss and ff the bench measures the line and runs the model only, since the full transistor run there would take about an hour a corner.

At ss the model's search finds the one-period crossing in its first segment, which it refuses as end of line, because of the short low-end spare of the line at 600 MHz.

The next table gives supporting figures. The range bench figures are from the same CI run, the others from the runs named.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Coarse step, mean over the line, 600 MHz | 138.8 / 186.2 / 107.9 ps | tt / ss / ff | range bench | schematic |
| Fine step, mean, 600 MHz | 17.3 / 23.1 / 13.5 ps | tt / ss / ff | range bench | schematic |
| t_rx − t_rx' + t_dqdrv − t_repdrv, 600 MHz | 1.1 / −8.0 / 6.5 ps | tt / ss / ff | range bench | schematic |
| The same at 400 MHz | 7.8 / −4.7 / 9.0 ps | tt / ss / ff | range bench | schematic |
| Replica mismatch, CK at 0.3 / 0.6 / 0.9 V | −0.8 / 3.9 / 2.6 ps | tt | benches/rxdrv.sp | schematic |
| Detector aperture offset | 1.0 / 3.6 / −0.7 ps | tt / ss / ff | benches/pd.sp | schematic |
| Transistor loop slice, 20 CK, timed before the full run | 245 CPU s | ss | loop deck cut to 20 CK | schematic |
| Whole CI run (`.ci/run`) on 8 cores | 51 min | all | CI run of commit 2b53634 | |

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

The main job, the transistor loop at the typical corner:

    make loop

The tests:

    make test

`make cosim` builds the Verilator model of the logic from source, and `make behavioural` closes the loop around it on behavioural stand-ins. `make range`, `make psij` and `make model` run the other benches at one corner.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the design machines. `signoff run signoff/dll.toml` runs every bench at the three corners and holds each figure to the specification's limits, copied unchanged into `signoff/dll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the whole sign-off, and prints that list.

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
