# CI over its wall and CPU time

The CI run of commit 12e7e68 took 1994 s on 8 cores and 125.4 CPU minutes, against 30 minutes. The DLL's rows took 1568 s, set by the ff loop (1485 CPU s), and the planted faults 408 s after them, because signoff gives each fault's rerun the sign-off's cores divided by the number of [[fault]] entries, release-only ones included, so with 6 cores the duty fault's thirty runs went one at a time.

## Change

`.ci/run` now gives the DLL's sign-off every core and runs the tests and the interpolator's sign-off beside it at a lower priority, so each fault's rerun gets two cores. The set-up builds its targets in parallel.

## Result

The next table gives the CI runs on the same cells, whose figures agree in every row.

| Commit | Wall time | CPU time | Rows | Faults | ff loop |
|---|---|---|---|---|---|
| 12e7e68 | 1994 s | 125.4 min | 1568 s | 408 s | 1485 CPU s |
| d28f4ca | 2518 s | 178.0 min | 2200 s | 299 s | 2026 CPU s |
| 4815b25 | 2355 s | 165.2 min | 2035 s | 304 s | 1911 CPU s |

The faults now take about 300 s with two runs at a time, but every run costs 30 to 50 % more CPU time than in the run of 12e7e68, the duty fault's samples 17 to 22 CPU s against 13 to 15 s even with only two runs on the machine. The machine ran slower, and the effect of the core split on the rows cannot be told from that. With 8 jobs the ff loop starts about 2.7 minutes after the sign-off, behind the six range runs and two loop runs. The cause of the long rows is still the ff loop, whose transistor part settles in 56 CK where the model needs 24 (see the note on model agreement at ff).

The CI run of commit 7f133e0, on the divider that retimes its output, met the budget: 1201 s and 93.9 CPU minutes, the rows 1058 s, the faults 134 s and the ff loop 977 CPU s. Its duty samples took 7 to 9 CPU s, so most of the gain is the machine's. It adds two code-change runs and the routed code timing to every code-change run, and the tt loop now also runs 56 CK, yet every bench cost less than in the run of 12e7e68. On a machine as slow as that of commit d28f4ca the same run would take about 140 CPU minutes.
