# Model table long from coarse 2 up at the slow corner

The loop bench at ss_1p14V_105C and 600 MHz settled the transistor loop at code 17 in 24 CK and the model, restored from the same code 18, at code 16 in 56 CK, so model_agreement read 57 % against 20 %. The model's forward table was 20 ps longer than the static-code runs of benches/duty_path.sp from code 16 up, and within 3 ps at codes 7, 8 and 15.

Two edges of the main characterisation run stood for codes they do not represent. The replica delays were read on a code-0 edge, where entry 0 drives the output NAND's narrow B input and dllclk leaves with a slower edge, and the DQ and replica drivers answered it 15 and 22 ps later than at any coarse code from 1 up. Coarse 1 was built from the entry that the travelling edge reads from linein to y31, but a coarse-1 edge enters next to y1, which carries the output NAND's A input, and took 18 ps longer. The two errors cancelled at coarse 1 and left the whole table from coarse 2 up too long by the replica's 22 ps.

The main run now holds code 8 for two edges and reads the coarse-1 line delay and the replica delays for every code from 8 up on the last of them. Coarse 0 keeps its own replica delay through the loop table. The range bench at ss_1p14V_105C and 600 MHz (schematic) reads 519.6 ps from linein to dllclk at code 8 against 520.1 ps in duty_path.sp, and 21.75 ps between the two groups' replica paths. The forward table then lies 1.4 to 4.4 ps above duty_path.sp at codes 8, 15, 16, 17 and 24, where it was 20 ps above from code 16 up, and the loop table at code 17 is 1666.6 ps against the 1666.7 ps period. At code 7 the forward table is now 8.8 ps above, because coarse 0 takes the replica's change of delay for the DQ driver's, and no corner locks there.
