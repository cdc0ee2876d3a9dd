# Output duty cycle fell with the coarse code

The first full run of benches/line.sp at tt_1p20V_27C gave an output duty cycle of 42.0 % at code (5, 3) and a high time 157 ps short at code 255. About 5.5 ps was lost in every stage, because the x and y nodes of a stage carried different wire loads and the stacked pull-down was weak against its 40 uA starving. The rest came from the output inverter and from the interpolator ramp driver, whose inverter switched at different thresholds for the two edges. The stage wire loads are now equal, the NMOS starving carries 60 uA, the line ends in a sized output NAND instead of a NAND and an inverter, and the ramp driver is a starved NAND that pairs with the head NAND as the two NANDs of a stage do. A four-stage chain run in a scratch deck then shows under 2 ps of imbalance a stage at all three corners, and benches/line.sp at code (5, 3) gives 51.4 %, 51.7 % and 50.6 % at tt, ss and ff, and 47.9 to 52.1 % at code 255.
