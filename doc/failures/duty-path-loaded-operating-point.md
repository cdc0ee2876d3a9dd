# Duty bench lost its loaded operating point

benches/duty_path.sp reads what pi and the line draw from vdll in a short run, then solves a second operating point with that current (about 250 uA) drawn from vdll. At ff_1p26V_m40C, 400 MHz and code 140, with the line's output NAND still at 0.82 um, this second operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, every node ended at nan, and DQ's duty was never measured there. The first operating point, without the load, converged. Plain Newton iteration fails on both operating points at every corner, so the bench depends on the stepping methods, and the load was an ideal current sink, which can pull vdll without bound while a stepping method passes through states where the reference or the regulator is still off.

The load is now a behavioural source that draws the measured current while vdll is above vdd/2 and fades to zero below it. A valid run keeps vdll within 150 mV of vdd, so the load and the figures do not change. The deck that had failed converges with the new load (50.81 % on the superseded line). With the current cells both loads converge at ff, 400 MHz and give the same duty. The table gives DQ's duty from the fixed bench on the schematic, with the cells of commit 8b571a7. The points at ff, 600 MHz and ss, 400 MHz were not rerun with the new load.

| Corner | CK | Code | DQ duty |
|---|---|---|---|
| tt_1p20V_27C | 600 MHz | 43 | 49.83 % |
| ss_1p14V_105C | 600 MHz | 17 | 50.12 % |
| ff_1p26V_m40C | 400 MHz | 140 | 50.31 % |

benches/rxdrv.sp still carries an ideal sink on vdll.
