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

The figures below come from the CI run of `signoff run signoff/dll.toml` on commit {COMMIT}, at the corners tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C), unless a row names another run. "Schematic" means the transistor netlists of `cells/` with estimated wire loads, and "model" means the phase-domain loop model with parameters measured on those transistors at the same corner and frequency. No block is drawn yet, so no figure is from an extracted layout. Rows that miss or were not measured are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
{SPEC_ROWS}

### 1.1 The loop on transistors

Every corner runs the split run at 600 MHz. The settling run puts behavioural blocks, fitted to that corner's block decks, around the Verilated logic in ngspice through d_cosim, and runs the search and SAR from reset at 400 and 600 MHz and restores five fine steps each side of lock. The transistor part then runs the whole analog top on transistors with the same logic, restored at k = 0 two fine steps off the settling run's lock code, below it at tt and ff and above it at ss, and reads its window over the 32 CK after the first split vote. The model is restored at the same code and compared CK by CK. The table gives the figures of the CI run named above.

| Figure | tt | ss | ff |
|---|---|---|---|
{LOOP_ROWS}

The logic cycle is 8 CK at every corner. In every run the first move of c goes against the phase error read at the restore, lock rises at the first split vote and holds through the window with no loss of lock, and the code then alternates between the two codes around the one-period point. The transistor deck runs at 200 steps a CK, because at 50 a CK it read DQ 10 ps late at tt.

Two more loop runs are make targets outside CI, since each costs about as much as a corner of the CI run. Their last results follow.

| Target | Run | Figures |
|---|---|---|
{EXTRA_ROWS}

### 1.2 Blocks

The next table gives supporting figures, from the CI run unless a run is named. Block testbenches in `benches/` run outside CI on the schematic.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
{BLOCK_ROWS}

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

{CI_TIME}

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
