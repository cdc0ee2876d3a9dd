# DQ duty high from the line's output NAND

benches/duty_path.sp at the static lock codes put DQ's duty at 50.83 %, 51.59 % and 51.20 % at tt_1p20V_27C, ss_1p14V_105C and ff_1p26V_m40C (600 MHz), and at 50.73 % and 51.20 % at tt and ss (400 MHz), against 50 ± 1 %. The line's share was 20 to 32 ps. Node probes along the path showed every stage balanced within about 1 ps, while the output NAND from y1 to dllclk took 25 to 36 ps longer on its falling edge. From coarse 1 up that edge runs through the stacked pull-down with entry0 holding the lower device on, and the lower device, 0.82 um wide, limited the stack.

The A-side devices could not take the fix, because y1 is a starved node and 1 um more NMOS gate on it added 43 ps to the rising delay at ss, which would move the lock code. xmn_out_b went from 0.82 to 1 um instead. It leaves y1's load alone, and the forward delay moved by less than 0.3 ps at every point. Widths of 1.1 and 1.25 um gave 49.54 % and 48.86 % at ss, 600 MHz. The table gives DQ's duty from benches/duty_path.sp on the schematic after the change.

| Corner | 600 MHz | 400 MHz |
|---|---|---|
| tt_1p20V_27C, codes 43 and 86 | 49.83 % | 50.05 % |
| ss_1p14V_105C, codes 17 and 52 | 50.12 % | 50.22 % |
| ff_1p26V_m40C, codes 76 and 140 | 50.45 % | not run, the bench's second operating point fails to converge before and after the change |

The sharper falling edge at dllclk also makes the first DQ driver stage's share 3 to 6 ps more negative. At code 0, where the edge leaves through the B input, the falling edge now leads the rising one by 17.9 ps at ss in benches/line.sp, where it was 2.1 ps. No corner locks in coarse 0, and the case is open. A trial with entry0's clock PMOS narrowed from 1.8 to 1 um gave +13.2 ps there, so a width near 1.4 um should balance it.
