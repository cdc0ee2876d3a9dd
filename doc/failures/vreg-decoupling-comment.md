# vreg: decoupling twice the size in its comment

The regulator's decoupling was commented as four NMOS capacitors of about 48 pF each, 190 pF on vdll, and its ripple reasoning set the pass device's gds against a 12 mS admittance at 10 MHz. Each device is 2000 um by 4 um of thin oxide. An AC run of one device at 1 and 10 MHz, gate at the vdll level with source, drain and bulk at vss, gives 100.5 pF at tt_1p20V_27C (1.12 V), 95.3 pF at ss_1p14V_105C (1.06 V) and 105.5 pF at ff_1p26V_m40C (1.19 V). The four therefore give about 400 pF, 381 pF at ss, from 32,000 um² of thin oxide, twice the comment.

benches/vreg.sp at ss_1p14V_105C, schematic regulator with the extracted interpolator and the line's load of 342 uA, was run with all four devices and with two. The table gives its figures.

| Figure | Four devices | Two devices |
|---|---|---|
| Ripple ratio at 1 MHz | 0.033 | 0.033 |
| Ripple ratio at 10 MHz | 0.109 | 0.123 |
| Ripple ratio at 100 MHz | 0.020 | 0.038 |
| Dip when CK starts | 16.0 mV | 21.3 mV |
| Drop, headroom at the trough | 71.4 mV, 53.4 mV | 71.4 mV, 53.5 mV |
| Quiescent power | 105 uW | 103 uW |

At 10 MHz and below the loop sets the ratio, and both sizes meet the limit of 0.25 by a wide margin. The second pair of devices halves the ratio at 100 MHz and takes 5 mV off the dip when CK starts. All four are kept, so the ripple result and the supply-jitter row measured on them stand, and the comment now gives the measured capacitance, the area and these ratios. Two devices would save 16,000 um² of thin oxide at the cost of the figures in the right-hand column, and the supply-jitter bench would have to be run again on them.
