# Interpolator starving devices in fewer, wider fingers

The extracted interpolator had a device for every finger, 484 against 98 in the schematic, and 324 of them were the 5 um P and 2 um N unit fingers of the starving devices (96 and 72 in the head, 15 and 24 in each stage copy). The transistor loop simulates that netlist, and CI went over its CPU budget. The starving devices were redrawn in fewer, wider fingers of the same total width and length, and so was the head's inner NMOS, whose gate is tied to vdd.

The first cut drew the P starving devices in 30 um (head) and 25 um (copies) fingers and the N ones in 16 um fingers, which left 199 devices. The far-side lines and the rails then lay beyond the 30 um fingers, more than 20 um from the short devices, and DRC failed LU.a and LU.b. The lines and the vdd rail now cross the tall starving devices on Metal2, the rail meets their source columns in vias, and columns of ties stand on both sides of the head's starving devices and after the copies'. A second nwell box over the starving devices then left an nBuLay notch against the rail tap (NBL.b), so the rail tap starts 2 um past them. With DRC clean, benches/pi.sp on the extracted netlist at ss_1p14V_105C, 600 MHz, gave 340.6 / 351.4 ps at fine 0, the falling edge 3.7 ps slower than before and over the 350 ps budget.

## 1. Cause

The redrawn layout had lost 78 fF of wire on the head's P rail and 64 fF on its N rail, but a run with both put back moved fine 0 by less than 0.6 ps. The cause is in the kit's models, which do not keep the current per um of width as a finger widens. DC runs of one finger pair at each corner's bias levels (drain at 0.6 V for P and 0.5 V for N, l = 0.5 um) give the current per um below, as a fraction of the unit finger's.

| P finger | tt | ss | ff |
|---|---|---|---|
| 12 um | 0.97 | 0.98 | 0.97 |
| 15 um | 0.95 | 0.96 | 0.94 |
| 16 um | 0.93 | 0.94 | 0.92 |
| 20 um | 0.71 | 0.74 | 0.68 |
| 25 um | 0.40 | 0.46 | 0.35 |

| N finger | tt | ss | ff |
|---|---|---|---|
| 4 um | 1.12 | 1.10 | 1.12 |
| 8 um | 1.30 | 1.25 | 1.33 |
| 12 um | 1.43 | 1.35 | 1.49 |
| 24 um | 1.68 | 1.55 | 1.80 |

The PMOS falls off past 16 um in strong inversion too, and at the bias point a 30 um finger at l = 0.13 um carries barely more than one at l = 0.5 um, so the PMOS model is not used beyond 15 um fingers. The NMOS gains smoothly with width. At ss the first cut's head therefore pulled early up with 0.30 of its former current, and pulled it down with 1.4 times as much.

A second cut kept the P fingers at 15 um and drew the N ones in 24 um fingers, the head's inputs and the output buffer in fewer fingers too, again 199 devices. Fine 0 at ss fell to 329.7 / 336.5 ps, but the mean rising step fell to 17.72 ps at tt and 24.65 ps at ss, 2.9 and 2.4 % below the drawn block before. Runs at tt put the step at 18.05 ps with every starving finger of that netlist simulated at its unit width, at 17.85 ps with the buffer drawn in its former fingers and at 17.76 ps with the head's inputs drawn in eight. The wider N fingers make the copy faster, and the narrower buffer shortens the early and late tracks, whose load the step was trimmed to. With the buffer restored and 12 um N fingers in the copies, the step was still 2.2 % short at ff_1p26V_m40C. The head's inputs in four wider fingers also made fine 0 rise 6.6 ps and fall 2.0 ps earlier at ss than in eight, which took the fall-to-rise difference from 4.9 to 9.5 ps.

Two faults of the layout script showed on the way. A starving device that ends short of its rail got no vias to the bare Metal2 rail, so LVS found its source columns open, and the ties' vias missed the ties (V1.c1). Every starving source column now takes its vias at the rail, and each tie runs from its row past the rail. With 6 um N fingers in the copies and 24 um ones in the head, the copies' nbias contacts fell inside the layout fault's probe route, and the faulted layout failed LVS with nbias shorted to xbit2.n_late.

## 2. Fix

The table below lists the fingers changed, in cells/pi.spice and in the SIZES table of layout/pi_layout.py. Every N starving finger is 8 um, so every nbias contact lies above the NMOS rail lines, and the head's inputs and the output buffer keep their fingers.

| Device | Before | Now |
|---|---|---|
| pi_head.xmp_starve | 96 × 5 um | 32 × 15 um |
| pi_head.xmn_starve | 72 × 2 um | 18 × 8 um |
| pi_head.xmn_b | 12 × 1 um | 4 × 3 um |
| pi_copy.xmp_starve | 15 × 5 um | 5 × 15 um |
| pi_copy.xmn_starve | 24 × 2 um | 6 × 8 um |

The extracted netlist has 246 devices. DRC is clean and LVS matches 128 devices and 13 ports. Extraction gives 23.7 fF on early, 23.6 fF on late and 16.2 fF on blend (24.2, 24.0 and 16.2 fF before) and 399.9 fF of wiring in all (635.7 fF), on 5,508 um2 (7,443 um2). The run of `signoff run` on a copy of signoff/pi.toml that names this layout gave the figures below at 600 MHz, with the figures of the block before in parentheses.

| Corner | Fine 0 rise / fall (ps) | Fine 7 rise / fall (ps) | Mean step rise / fall (ps) | DNL (LSB) | Fine window (ps) |
|---|---|---|---|---|---|
| ss_1p14V_105C | 342.2 / 347.1 (345.4 / 347.7) | 517.4 / 520.3 (522.2 / 521.7) | 25.04 / 24.75 (25.25 / 24.85) | −0.173 (−0.174) | 313 (311) |
| tt_1p20V_27C | 242.4 / 245.1 (245.0 / 245.5) | 368.7 / 368.4 (372.7 / 369.4) | 18.04 / 17.61 (18.24 / 17.71) | −0.185 (−0.189) | 462 (461) |
| ff_1p26V_m40C | 173.2 / 175.5 (175.2 / 175.7) | 264.1 / 265.7 (267.4 / 266.4) | 12.99 / 12.89 (13.17 / 12.96) | −0.161 (−0.167) | 567 (566) |

The mean rising step is 0.8, 1.1 and 1.4 % shorter than before at ss, tt and ff. Fine 0 falls 4.9, 2.7 and 2.3 ps after it rises (2.3, 0.5 and 0.5 ps before). The pi bench at tt took 81 CPU s against 150 s for the former layout, run side by side.

The probe route of the layout fault ran 4.1 um below bit 2's strap, which in this floorplan lies over the copies' N starving devices rather than over the NMOS rail lines. It added 14.7 fF (59.6 fF before), and the row read +0.35 LSB at tt, so the fault was not caught. The route now lies on the head's NMOS rail line, 5 um wide, and adds 38.3 fF. The faulted layout passes DRC and LVS, and the row reads +0.61, +0.63 and +0.64 LSB at ff, ss and tt.
