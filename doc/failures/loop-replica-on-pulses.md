# Replica delay wrong on isolated pulses

The first range bench measured every path on lone CK pulses 10 ns apart, so that a long line delay could not alias by a period. At tt_1p20V_27C it gave t_dqdrv − t_repdrv = 36 ps, where the receiver and driver testbench gave 2 to 4 ps. The replica driver's outputs are AC-coupled to CK's common mode, and a 8 % duty pulse train shifts their DC level, which moves the crossing that rx' sees. The line is still measured on isolated pulses, while the receivers and both drivers are measured on a running 50 % clock after 45 ns, five time constants of the coupling network (model/characterise.py). The same range bench then gave 2.6 ps.
