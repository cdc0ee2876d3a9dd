# Replica match moved with a truer line output

benches/rxdrv.sp first drove dqdrv and repdrv from two kit inverters on vdd, while the line's output NAND swings to vdll and has a stacked pull-down. The stand-in is now a kit NAND2 of about the same devices on vdll, 70 mV below vdd, with 10 fF of wire. With it, and with the lighter first-stage PMOS of both drivers (see the note on the vdll-to-vdd crossing of the DQ driver), the replica match read -3.2 to 0 ps at tt_1p20V_27C, -14.3 to -8.2 ps at ss_1p14V_105C and +0.8 to +5.3 ps at ff_1p26V_m40C over cm = 0.3, 0.6 and 0.9, close to the 15 ps limit at ss. The ss end is mostly t_rx - t_rx' (-8.5 ps at cm = 0.6), because the replica's crossing slew is 42 ps at ss against 25.5 ps for CK through its 50 ohm source, and the receiver is slower on a slower input. The original receiver gives the same -8.2 ps there, so the receiver changes did not cause it.

The trim load on the first repdrv stage went from 3.1/6.2 um to 2.7/5.4 um, which shortens t_repdrv by about 4 ps at tt and 6 ps at ss and centres the match over the corners. The table below gives (t_rx - t_rx') + (t_dqdrv - t_repdrv) from benches/rxdrv.sp at 600 MHz after the change.

| Corner | cm = 0.3 | cm = 0.6 | cm = 0.9 |
|---|---|---|---|
| tt_1p20V_27C | +1.0 ps | +4.2 ps | +4.5 ps |
| ss_1p14V_105C | -8.1 ps | -5.1 ps | -2.1 ps |
| ff_1p26V_m40C | +4.1 ps | +8.7 ps | +7.7 ps |

A replica output edge that kept CK's slew at every corner would remove the spread at its cause. The CMOS output stage's edge follows the process corner, so that needs a different output stage.
