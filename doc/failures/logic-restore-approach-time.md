# Restore approach takes longer than the loop bench plan

The behavioural loop cases restore_below and restore_above (600 MHz, tt plant, restore 5 fine steps from the lock code at k = 0) asserted lock 276 CK cycles after the rst_n release. The plan for the transistor loop counts about 200 cycles for the whole run, including 32 locked cycles. The cause is the stale-vote rule: after each move of c the first vote pair is discarded, so each fine step costs four logic cycles (32 CK) at k = 0, and five steps take 160 CK. Reset release and the two register writes take about 90 CK before the restore acts, and the pairs around the last move and the first split vote take the rest. The behavioural restore cases now run for 450 CK (750 ns). The transistor loop should budget about 310 CK at 600 MHz for this start, or restore 2 steps off the lock code, which saves 96 CK.
