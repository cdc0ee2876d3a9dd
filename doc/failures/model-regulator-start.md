# Regulator sags through the short characterisation decks

The block decks start from an operating point at which pi and the line are at rest and draw about 25 uA from vdll. Once the clock runs they draw about 250 uA at coarse 0 and 450 uA with the line full at 600 MHz. With the regulator in the decks, vdll fell by about 1 mV a CK: in the main run at tt_1p20V_27C and 600 MHz it went from 1127.7 to 1112.9 mV over 15 CK. The stages came out 3 % slow (160.5 ps against 155.9 ps on a vdll source), which adds about 140 ps at code 255, and the interpolator's change with the line full moved from −1.6 to +9.8 ps. The regulator needs about 200 ns to recover from this load step, far longer than any characterisation deck.

The reference run now reads the current that pi and the line draw through a 0 V source over its first cycle (245 uA at tt_1p20V_27C and 600 MHz). An operating point of bias and regulator with that current as a DC load gives the regulator's loaded node voltages, and every later deck starts its regulator there. In the same main run vdll then stayed between 1121.4 and 1122.1 mV through the fine codes and fell to 1120.3 mV once the line filled. Each drift condition gets its own loaded operating point.

The loaded operating point has a second solution near 0.78 V, which one deck found from scratch at −40 °C with the load 11 nA different from a deck that found the right one. The reference run's supply nodes now steer it, and a vdll that settles outside 20 to 150 mV below vdd fails the run.

One effect is left. The regulator's DC output resistance is about 28 ohm (6.4 mV between 25 and 253 uA), so in a loop locked at a high coarse code vdll sits about 5 mV lower than with the line at coarse 0. The table is measured with the regulator loaded for the fine codes and does not follow that shift, which is about 1 % of the line delay at the top codes and 0.1 % at coarse 4.
