# Replica driver late by a whole shaping stage

The first repdrv was a quarter-scale copy of the four dqdrv stages into a 0.25 pF cap_cmim, followed by a sense inverter and a separate stage that drove the CK-level coupling networks. In benches/rxdrv.sp at tt_1p20V_27C with cm = 0.6, the schematic gave t_repdrv = 380 ps against t_dqdrv = 228 ps, a mismatch of -163 ps against the 15 ps budget. The quarter load has a slow edge, so the sense inverter and the re-drive added about 135 ps after the quarter load had crossed mid-rail. Shrinking the quarter load brought it to -48 ps, but the shaping stage still took 80 ps. The replica's own output stage now drives the coupling networks directly, split into a true driver and a complement driver fed through a pass gate, with a weak cross-coupled pair holding the two edges together. A trim load on the first stage output sets the delay. The same bench now gives a mismatch between -6.8 and +7.7 ps over cm = 0.3, 0.6 and 0.9 at tt, ss and ff.
