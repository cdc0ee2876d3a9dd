# Receiver duty cycle moved with the CK common mode

The first rx summed one NMOS pair and one PMOS pair into a single node and buffered it with two inverters. In benches/rxdrv.sp at tt_1p20V_27C the schematic gave rx_duty_pct = 49.6 at cm = 0.6 but 47.6 at cm = 0.3 and 51.9 at cm = 0.9, about 40 ps of duty error against the 20 ps allocation. Each pair drives the node directly one way and through its current mirror the other way. At mid-range the two pairs cancel this, but at either end of the range only one pair works and the asymmetry shows. The receiver now has two halves with swapped inputs, out is driven from one summing node and outb from the other, and a cross-coupled pair ties out to outb so both switch near the crossing of the two nodes. The same bench gives 49.8 to 50.5 % at tt. At the corners the worst runs are 51.2 % at ss_1p14V_105C with cm = 0.9 and 51.0 % at ff_1p26V_m40C with cm = 0.3, which is 17 to 20 ps and at the edge of the allocation.
