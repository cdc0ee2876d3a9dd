# pd: aperture that remembered the last decision

With a single inverter between each sense output and an SR latch, benches/pd.sp found two thresholds 3.3 ps apart at ss_1p14V_105C on the schematic, depending on whether q was low or high before the edge. At tt and ff the two thresholds were within 0.1 ps. The load that the latch presented to the inverter outputs depended on the state of q, and at the slow corner this fed back onto the sense outputs during regeneration. A second inverter stage now sits between the sense outputs and a NAND latch. The same bench then gives 1.1 ps between the two thresholds at ss_1p14V_105C and less than 0.1 ps at tt and ff.
