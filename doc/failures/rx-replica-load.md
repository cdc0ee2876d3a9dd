# Replica receiver lighter than the forward one

The interpolator head puts the inputs of eight y NANDs (4.8 um P and 4 um N, cells/pi.spice, pi_head xmp_a and xmn_a) on rxclk, while the analog top loaded fbclk with gate copies of one input (0.6 and 0.5 um). In a deck of two receivers on one CK source, one driving the extracted interpolator and the other the fbclk copies, each with the detector's data pin, the divider and the top's wires, rx' led rx by 6.3 ps on the rising edge and 7.0 ps on the falling edge at tt_1p20V_27C, 600 MHz, with CK at 0.6 V common mode. The replica driver's trim had hidden this at 0.6 V.

## Fix

The gate copies on fbclk (xmp_dpi and xmn_dpi in cells/dll_analog.spice) now repeat the head's whole input pair. The same deck then reads rx' 0.06 to 0.56 ps later than rx over tt, ss_1p14V_105C and ff_1p26V_m40C and over 0.3, 0.6 and 0.9 V common mode.

The drawn interpolator adds 2.2 fF of wiring on its input (build/extracted/pi.spice, of which 0.29 fF couple to early). A 2.2 fF capacitor beside the copies made rx' 1.7 to 3.0 ps late instead, so it was left out. The head's NMOS turns on with early still high, in saturation, and the copies hold their channels at the rails, so up to mid-swing the copies draw more charge. On a 100 ps ramp the extracted interpolator took 6.51 fC to mid-swing on a rising edge, its wire included, and the copies 6.75 fC. The head's drains swing only after rxclk has crossed: it then draws 4.4 fC more through its gate-drain overlap (18.1 fC over the whole edge against 13.6 fC), which does not move the crossing.

## Replica driver trim

rx' slowed by about 6 ps, so the trim load on the first repdrv stage (xmntr and xmptr) went from 2.7 and 5.4 um to 2.84 and 5.68 um. A step of 0.2 and 0.4 um moves the mismatch by 2.6 ps at tt, 3.6 ps at ss and 2.1 ps at ff. The table gives (t_rx − t_rx') + (t_dqdrv − t_repdrv) from the range bench at 600 MHz (pi extracted, replica read settled as in the note on replica settling), with CK at each common mode.

| Load, trim | Corner | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|---|
| Full input pair, 2.7 / 5.4 um | tt | +3.28 ps | +4.35 ps | +9.30 ps |
| | ss | −5.62 ps | −3.49 ps | +3.54 ps |
| | ff | +2.75 ps | +5.60 ps | +9.47 ps |
| Full input pair, 2.84 / 5.68 um | tt | +1.38 ps | +2.48 ps | +7.35 ps |
| | ss | −8.62 ps | −6.06 ps | +0.90 ps |
| | ff | +1.47 ps | +4.06 ps | +7.58 ps |

The spread is set by the receiver at ss, where the replica's slower crossing makes rx' 7 ps slower than rx at 0.6 V (see the note on the replica match with the line output), and by the rise of t_rx − t_rx' towards 0.9 V at every corner.
