# DDR3 register-controlled DLL, IHP SG13G2 1.2 V

## 1. Description

The DLL is an all-digital delay-locked loop for the DQ output path of a DDR3 DRAM die, from 400 to 600 MHz (DDR3-800 to DDR3-1200). It holds the forward path from the CK pins to the DQ pad at exactly one CK period, so that DQ leaves the die aligned to CK. The forward path consists of a differential receiver, a 3-bit phase interpolator, a 32-stage NAND delay line and the DQ driver. A replica of the DQ driver and the receiver closes the loop through a bang-bang detector, and synthesisable control logic sets the 8-bit code (coarse × 8 + fine) by a delay range search and a 4-bit SAR, then tracks drift in fine steps. The analog blocks run from a local regulated supply (vdll) with its own bias. The interpolator is drawn, and every figure of section 5 marked "pi extracted" uses its extracted netlist.

The block diagram shows the signal flow.

```
 CK_P/CK_N ─► rx ─rxclk─► pi ─linein─► line (32 NAND-pair stages) ─dllclk─► dqdrv ─► DQ (1 pF)
               │  │        ▲ fine[6:0]   ▲ sel[31:0]                 │
               │  │        └── retime ◄── code[7:0] ◄── dll_ctrl     └─► repdrv ─► rx' ─fbclk─┐
               │  └─rxclk_b─► div8 ─clk_logic─► dll_ctrl ◄── pd ◄──────────────────────────────┤
               └─rxclk──────────────────────────────────────► pd (samples rxclk on fbclk) ◄────┘
```

## 2. Pins

The IP has the following pins. The register port runs on clk_logic, which is CK divided by eight. A transfer is started by toggling reg_req with address, data and reg_we held, and it is done when reg_ack equals reg_req. A request left standing across reset is taken as served, so the controller must wait three logic cycles after rst_n rises before its first transfer.

| Pin | Direction | Description |
|---|---|---|
| CK_P, CK_N | in | Differential clock, 400 to 600 MHz, common mode 0.3 to 0.9 V, 0.4 V peak-to-peak on each leg, through 50 Ω |
| DQ | out | Aligned DQ driver output, rated into 1 pF |
| rst_n | in | Asynchronous reset of the logic and the divider, active low, held low after power-up until vdll has settled (section 4.1) |
| reg_req, reg_we | in | Register request (toggle, synchronised to clk_logic) and write enable |
| reg_addr[2:0], reg_wdata[7:0] | in | Register address and write data |
| reg_ack, reg_rdata[7:0] | out | Request acknowledge and read data |
| lock, lol | out | Lock and loss-of-lock flags |
| vdd, vss | supply | 1.2 V ± 5 % and ground |

## 3. Registers

The register block holds six 8-bit registers.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | rw | 0 enable (reset 1), 1 auto_relock (0), 2 override (0), 3 restore (strobe, reads 0), 6:4 update interval k (3), 7 reserved |
| 1 | STATUS | ro | 0 lock, 1 lol, 2 search_fail, 5:3 state, 7:6 zero |
| 2 | CODE | ro | Current tracking code c |
| 3 | OVERRIDE | rw | Code applied with override, and the start code of a restore |
| 4 | LOCKCODE | ro | Code at the end of the SAR |
| 5 | CLEAR | wo | Any write clears lol and search_fail |

The state field reads 0 idle, 1 start-up wait, 2 range scan, 3 SAR, 4 tracking, 5 override and 6 stopped. An event that sets lol or search_fail in the same cycle as a CLEAR wins over it.

## 4. Operation

### 4.1 Reset and search

After power-up rst_n must stay low until the regulator has brought vdll to its running level, at least 40 us after vdd starts to rise. The start-up run of bias and regulator from 0 V (benches/vreg.sp on the schematic, vdd ramped over 1 us, CK held low, run with signoff sim at each corner on the bias and regulator of commit 9ca5fec) brings vdll within 10 mV of its final level 31.9, 33.8 and 27.3 us after the ramp starts at tt, ss and ff. A search released earlier runs on a line slower than in operation, where code 0 can lie beyond one period.

CTRL.enable resets to 1, so the search starts after reset without a register write. After 8 logic cycles of start-up wait, the range scan steps the code up from 0 in bounds 16 codes apart and finds the first bound that the detector reads late after one read early. The detector's result of a code is used two logic cycles after the code is applied. Once vdll has settled, the loop delay at code 0 is always shorter than one period, so the first crossing is the one-period point and never a harmonic. Four SAR decisions inside the segment give the lock code, which LOCKCODE holds. A SAR that ends outside codes 10 to 236, or a scan that finds no crossing, raises search_fail and stops the logic.

### 4.2 Lock and tracking

In tracking the logic alternates c and c + 1 on every logic cycle. Lock is a split vote with c early and c + 1 late, and it is asserted at the end of the SAR or at the first split vote after a restore, only with c from 10 to 236. At the split, c moves one fine step when a vote pair agrees, once every 2^k pairs. Two agreeing pairs in a row start a slew of one fine step every logic cycle, which follows a fast step at 8 CK a fine step at any k. Lock falls and lol is set after 24 slew cycles, after twelve inverted splits in a row (a half-period point), on entering a guard band (codes 0 to 7, or c + 1 from 240) and on an agreeing vote at either end of the code range. With auto_relock set, a loss of lock restarts the search.

