# A code that changes every CK misreads the line

The first block characterisation ran the coarse code down from 31 to 0, one code a CK, on the forward path with bias, a vdll source at vdd - 70 mV and the replica, and read linein to dllclk of every code by counting edges. At ss_1p14V_105C and 600 MHz the coarse steps came out at about 223 ps, against 219 ps from the stage outputs of an edge that followed an edge of its own code, and the line delay at coarse 30 lay 70 ps above the value that the stage delays give. A starved stage remembers how long ago its last edge passed. Each step down the sweep shortened the pulse ahead of the measured edge by one stage delay, about 2.3 ps of delay for every stage passed. The same happened to the interpolator: its first fine steps read on the first edge after a fine change differed from the steady ones by up to 1.4 ps at ff_1p26V_m40C and 400 MHz, and by up to 5.6 ps while the line was still filling, because the interpolator shares its bias with the stages and slows or speeds with the number of stages that switch. The sweep also cost 297 CPU seconds on its own. The characterisation now measures only edges that follow an edge of the same code: code 0 twice, each fine code twice at coarse 0, and coarse 31 until the line is full, with the table composed from the stage delays of the edge that passes every stage. Its interpolator and stage figures agree within 0.2 ps with a run at a 4 ps maximum step. A later run with six code-0 edges ahead of the fine codes, at tt_1p20V_27C and 600 MHz, put the first edge after a fine change 0.96, 0.71, 0.69, 0.40, 0.36, 0.09 and 0.09 ps late at fine 1 to 7 and the second within 0.16 ps of the third, so the memory is the interpolator's own and lasts one edge. The range and loop benches read each fine code on its second edge, and the model bench, whose rows do not see 1 ps, on its first.
