# DDR3 register-controlled DLL on IHP SG13G2

An all-digital delay-locked loop for a DDR3 DRAM die, drawn for IHP SG13G2 thin-oxide devices at 1.2 V. It holds the forward path from the CK pins through the receiver, interpolator, delay line and DQ driver at one CK period from 400 to 600 MHz, so the DQ edge leaves the die aligned to the CK edge. A replica of the receiver and driver closes the loop through a bang-bang detector. The control logic finds the lock code with a delay range search and a 4-bit SAR, then tracks drift in fine steps, alternating c and c + 1 on every logic cycle.

```
 CK_P/CK_N ─► rx ─rxclk─► pi ─linein─► line (32 NAND-pair stages) ─dllclk─► dqdrv ─► DQ (1 pF)
               │  │        ▲ fine[6:0]   ▲ sel[31:0]                 │
               │  │        └── retime ◄── code[7:0] ◄── dll_ctrl     └─► repdrv ─► rx' ─fbclk─┐
               │  └─rxclk_b─► div8 ─clk_logic─► dll_ctrl ◄── pd ◄──────────────────────────────┤
               └─rxclk──────────────────────────────────────► pd (samples rxclk on fbclk) ◄────┘
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, on kit transistors and passives only, and `cells/dll_analog.spice` connects them. The control logic is synthesisable SystemVerilog in `rtl/`. It runs with the transistors in ngspice through d_cosim and Verilator.

## 1. Results

The table below gives the figures measured so far. Each names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so no figure is from an extracted layout.

The first table holds the specification's rows. "Schematic" means the transistor netlists of `cells/` with estimated wire loads, and "model" means the phase-domain loop model with parameters measured on those transistors at the same corner. Rows without a figure here are listed in `signoff/pending` with their reasons.

| Row | Figure | Limit | Corner | Run | Source |
|---|---|---|---|---|---|
LOOP_ROWS
| line_spare_low, 600 MHz | 4.62 steps | ≥ 2 | tt | `signoff sim signoff/dll.toml range --corner tt_1p20V_27C --at fck_mhz=600` | schematic |
| line_spare_high, 600 MHz | 27.2 steps | ≥ 2 | tt | same run | schematic |
| line_spare_low, 600 MHz | 1.43 steps, unmet | ≥ 2 | ss | `signoff sim signoff/dll.toml range --corner ss_1p14V_105C --at fck_mhz=600` | schematic |
| line_spare_high, 600 MHz | 30.4 steps | ≥ 2 | ss | same run | schematic |
| lock_time | 208 cycles | ≤ 512 | tt | `signoff sim signoff/dll.toml model --corner tt_1p20V_27C --at fck_mhz=600` | model |
| false_lock | 0 | 0 | tt | same run | model |
| ramp_skew_low / ramp_skew_high | −10.95 / +13.13 ps | ±60 ps | tt | same run | model |
| lock_time | 224 cycles | ≤ 512 | ff | `signoff sim signoff/dll.toml model --corner ff_1p26V_m40C --at fck_mhz=400` | model |
| false_lock | 0 | 0 | ff | same run | model |
| ramp_skew_low / ramp_skew_high | −5.19 / +19.85 ps | ±60 ps | ff | same run | model |
| lock_time | no lock at 600 MHz, unmet | ≤ 512 | ss | `signoff sim signoff/dll.toml model --corner ss_1p14V_105C --at fck_mhz=600` | model |

The second table gives the loop's supporting figures from the same runs.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Coarse step, mean over the line | 138.8 ps | tt | range bench | schematic |
| Fine step, mean (least, most) | 17.3 ps (12.2, 21.9) | tt | range bench | schematic |
| t_rx − t_rx' | −1.5 ps | tt | range bench | schematic |
| t_dqdrv − t_repdrv | 2.6 ps | tt | range bench | schematic |
| Replica mismatch, CK at 0.3 / 0.6 / 0.9 V | −0.8 / 3.9 / 2.6 ps | tt | benches/rxdrv.sp | schematic |
| Detector aperture offset | 1.0 / 3.6 / −0.7 ps | tt / ss / ff | benches/pd.sp | schematic |
| Transistor loop slice, 20 CK | 245 CPU s | ss | loop deck cut to 20 CK | schematic |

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
