# Regulator reference pulled down by gate leakage at ff

The first reference filter of vreg put a 13 pF NMOS capacitor on the divided vdd, whose source resistance is about 350 kohm. An AC and operating-point run of vreg alone with a 4.2 kohm load gave a drop of 71 mV at ss_1p14V_105C but 99 mV at tt_1p20V_27C and 144 mV at ff_1p26V_m40C, where the ratio of the dividers allows 75 and 79 mV. A divider on its own with and without the capacitor showed the cause: the capacitor's gate current moved the divided voltage from 0.594 to 0.559 of vdd at ff, and to 0.587 at ss. The reference capacitors are now MIM (cap_cmim), which do not leak, and the same runs give 71, 79 and 86 mV. Only the reference node is sensitive in this way. The decoupling capacitors on vdll also leak, about 10 uA at ss, but they sit on a driven node and the leakage is counted in the quiescent power.
