# Bias reference current moved with the supply

The first bias cell was a plain beta multiplier with 0.5 um devices and its own diodes as the outputs. In benches/bias.sp at tt_1p20V_27C, the mirrored current rose by 2.4 % between vdd - 20 mV and vdd + 20 mV, a supply sensitivity of 0.73. The cause is the output conductance of the 0.5 um core devices, whose drain voltages follow vdd in one branch and not in the other. Lengthening the core devices to 2 um helped only to about 0.45, because the kit model keeps a large output conductance at low overdrive. The core now uses self-cascode pairs (a 1 um device under a four-times wider 1 um device on the same gate) and separate output branches into the two convention diodes. The same bench then gives a sensitivity of 0.15 for the NMOS mirror and 0.26 for the PMOS mirror at tt.
