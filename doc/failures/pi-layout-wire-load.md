# Drawn interpolator slowed by its own wiring

The first layout placed the 128 devices in one PMOS row and one NMOS row and carried every net on its own Metal3 track in the channel between them, 14 tracks high. Extraction put 90 fF of wire on early, 89 fF on blend and 63 fF on late, where the schematic had estimated 4, 3 and 4 fF. benches/pi.sp on that netlist at ss_1p14V_105C, 600 MHz, found the linein edges 1.15 to 1.38 ns after in, and the ninth falling edge fell past the end of the run, so the measures m_lf and m_hf failed and the row had no value.

The second cut put the gate or drain of one net in both rows on a single vertical wire, strapped each bit's inner nodes on the far side of its row and ran the blend node there on one Metal2 line a row. Early fell to 67 fF, late to 57 fF and blend to 21 fF. The same bench gave 510 ps at fine 0, 924 ps (rise) and 946 ps (fall) at fine 7, a mean step of 61 ps and a DNL of -0.41 LSB. Early and late still ran side by side over 110 um and coupled 22 fF to each other, and the head's rail and stack columns between its early drains added about 18 fF.

The third cut kept early and late 0.45 um from their only neighbour tracks, put the starving gates, rails and stacks on the far sides of the rows and stood the starving devices left of the span of early and late. Extraction gave 25.0 fF on early, 22.3 fF on late and 18.1 fF on blend (320.7 fF of wiring in all), and the row held at every corner, but the block was too slow. The table below gives that layout with the sizes of the second fine-0 attempt, and the schematic with its estimated wire loads in parentheses.

| corner | fine 0 rise / fall (ps) | fine 7 rise / fall (ps) | mean step (ps) | DNL (LSB) |
|---|---|---|---|---|
| ff_1p26V_m40C | 209.6 / 206.1 (191.3 / 190.7) | 354.2 / 354.9 (285.0 / 284.4) | 20.9 (13.4) | -0.179 (0.039) |
| tt_1p20V_27C | 291.6 / 286.4 (263.2 / 260.6) | 487.9 / 489.8 (389.7 / 387.2) | 28.6 (18.1) | -0.213 (-0.031) |
| ss_1p14V_105C | 409.1 / 404.5 (364.6 / 364.2) | 679.8 / 687.3 (537.8 / 538.8) | 39.5 (24.8) | -0.189 (-0.045) |

The mean step was 1.56 to 1.59 times the schematic's, so eight fine steps spanned about 1.6 coarse steps and the carry from (c, 7) to (c+1, 0) would have gone backwards in the loop. The third fine-0 sizes (wider head starving devices, 1.25 times wider units) brought the drawn block to 371.1 / 374.0 ps at fine 0 at ss, still over the 350 ps budget, with a mean step of 35.7 ps at ss and 25.7 ps at tt, 45 % over one line stage / 8 at both.

## 1. Cause

A run at ss that timed each node, on an intermediate sizing, put about 60 % of the fine-0 delay in the head (74 to 89 ps) and in the blend (124 to 130 ps), and each fF on early or on blend cost about 2 ps there. The late edge trails early by the copy, whose x NAND kept the line's sizes. Once the copies' starving devices and y NAND had been widened for the late wire, mid waited on the x NAND, and three times the starving fingers with a y NAND twice as wide still left the step 20 % long.

Most of the wire on early and late cannot be removed in this floorplan. Both nets must reach the head, four copies and eight bits, so their Metal3 tracks span every one of them, and each of the 16 connections crosses the 3.9 um channel on its own vertical. Parallel tracks in the channel couple at about 0.09 fF per um at 0.45 um spacing, more than the track's own capacitance to the substrate.

## 2. Fix

The layout now places groups without supply straps 0.7 um apart instead of 1.6 um. Blend runs on one Metal5 line over the middle of the channel, and each bit's shared enable drain crosses the channel once on Metal5, in place of the two Metal2 lines on the far sides joined at the centre. The output inverter now comes before the sharp inverter, so that the sharp inverter's gates tap the blend line near its middle. At the same sizes blend fell from 18.8 to 14.4 fF, while early and late moved by less than 0.5 fF. A blend track on Metal3 below the code tracks coupled 5.7 fF to early, wider spacing around early and late gave 0.3 fF, and Metal2 bars that joined the head's early drains in each row gave 0.4 fF, so none of these was kept.

The sizes then take the drawn loads. The table below lists every size changed, in cells/pi.spice and in the SIZES table of layout/pi_layout.py.

| device | before | now |
|---|---|---|
| pi_copy.xmp_starve | 25u ng=5 | 75u ng=15 |
| pi_copy.xmn_starve | 16u ng=8 | 48u ng=24 |
| pi_copy.xmp_xa / xmn_xa | 0.6u / 0.5u | 0.75u / 0.6u |
| pi_copy.xmp_xb / xmn_xb | 0.6u / 0.5u | 0.3u / 1.2u |
| pi_copy.xmp_ya | 0.7u | 1.5u |
| pi_copy.xmn_ya / xmn_yb | 0.73u | 1.8u |
| pi_head.xmp_starve | 320u ng=64 | 480u ng=96 |
| pi_head.xmn_b | 8u ng=8 | 12u ng=12 |
| pi_bit0 to pi_bit7, every device | 0.28u to 1.33u | 1.6 times, on the 10 nm grid |
| pi.xmp_sharp / xmn_sharp | 7.7u / 3.15u | 10.4u / 3.6u |

Extraction gives 24.2 fF on early, 24.0 fF on late, 16.2 fF on blend and 6.8 fF on sharp, against the 8, 8 and 6 fF aimed at. The wiring is 635.7 fF in all, most of it on the starving rails and bias lines, and the block is 7,443 um2, because the wider starving devices stand in one row. The head's rails are 3 um wide for its 96 + 72 starving fingers. Runs of benches/pi.sp on the extracted netlist at 600 MHz give the figures below.

| corner | fine 0 rise / fall (ps) | fine 7 rise / fall (ps) | mean step (ps) | one stage / 8 (ps) | DNL (LSB) | fine 0 fall - rise (ps) |
|---|---|---|---|---|---|---|
| ss_1p14V_105C | 345.4 / 347.7 | 522.2 / 521.7 | 25.05 | 24.74 | -0.174 | +2.3 |
| tt_1p20V_27C | 245.0 / 245.5 | 372.7 / 369.4 | 17.97 | 17.84 | -0.189 | +0.5 |
| ff_1p26V_m40C | 175.2 / 175.7 | 267.4 / 266.4 | 13.07 | 13.15 | -0.167 | +0.5 |

The mean step is within 1.3 % of one line stage / 8 at every corner, so eight fine steps span one coarse step. The fine window at ss is 311 ps. The carry from (c, 7) to (c+1, 0) has not been checked again in the range bench.
