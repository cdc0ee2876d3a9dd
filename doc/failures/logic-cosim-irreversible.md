# Behavioural loop crashed with two d_cosim instances

The first run of the behavioural loop at 600 MHz (benches/behavioural, tt plant, no kit corner) stopped with a segmentation fault before the first time step. Its log held one line, "Duplicate value 1 in cm_irreversible() for instance actrl". The deck has two d_cosim instances, the Verilated control logic and the Icarus stand-in for pi, line and retime, and both kept the default irreversible=1. ngspice needs a distinct irreversible value for each co-simulation instance, so the second registration failed and the run crashed. The Icarus instance now carries irreversible=2, and the run completes in about 8 s. The transistor loop must give its d_cosim instance a value that no other instance in the deck uses.
