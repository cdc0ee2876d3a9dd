# Detector threshold outside its bracket at ss, 400 MHz

The detector deck drives rxclk and fbclk from kit inverters through 50 ohm and loads each with the analog top's wires and dummy gates on those nets. Once the replica's dummy on fbclk became the interpolator head's whole input pair, fbclk carried about 10 fF more than rxclk, whose interpolator load the deck did not have, and fbclk reached the detector pin about 12 ps later for the same source skew. The bisection, which searches the source skew over ±16 ps, then found the threshold at −15.75 ps at ss_1p14V_105C and 400 MHz, at the edge of its bracket, and the model bench stopped there in CI (commit 52b28a9). The pin offset itself was −3.4 ps. The deck now adds gate copies of the interpolator's input devices and its extracted wire on rxclk, as the top has them, so both pins carry the same load and the threshold sits near zero source skew again.
