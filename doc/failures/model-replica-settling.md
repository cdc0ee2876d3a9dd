# Replica outputs unsettled in a short run

The replica driver couples its outputs to the CK common mode through capacitors and 50 kohm resistors, which settle with a time constant of about 11 ns. Started from the operating point, where both outputs sit at the common mode, the first rising replica edge of a short deck crosses at its very start, and 33 CK into a code sweep at ss_1p14V_105C and 600 MHz the middle of the differential still lay 68 mV off. A run long enough to settle costs about 60 ns of the whole path. The block decks now start repp and repn from the levels that the reference run measures, its step at the first edge and its decay time constant, raised by the decay until the first dllclk edge. That left -20 to -45 mV of offset at the measured edge, from a faster part of the decay that the single time constant misses, and moved the replica crossing by 2 to 4 ps. The measurement therefore also corrects each crossing: a settled differential sits as far below its mean before a rising crossing as above it before the falling one of the same cycle, apart from the duty term, so the offset and the slope at the crossing give its settled place. Two runs of different maximum step then agree within 0.1 ps on t_repdrv.
