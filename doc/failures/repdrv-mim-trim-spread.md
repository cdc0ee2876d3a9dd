# Replica trim capacitor spread the match over the corners

The replica delay was first trimmed with a 15 fF cap_cmim on the output of the first repdrv stage. In benches/rxdrv.sp with cm = 0.6, the schematic gave a mismatch of +3.5 ps at tt_1p20V_27C but -8.6 ps at ss_1p14V_105C and +10.3 ps at ff_1p26V_m40C. The MIM capacitance follows its own corner (plus and minus 10 %), while the 1 pF DQ load does not, so the trim delay moved by about 4.5 ps each way on its own. The trim is now the gate area of one NMOS and one PMOS device, which follows the transistor corner like the stages it slows. With the gate-area trim the spread from ss to ff at cm = 0.6 fell from 19 ps to about 10 ps, and the final trim reads -2.6 ps at ss and +7.7 ps at ff.
