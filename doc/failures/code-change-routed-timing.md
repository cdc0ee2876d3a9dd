# Code changes inside retime's aperture under the routed logic's timing

With the control logic as the flow routes it, a code change reached retime inside its aperture at ss and 600 MHz, and retime took a partial code for one CK. Between codes 15 and 16, where the slow corner locks, DQ lost a whole pulse at every change. The code-change bench had passed, because it stood the logic in by one kit flop behind a single sg13g2_buf_1 as clock tree, with clk_logic lightly loaded, and the constraints let the code ports settle up to 3.8 ns after clk_logic.

## 1. Cause

Retime samples the code on each linein fall, which follows an rxclk fall by the interpolator's delay (343 ps at fine 0 and 521 ps at fine 7 at ss). The code followed the same rxclk fall through the divider, the logic's clock port (35.7 fF of routed wire and root buffer), three clock-tree levels, the code flop and its output buffer. The ripple divider put clk_logic 767 ps after the rxclk fall under that load and the routed logic put the code 0.82 to 1.07 ns after clk_logic, so the last bit came 206 and 417 ps before the next linein fall, inside the aperture that opens 420 ps before it at ss. Changes between codes 16 and 17 move fine bits only and kept every edge.

The code-change bench, rebuilt to take the routed path (below) and run on the old divider and constraints at ss and 600 MHz, showed the fault at both ends of the temperature range.

| ss, 600 MHz, codes 15 and 16 | clk_logic after rxclk falls | Last code bit before the next linein fall, 15 to 16 / 16 to 15 | Extra or missing edges |
|---|---|---|---|
| 105 °C | 767 ps | 417 / 206 ps | 8 |
| −40 °C | 746 ps | 441 / 226 ps | 4 |

## 2. Fix

- The divider now brings its ripple output back onto the rxclk_b edge with a static master-slave flop, whose output stage drives the logic's clock port. clk_logic follows the rxclk fall by one flop delay, 229, 323 and 165 ps at tt, ss and ff under the routed load, instead of three ripple stages and a weak output stage. The ripple settles in about 600 ps at ss, within the period that the flop gives it, so the first logic edge after reset comes one CK later than before. A NAND in the output stage holds clk_logic low in reset whatever state the flop's operating point leaves, and the replica receiver's dummy loads on fbclk_b copy the flop's clock inverter. benches/div8.sp, now loaded by the clock port's root buffer and wire, gives 211, 297 and 153 ps from its clock to clk_logic at tt, ss and ff at 600 MHz and no bad release in its sweep of 16 release times (worst first edge 0.6 ps off the grid).
- flow/dll_ctrl.sdc bounds each code port between 0.05 and 1.27 ns after clk_logic, the window that retime takes at 600 MHz (the late end at ss, the early end at ff), less the clock uncertainty. The flow's repair then isolates each code flop's output from the logic it feeds and sizes the flops and output buffers up. OpenSTA puts the code ports 0.95 to 1.01 ns after clk_logic at the slow Liberty corner.
- The code-change bench (model/line_code_bench.py) first runs the divider and the routed clock-to-code path, written from the routed netlist and SPEF by flow/code_path.py into benches/code_path.spice, with each port loaded as a retime pin. It then runs the changes in benches/line_code.sp at each bit's own measured time and edge. flow_bench.py fails when the committed path is not the routed design's.

## 3. Results

The bench gives the figures below on the schematic with the drawn interpolator extracted, each from `signoff sim signoff/dll.toml line_code` on the fixed cells. The last code bit of every change settles at least 982 ps before the linein fall that takes it, against an aperture that opens at most 420 ps before it, and the first bit moves at least 250 ps after the linein fall before it.

| Case | Code after rxclk falls | Last bit before the sampling fall, up / down | Worst edge error | Extra or missing edges |
|---|---|---|---|---|
| tt, 27 °C, 600 / 400 MHz, codes 31 and 32 | 713 to 754 ps | 1291 / 1170, 2125 / 2004 ps | 0.09 / 0.06 step | 0 |
| ss, 105 °C, 600 / 400 MHz, codes 31 and 32 | 998 to 1058 ps | 1155 / 983, 1988 / 1817 ps | 0.30 / 0.06 step | 0 |
| ff, −40 °C, 600 / 400 MHz, codes 31 and 32 | 518 to 544 ps | 1392 / 1305, 2225 / 2138 ps | 0.08 / 0.10 step | 0 |
| ss, 600 MHz, codes 15 and 16, −40 / 105 °C | 978 to 1058 ps | 1191 / 1016, 1155 / 982 ps | 0.21 / 0.28 step | 0 |
| tt, 600 MHz, codes 15 and 16, −40 / 105 °C | 704 to 767 ps | 1307 / 1186, 1277 / 1155 ps | 0.06 / 0.09 step | 0 |
| ff, 600 MHz, codes 15 and 16, −40 / 105 °C | 518 to 575 ps | 1392 / 1305, 1368 / 1278 ps | 0.08 / 0.11 step | 0 |
| ss, 400 MHz, codes 15 and 16, −40 / 105 °C | 978 to 1058 ps | 2025 / 1850, 1988 / 1817 ps | 0.05 / 0.06 step | 0 |
| tt, 400 MHz, codes 15 and 16, −40 / 105 °C | 704 to 767 ps | 2140 / 2019, 2111 / 1989 ps | 0.06 / 0.08 step | 0 |
| ff, 400 MHz, codes 15 and 16, −40 / 105 °C | 518 to 575 ps | 2225 / 2138, 2202 / 2112 ps | 0.09 / 0.12 step | 0 |

The source that stands for each flop output crosses within 11 ps of the routed flop's own time. In CI the bench runs codes 31 and 32 at every corner and frequency, and codes 15 and 16 at ss and 600 MHz at −40 and 105 °C (rows code_change_split and code_change_edges_split). The other cases above are runs outside CI.
