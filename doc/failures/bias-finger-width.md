# Bias output mirror off by a third

In the first self-cascode version of the bias cell, the PMOS copy feeding the nbias diode was drawn as one wide finger against a core diode of 5 um fingers. A DC sweep at tt_1p20V_27C showed it carrying 1.22 times the core current instead of the intended 2.0 times. The kit model changes the current density with finger width, so a ratio made by width alone is not a ratio of currents. Every matched pair in the cell is now built from equal unit fingers (2 um NMOS, 5 um PMOS) and the ratio is set by the finger count. The output branches then carry twice the core current within 2 %.
