# Block characterisation over its CPU budget

The characterisation that every model, range and loop bench run repeats was planned at about 2 CPU minutes for one corner and frequency. The whole-top version it replaced took 23.6 CPU minutes for the range bench's two frequencies at ss. The block decks hold only bias, the receivers, interpolator, line, DQ driver, replica driver and the detector and divider as loads, but the line alone is 452 PSP devices, which cost about 17 ms a time point, and the whole path deck about 40 ms at 3 Newton iterations a point. At 200 steps a CK, every CK of simulated time costs about 8 CPU seconds. The first attempt ran one coarse code a CK and took 297 CPU seconds for that sweep alone, with delays biased by the stages' memory of the edge before. The second composed the table from steady-code runs and read each fine code on the first edge after its change, 208 CPU seconds for the model bench at ss and 600 MHz, with fine steps up to 1.4 ps off. The third, in use, holds every measured code for two edges and lets the line fill before the interpolator is read at coarse 31, which takes about 21 CK: the range bench takes 167 to 218 CPU seconds and the model bench 262 to 322, of which the main run is 146 to 196, the reference run 16 to 33, the detector bisection 14 to 16 and each temperature or supply run 13 to 31. Source stepping to a cold operating point costs about 12 s a deck, and the later decks start from the reference run's operating point. The 2-minute figure stays unmet; shortening the main run further would need a cheaper line model than the transistor line or a coarser time step, and neither is taken.
