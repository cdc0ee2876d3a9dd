# Behavioural loop could not follow c through a slew

After the tracker gained its slew, `make behavioural` stopped with "the code leaves the c, c + 1 alternation at logic cycle 19" (and 18) on the cases restore_below and restore_above (600 MHz, restore at 65 and 75, k = 0). The measurement center_sequence in model/settling.py, which model/loop_bench.py uses too, took c as the applied code less the phase of the alternation. That holds for single moves, which apply the new c + 1 at once, but a slew steps the applied code one a cycle, one code below c going down and two above it going up, and resumes the alternation with c.

center_sequence now follows the controller's code pattern. It tracks c through single moves and slews, tells an up move from the start of an up slew by the next cycle's code, and holds c at the clamped ends of the range. Any other code still fails the measurement. Against the model's controller it returned c exactly over 3000 runs (random restore codes and plants, k = 0, 1, 3 and 7, delay noise up to one fine step rms, delay steps up to ±300 ps, both ends of the range). With it the behavioural closure passes every case, and the restores settle 88 CK after the restore (eleven logic cycles for five codes) against 152 CK (nineteen logic cycles) before the slew.
