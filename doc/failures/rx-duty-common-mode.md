# Receiver duty cycle moved with the CK common mode

The first rx summed one NMOS pair and one PMOS pair into a single node and buffered it with two inverters. In benches/rxdrv.sp at tt_1p20V_27C the schematic gave rx_duty_pct = 49.6 at cm = 0.6 but 47.6 at cm = 0.3 and 51.9 at cm = 0.9, about 40 ps of duty error against the 20 ps allocation. Each pair drives the node directly one way and through its current mirror the other way. At mid-range the two pairs cancel this, but at either end of the range only one pair works and the asymmetry shows. The receiver then got two halves with swapped inputs, out driven from one summing node and outb from the other, and a weak cross-coupled pair tying out to outb. The same bench gave 49.8 to 50.5 % at tt, but 51.2 % at ss_1p14V_105C with cm = 0.9 and 51.0 % at ff_1p26V_m40C with cm = 0.3, 17 to 20 ps and at the edge of the allocation.

## Cause

The differential crossing of the two summing nodes a and b stays within 0.02 ps of symmetric at every corner and common mode. The error comes from reading b alone with an inverter. At cm = 0.9 only the NMOS pair works, so b falls through its own pair and rises through the PMOS mirror, which loses headroom near vdd at ss. At cm = 0.3 the PMOS pair only lifts a and b to its tail node, about 0.26 V below vdd at ff. The mid-level crossings of b then differ by up to 44 ps between its two edges, and the weak cross-couple only halves that.

## Attempts

Each attempt was run on a scratch copy of the cell with 13 fF and 10 fF loads, at the three corners and at cm = 0.3, 0.6 and 0.9.

1. Cross-couple twice and three times as strong. The latch holds, so the delay rose by 30 to 150 ps, and at ss the share still ran from -6 to +10 ps.
2. A second inverter on each output, fed from the other summing node through an extra inverter. Two drivers on one node switch with the later of them, not between them, so the error changed sign and reached 30 ps at ss.
3. Output inverters with bias-limited sources, and a latch set by PMOS devices from a and b. Neither switched cleanly at ff.
4. Rppd loads from a and b to a self-biased inverter threshold. The smaller swing made the error from the mirror lag three to four times larger.
5. Wider mirrors alone (PMOS 6 um, NMOS 2.5 um). The ss corner came within 3 ps, while ff at cm = 0.3 stayed at +20 ps.
6. The wider mirrors with a follower pair on each output (NMOS from vdd and PMOS to vss, gated by the opposite summing node), so that whichever node moves first starts each output edge. This is the present design.

## Result

The table below gives the rx share, its fall delay less its rise delay, from benches/rxdrv.sp (20 fF on out, 600 MHz) with the present cell.

| Corner | cm = 0.3 | cm = 0.6 | cm = 0.9 |
|---|---|---|---|
| tt_1p20V_27C | +8.3 ps | +0.8 ps | -5.7 ps |
| ss_1p14V_105C | +0.6 ps | +2.1 ps | +3.9 ps |
| ff_1p26V_m40C | +14.0 ps | +2.7 ps | -6.2 ps |

The worst case fell from 19.7 to 14.0 ps. In benches/duty_path.sp, where the receiver drives the interpolator, the detector and the divider, the share at 600 MHz is +11.2, +1.6 and +16.8 ps at tt, ss and ff with cm = 0.3, -0.5, +0.1 and +3.4 ps with cm = 0.6, and -5.3, +6.1 and -7.9 ps with cm = 0.9. The 400 MHz runs agree within 1 ps. The followers and mirrors cost 9 ps of rising delay at ss and 13 ps at ff with cm = 0.6, and the receiver's supply sensitivity rose slightly, as the note on the receiver's supply sensitivity records. At cm = 0.3 the ff and ss corners still pull in opposite directions through the NMOS mirror width, so a fixed size cannot remove the last 14 ps. A differential stage that ends in a symmetric single-ended conversion would, at more delay and power.