### 4.3 Restore and override

A write of CTRL with restore set starts tracking at the OVERRIDE code without a search, which skips the search after a known good code has been saved. With override set the code is held open-loop at OVERRIDE and lock is low. Clearing enable drops lock and returns the logic to idle, and setting it again starts a new search.

### 4.4 Bring-up

The bring-up library (`bringup/dll_bringup.c`) performs the sequence above through the register port. It clears and sets CTRL.enable, waits for lock for a bounded number of logic cycles, and reads CODE and LOCKCODE. After search_fail it writes CLEAR and either starts a new search or restores a saved code, and it then writes CTRL with the operating update interval and monitors lol.

## 5. Characteristics

The figures come from the CI run of `signoff run signoff/dll.toml` on commit 593d265, at tt (1.2 V, 27 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C). "Pi extracted" is the transistor netlist of every cell with estimated wire loads and the interpolator's extracted layout, "model" is the phase-domain loop model with parameters measured on the pi-extracted transistors at the same corner and frequency, "behavioural" is the RTL on the model's plant in Icarus, and "routed" is the control logic after the OpenROAD flow. Bold figures miss their limit.

| Parameter | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock held after the first split vote, 600 MHz | ≥ 32 CK | 34.0 | 34.0 | 34.0 | pi extracted |
| Static skew, mean DQ − CK over 32 locked CK | ±40 ps | 7.40 | 15.23 | 6.63 | pi extracted |
| Model agreement, settling after a one-step restore | ≤ 20 % | 0.0 | 0.0 | 0.0 | pi extracted and model |
| Analog power, 600 MHz into 1 pF | ≤ 8 mW | 4.57 | (3.57) | (6.11) | pi extracted |
| Line spare below the period, 400 / 600 MHz | ≥ 2 steps | 12.14 / 6.08 | 6.76 / 2.53 | 19.55 / 11.01 | pi extracted |
| Line spare below the period at −40 °C, 400 / 600 MHz | ≥ 2 steps | | 6.26 / 2.22 | | pi extracted |
| Line spare above the period, 400 / 600 MHz | ≥ 2 steps | 19.76 / 25.83 | 25.12 / 29.36 | 12.35 / 20.89 | pi extracted |
| Worst edge error at a code change, 400 / 600 MHz | ≤ 1 step | 0.06 / 0.09 | 0.06 / 0.30 | 0.10 / 0.08 | pi extracted, routed logic timing |
| Extra or missing edges at a code change | 0 | 0 | 0 | 0 | pi extracted, routed logic timing |
| The same between codes 15 and 16, 600 MHz, −40 / 105 °C, edge error and edges | ≤ 1 step, 0 | | 0.21 / 0.28, 0 / 0 | | pi extracted, routed logic timing |
| DQ duty, ten mismatch samples, least / greatest | 46 to 54 % | 48.92 / 51.47 | 47.97 / 51.65 | 49.55 / 51.91 | pi extracted |
| Supply jitter, 20 mV at 10 MHz, 600 MHz | ≤ 80 ps p-p | | 47.13 | | pi extracted |
| Lock time from reset, 400 / 600 MHz | ≤ 512 cycles | 208 / 184 | 192 / 176 | 240 / 208 | model |
| False lock from 64 random codes | 0 | 0 | 0 | 0 | model |
| Losses of lock over the temperature ramps | 0 | 0 | 0 | 0 | model |
| Skew over the ramps, low / high, 600 MHz | ±60 ps | −13.54 / 16.37 | −29.35 / 25.22 | −9.50 / 17.79 | model |
| Random jitter, 10 kHz to 300 MHz (stretch) | ≤ 3 ps rms | not estimated yet | | | |
| Logic testbench, 143 cases | 0 failures | 0 | | | behavioural |
| Setup / hold slack, slow and fast Liberty | ≥ 0 ns | 0.065 / 0.368, 0.641 / 0.120 | | | routed |

Power is specified at tt, and the ss and ff figures in parentheses are for information. Every figure holds with CK at 0.4 V peak-to-peak on each leg. The replica driver sets its own swing, about a third of the rail around CK's common mode, and does not follow another CK swing, so with 0.2 V peak-to-peak on each leg the static skew exceeds its limit at ss and tt. The model settles on the same split as the transistors at every corner, with its DQ phase within 0.55 to 1.37 ps rms of theirs.

## 6. Area

The interpolator is drawn, and the other areas are estimates. The table gives the area of each part.

| Part | Area | Source |
|---|---|---|
| Interpolator | 5508.4 um² | drawn, pi.area_um2 of `signoff run signoff/pi.toml` |
| Regulator decoupling, four 2000 × 4 um thin-oxide devices | 32,000 um² | device area from `cells/vreg.spice` |
| Control logic, 1170 cells | 15,406.5 um² of cells in a 298.5 × 298.5 um die at 20 % utilisation | routed, CI run named in section 5 |

The receivers, line, drivers, detector, divider and bias are not drawn and have no area estimate yet.

## 7. Plots

The interpolator's layout is written by `make layout-plot` (generator `layout/pi_plot.py`).

![Interpolator layout](plots/pi_layout.png)

Delay against code at the three corners, the lock transient and the jitter by source have no plot yet.
