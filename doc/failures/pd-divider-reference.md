# pd: late aperture against a divider reference

The first cut of pd compared d with a half-supply reference from an rppd divider. In benches/pd.sp at tt_1p20V_27C on the schematic, q read 1 for every skew down to −150 ps, so the aperture offset lay beyond −146 ps. With d low, only the reference transistor conducted, at a gate drive of 0.6 V, and the sense amplifier integrated so slowly that the full-swing d edge arriving later still won the decision. The reference input was replaced by the complement of d, so that one input transistor is always fully on and the decision is quick in both directions. The true and complement copies are each delayed by about two gate delays, which cancels the remaining late aperture and tracks it over the corners. The pass gate in the complement path sets the balance. After the fix, benches/pd.sp gives an offset of 1.0 ps at tt_1p20V_27C, 3.6 ps at ss_1p14V_105C and −0.7 ps at ff_1p26V_m40C on the schematic.
