# DQ duty error at the vdll-to-vdd crossing

With the line on vdll, its output NAND swings to vdll while the DQ driver's first stage sits on vdd. That stage had a PMOS twice its NMOS and switched near vdd/2, about 35 mV above the middle of the line output's swing. The line output edge is slow (about 6 mV/ps at its mid-level at tt_1p20V_27C), so the rising edge was read late and the falling edge early. A scratch deck ran the line at coarse code 2 on a source 70 mV below vdd, with a copy of the pbias diode on that rail for its PMOS starving, into dqdrv (1 pF) and repdrv. Read from the line output's vdll mid-level to DQ's vdd mid-level, the driver's share of DQ's high time was -4.7, -8.4 and -3.7 ps at tt_1p20V_27C, ss_1p14V_105C and ff_1p26V_m40C. With vdll equal to vdd it was +10.8, +14.3 and +7.5 ps, so the crossing alone cost 15 to 23 ps, far more than the estimate of about 1 ps an edge in round 2 of the design review.

The first-stage PMOS of dqdrv went from 3 to 2.75 um, and the first stage of repdrv with it, so both drivers load the line output alike and their rising delays still track. The stage now switches near vdll/2 and makes up the small share of the later stages. The scratch deck then gave +3.5 and -1.5 ps at tt, +2.9 and -4.7 ps at ss, and +2.3 and -1.2 ps at ff for vdll 60 and 80 mV below vdd, 0.2 to 0.4 ps for each mV that the regulator's drop moves. The rising delay of dqdrv changed by under 2 ps.

The table below gives the share of the first stage (the crossing) and of the rest of the driver from benches/duty_path.sp, at CK common mode 0.6 V with vdll 70 mV below vdd, near the lock code of each case.

| Corner | fck | Crossing | Rest of dqdrv | Sum |
|---|---|---|---|---|
| tt_1p20V_27C | 600 MHz | -2.0 ps | +2.9 ps | +0.9 ps |
| tt_1p20V_27C | 400 MHz | -1.8 ps | +3.0 ps | +1.2 ps |
| ss_1p14V_105C | 600 MHz | +0.1 ps | +2.0 ps | +2.1 ps |
| ss_1p14V_105C | 400 MHz | -2.8 ps | +1.6 ps | -1.2 ps |
| ff_1p26V_m40C | 600 MHz | -3.7 ps | +4.4 ps | +0.7 ps |
| ff_1p26V_m40C | 400 MHz | -3.9 ps | +4.4 ps | +0.5 ps |

At ss, 600 MHz the lock code lies in the first coarse stage, where the clock enters the output NAND through its lower input, which changes the edge and the crossing share by about 3 ps.
