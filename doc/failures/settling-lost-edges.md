# Settling run lost CK edges and read skew off by a fraction of a ps

The first reader of the settling run (model/settling.py, typical fit, 600 MHz from reset, 448 CK) took the DQ to CK phase from wrdata of dac_bridge copies with 1 ps ramps. The ramp start is a time point but its end often is not, so the interpolated crossing moved by up to 0.17 ps (−6.5 and 8.2 ps read against −6.67 and 8.33 ps at codes 70 and 71). The run now prints the event nodes with eprint and reads exact edge times.

With the analog copies removed, the event record lost whole CK pulses. Without any bridge it held 898 CK edges instead of 902 and ngspice printed "XSPICE time is behind vtime" for the plant instance, and with a bridge on ck alone it held 870. The plant's internal CK ran on, so only the edges sent to ngspice were lost. The cause is that ngspice stepped far past the plant's output times with no analog time point between them, and the Icarus instance then ran ahead of ngspice. The plant's four outputs (ck, dq, clk_logic, pdq) now drive dac_bridge copies, which places an analog time point on every edge that the plant sends. Three repeated runs then gave 902 CK edges and identical event records. Every settling run checks that CK and clk_logic edges arrive exactly once a period and once every eight periods, and that the log holds no code-model message, and fails otherwise. The phase error at lock now agrees with the fit's forward delay to 0.01 ps (tests/test_settling.py).
