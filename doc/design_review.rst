.. ======================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ======================================================================

Design review
=============

1. Findings
-----------

The plan was read against the specification before design work started, and
again in a second pass that worked cases through the register port, the
replica and the tracking rules. Every finding that holds is listed below with
its fix and the test or run that covers it. A cover marked pending is listed
in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A two-flop synchroniser with a decision every two logic cycles judges
       each code on the previous code's detector read. The search then picks
       the wrong segment at ss, 600 MHz and fails at ff, 400 MHz.
     - high
     - One synchroniser flop, the state register as its second stage, and a
       pipelined scan. The model carries the same latency.
     - Model rows lock_time and false_lock. The logic-bench cases with the
       crossing at codes 27 and 224 are pending with the logic bench.
   * - R2
     - With the interpolator after the line, a carry from (c, 7) to
       (c + 1, 0) moves an edge already in flight by seven fine steps.
     - high
     - Interpolator ahead of the line, coarse and fine retimed together on
       the falling edge of linein.
     - Line code-change bench (benches/line_code.sp) at tt, ss and ff, both
       directions.
   * - R3
     - The entry select changes while rxclk is high, because the logic's
       output arrives up to 1.1 ns after the falling edge. An entry NAND then
       glitches on every coarse change.
     - high
     - The retime block next to the line, clocked on the falling edge of
       linein. Bridge delays in the co-simulation come from the kit flop's
       clock-to-output at each corner.
     - Line code-change bench with changes early and late in the low phase of
       linein. Loop bench with the kit clock-to-output at the corner.
   * - R4
     - Each dither code is held for 32 CK or longer, so a 32-cycle skew
       window can sit on one code.
     - high
     - Alternation between c and c + 1 on every logic cycle, with c moving
       only when both votes agree.
     - Loop bench prints the code sequence and skew_mean_ps (static_skew).
       Model test of the 16 of 32 cycle split.
   * - R5
     - Restore never asserts lock, and its approach can trip loss of lock.
     - medium
     - Lock at the first split vote after restore, loss of lock armed only
       while locked.
     - Loop bench rows lock_typical and lock_corners. Behavioural closure
       restores from both sides.
   * - R6
     - Plain CMOS stages give about 111 ps p-p of supply jitter at ss.
     - high
     - Supply-independent bias, starved interpolator and line stages,
       bias-referenced receiver tail.
     - psij bench at ss (supply_jitter). The range bench prints each block's
       delay at vdd ± 20 mV. Bias start-up bench at every corner.
   * - R7
     - The replica receiver drives less load than the forward one and sees a
       different input waveform, so DQ leaves late.
     - high
     - Fan-out tree moved into the line, equal dummy loads on rx', repdrv
       shaped to CK's swing, common mode and slew.
     - Range bench prints t_rx − t_rx' and t_dqdrv − t_repdrv at every
       corner. Row static_skew.
   * - R8
     - The transistor loop run is longer than planned and nears the
       30-minute line.
     - medium
     - Enable resets to 1, restore skips the start-up wait, the run starts
       five steps off lock at k = 0 and stops once lock has been held.
     - Loop bench prints cycles_simulated and cpu_seconds.
   * - R9
     - The line cannot close its range at ss with twice the minimum channel
       length.
     - low
     - Line stages at minimum length.
     - Range bench rows line_spare_low and line_spare_high.
   * - S1
     - A controller that leaves reg_req at 1 before pulsing rst_n has its
       last write replayed after reset, and a replayed CTRL write with
       enable = 0 stops the search.
     - high
     - At reset release the stored request and reg_ack are loaded from the
       synchronised reg_req.
     - Logic-bench case resetting after an odd number of accesses, pending
       with the logic bench.
   * - S2
     - The replica driver runs at a fixed common mode, so with CK at 0.3 V
       the forward receiver works on its PMOS pair alone and its delay moves
       by tens of ps against the replica's.
     - high
     - repdrv senses CK's common mode from CK_P and CK_N through a high-value
       averaging pair and centres rx' input on it.
     - Receiver and driver bench (benches/rxdrv.sp) at 0.3, 0.6 and 0.9 V
       common mode at every corner. The loop's static skew is run at 0.6 V
       in CI and at 0.3 and 0.9 V at ss by ``make loop-cm`` (static skew 21.72 and 28.13 ps against
       0.59 ps at 0.6 V, on the extracted interpolator).
   * - S3
     - At k = 0 a pair's second vote is decided after the next pair has
       started with the old c, so each correction is made twice and c cycles
       without settling.
     - high
     - After each move of c, votes are discarded until both new codes have
       been applied and judged. The model applies the same rule.
     - Model tests of settling from both sides at k = 0. Loop bench code
       sequence.
   * - S4
     - Static skew is signed off on the schematic interpolator, so an uneven
       step from fine 7 to the next coarse code after extraction would not be
       seen.
     - medium
     - The interpolator is drawn (layout/pi_layout.py), and
       signoff/dll.toml gives the pi cell its layout, so every bench of the
       loop simulates the netlist extracted from it. A run without the GDS
       fails on every row.
     - Closed by the CI run of commit b56e604: static skew 7.84, 0.59 and
       16.18 ps at tt, ss and ff on the extracted interpolator, whose own
       configuration (signoff/pi.toml) meets fine_step_dnl at every corner
       (−0.189 to −0.167 LSB).

2. Findings from the first transistor runs
------------------------------------------

The block testbenches and the first transistor loop showed three faults that
the plan did not. The second revision of the architecture answers all three.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The interpolator at fine 0, the line input tree and the entry and
       output NANDs take 882 ps at ss, against 440 ps in the budget. At
       600 MHz the low end keeps less than two coarse steps, and the
       one-period crossing falls in the first scan segment, which the search
       refuses.
     - high
     - Interpolator with one head node, four stage copies and weighted
       tri-state blend units, on vdll. The same path took 605 ps at ss on
       the schematic. The drawn interpolator takes 345.4 ps (rise) and
       347.7 ps (fall) at fine 0 at ss, within its 350 ps.
     - benches/pi.sp at every corner on the extracted netlist. Range bench
       row line_spare_low (2.55 coarse steps at ss, 600 MHz).
   * - T2
     - At ss, 600 MHz the next rising edge reaches the interpolator 109 ps
       after linein falls, while retime settles 652 ps after it. A carry
       then splits one edge between the old fine code and the new entry, up
       to 190 ps late.
     - high
     - Retime with predecoded pass-gate flops: fine bits settle 134 ps and
       sel 494 ps after linein falls at ss.
     - Line code-change bench at every corner and both frequencies, project
       rows code_change and code_change_edges (worst edge 0.16 fine steps at
       ss, 600 MHz).
   * - T3
     - Light starving of the interpolator and line stages gives a supply
       sensitivity of about −2 at the required stage delay, not ±0.5, so
       the supply-jitter budget of R6 does not hold.
     - high
     - Regulated supply vdll for the interpolator and line (cells/vreg.spice)
       with a starving bias referenced to it.
     - psij bench at ss (supply_jitter, 43.85 ps p-p). Regulator bench
       benches/vreg.sp, outside CI.

3. Findings of the second review round
--------------------------------------

The second round read revision B against the first transistor runs. Each
finding below has its fix and the run that covers it; a cover marked pending is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The regulator's drop and the line's range share the same 60 to 90 mV
       at ss, and a pass device with no headroom at the ripple trough gives
       almost no ripple rejection.
     - high
     - vdll 62 to 82 mV below vdd, a 1000/0.13 µm PMOS pass device with a
       filtered divider reference and 190 pF of decoupling. Range, psij and
       duty benches run with bias and vreg in the deck on a running clock.
     - benches/vreg.sp at every corner (ripple ratio, headroom at the trough,
       start-up from 0 V, quiescent power), outside CI. psij bench at ss.
   * - B2
     - The split run's transistor part started in lock, so nothing settled
       on transistors and model_agreement was unmeasured at ss and ff.
     - high
     - The transistor part starts from a restore one fine step off the
       settling run's code at k = 0 at every corner (two before the
       slewing tracker), and the model starts from the same code.
     - Loop bench at tt, ss and ff: code sequence, phase errors CK by CK from
       both, settle_error_pct. Rows lock_corners, static_skew and
       model_agreement.
   * - B3
     - The fine window counted from fine 0 and a 50 % low phase. From fine 7
       with CK at 0.9 V common mode the window is 0.25 ns at ss.
     - high
     - Faster interpolator (T1) and retime (T2).
     - Line code-change bench with the (c, 7) and (c + 1, 0) alternation,
       carries both ways, CK at 0.9 V common mode at ss and an early change
       at ff, every corner and both frequencies.
   * - B4
     - The tracker held at an inverted split, the half-period point, with
       lock high.
     - high
     - Only the split with c early and c + 1 late is lock. Four inverted
       splits in a row drop lock and raise loss of lock, and auto-relock
       restarts the search. Logic and model alike.
     - Logic-bench cases from the 0.5 T and 1.5 T points with and without
       auto-relock. Model tests of the same. Planted fault
       logic_inverted_polarity.
   * - B5
     - The model's drift, line table and detector offset were constants set
       by hand.
     - high
     - Every model parameter is measured at its corner from short block
       decks: the delay of every code, the replica and detector, the drift
       at −40 and 105 °C and at vdd ± 20 mV. Coarse 0 and coarse 1 are read
       on edges of their own, since each leaves the line through another
       output NAND input than the codes above.
     - Model bench prints each parameter beside its source run. Planted
       circuit fault circuit_stage_input moves the ramp rows. It is pending
       while ramp_skew_low misses at ss without the fault.
   * - B6
     - Bench figures of a few ps came from a 33 to 50 ps time step.
     - medium
     - Every bench that prints a figure of a few ps resolves its edges with
       a maximum step of a few ps around them or 200 steps a cycle, and says
       which in the deck or its output.
     - Range bench fine steps agree between 400 and 600 MHz within 1 ps at
       every corner. The transistor loop deck runs at 150 steps a CK, since
       at 50 a CK it read DQ 10 ps late at tt and at 150 0.8 ps late
       against 200.
   * - B7
     - DQ's duty was 52.4 % in the locked tt loop with no mismatch.
     - high
     - Edge balance at the cause. The excess sat in the line's output
       NAND, whose stacked pull-down was limited by its lower device, now
       1 um wide instead of 0.82 um.
     - Loop bench prints dq_duty_pct and skew_fall_mean_ps at every corner.
       benches/duty_path.sp at the lock codes gives 49.83 to 50.45 % at
       tt, ss and ff at 600 MHz and tt and ss at 400 MHz. Its deck does not
       converge at ff, 400 MHz. The ten-sample duty bench is pending.

4. Findings of the third review round
-------------------------------------

The third round ran the landed model on cases that the benches did not run,
measured the slow-corner loop delay block by block at −40 and 105 °C and read
every netlist and the logic, after the loop had run on transistors at tt, ss
and ff with the drawn interpolator. One reviewer then read the revised plan
against the specification. A finding marked open is listed in
``signoff/pending`` with what remains.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ss, 1.14 V and 600 MHz the loop locks at 105 °C one code above
       the guard band, loses lock at 62.5 °C on the way down, and from reset
       at −40 °C the crossing lies near code 11, so the search raises
       search_fail. Code 16 grows from 1625 to 1780 ps against 1666.7 ps.
     - high
     - Closed. The bias is degenerated by rsil, whose temperature
       coefficient follows the fall of mobility, so the current at ss
       holds from 105 to −40 °C (23.9 to 25.3 µA, against 13.6 µA cold
       before) and the line keeps 2.24 coarse steps spare at ss and
       −40 °C. The low guard band covers codes 0 to 7 with lock taken from
       code 10 (section 5), so the one-period code at −40 °C lies two codes
       or more above the lock floor.
     - Row line_spare_low_cold at ss and −40 °C (2.23 steps at 600 MHz).
       Model bench ramps both ways and lock from reset at −40, 27 and
       105 °C at every corner and frequency: no loss of lock, lock codes
       15, 16 and 17 at ss and 600 MHz, ramp skew −31.44 to +25.50 ps (CI
       run of commit 12e7e68).
   * - C2
     - Tracking and loss of lock slowed down with k. A −60 mV supply step
       at k = 3 left skew beyond ±40 ps for about 1030 CK and tripped loss
       of lock, and after a clock change lock stayed high for 464 to
       1088 CK.
     - medium
     - Two agreeing pairs in a row, read on every pair whatever k, start a
       slew of one fine step a logic cycle. Loss of lock counts on every
       pair.
     - Logic-bench cases at k = 0, 3 and 7 (supply step at 400 and
       600 MHz, clock changes both ways at 48.8 and 51.2 % rxclk duty, with
       and without auto-relock), and the same cases on the model's
       controller in tests/test_tracking.py.
   * - C3
     - The ramp rows passed while lock was lost, since skew was taken over
       cycles after the loss and no row judged loss of lock.
     - medium
     - The ramp runs both ways from lock at its first temperature, skew
       counts only over 32-CK windows with lock high throughout, and the
       losses are a figure.
     - Rows ramp_lock, ramp_skew_low and ramp_skew_high. Model test of a
       line whose drift drives the crossing into the guard band.
   * - C4
     - The replica receiver carries one y-NAND input of dummy load on
       fbclk, where the interpolator head puts eight on rxclk.
     - medium
     - Closed. The fbclk dummies repeat the head's whole input pair, which
       matches the charge of the drawn interpolator's input to mid-swing,
       and the replica driver's trim is 2.84 and 5.68 µm.
     - Range bench replica mismatch at 0.3, 0.6 and 0.9 V common mode
       (worst 8.6 ps), make loop-cm at ss (static skew 5.23 and 11.74 ps
       at 0.3 and 0.9 V), row static_skew.
   * - C5
     - The characterisation may read the replica before its inputs settle
       (20 to 25 mV of offset at the fourth CK edge, 5 to 10 ps of t_rx').
     - medium
     - Closed. The reference run calibrates the replica's settled levels,
       every later deck starts the replica there, and code 8 is read before
       any code change.
     - make replica-check: the characterised replica path within 0.88 ps
       of 22-CK static runs at code 8 and at the lock code at tt, ss and
       ff. Row model_agreement.
   * - C6
     - A divider reset released while rxclk_b is high, or just before it
       falls, gives an early or runt clk_logic edge.
     - low
     - Closed. A hold latch, set at once by rstb and cleared only while
       the clock is high, holds every stage precharged with its output
       low, so the stages leave reset only at the start of a high phase.
     - benches/div8.sp sweeps the release over 16 points of one period at
       600 MHz: no bad release at tt, ss or ff (13 of 16 at ss before),
       first edge within 6.2 ps of the grid, first pulse full width.
   * - C7
     - A restore inside the guard band was granted lock, an agreeing vote
       at either end of the code range left lock high, and the top guard
       was compared on c.
     - low
     - Lock after a restore only outside the guard band, an agreeing vote
       at either end drops lock, and the top limit is compared on c + 1.
     - Logic-bench restores to 8, 15, 16, 238, 239 and 244, votes held one
       way at both ends, and the same in tests/test_tracking.py.
   * - C8
     - The range and model benches shared runs through a store keyed on a
       hash of the deck, which a fault's patched run could read, and CI
       took 238.5 CPU minutes.
     - medium
     - No shared runs or store: every bench runs its own decks in its own
       folder and prints its own CPU seconds, and .ci/run prints wall and
       CPU time.
     - The CI run named in the README, with each bench's CPU seconds.
   * - C9
     - The regulator's four 2000 by 4 µm NMOS capacitors give about 400 pF,
       twice the comment and its ripple reasoning.
     - low
     - Closed. The four devices are kept and the comment gives their
       measured 400 pF (381 pF at ss) and 32,000 µm² of thin oxide.
     - benches/vreg.sp at ss: ripple ratio 0.109 at 10 MHz with four
       devices (0.123 with two), and the area in the README.
   * - C10
     - No run limit met both the supply step and a clock change in 256 CK,
       since at k = 0 a move took four logic cycles.
     - high
     - The slew moves c every logic cycle on the pipelined vote, with an
       overshoot of at most two codes, and loss of lock after 24 slew
       cycles.
     - As C2. Loss of lock comes 208 to 248 CK after a clock change, and
       the longest slew of the supply step counts 20 cycles.
   * - C11
     - At k = 7 the first move after a supply step waited for a judged
       pair, up to 2048 CK.
     - medium
     - The slew starts on two agreeing pairs read on every pair.
     - As C2, at k = 7.
   * - C12
     - Four inverted splits counted on every pair trip on detector noise
       of half a fine step rms about five times a second.
     - high
     - Twelve inverted splits in a row drop lock.
     - Logic-bench noise cases at k = 0, 3 and 7 with no loss of lock, and
       the computed trip rate of 6.3e-20 a pair at the worst placement of
       the lock point (figure logic.inverted_trip_per_pair).
   * - C13
     - The slow-corner budget did not close: with four codes of margin,
       code 16 is 225 ps too long at −40 °C and 70 ps at 105 °C, and the
       cold-vdll and guard-band levers were overvalued.
     - high
     - Closed with C1. The flatter bias (−49 ps at code 0 at −40 °C) and
       the guard band of one coarse step were taken. The cold-vdll lever
       was not, for its headroom cost.
     - As C1, and line_spare_low at the slow-and-cold crossing.
   * - C14
     - CI could not fit 120 CPU minutes once every bench characterised for
       itself.
     - medium
     - The transistor part of each loop run restores one fine step off
       lock, boots the logic on a clock four times CK, and stops at the end
       of its window. The interpolator's starving devices are drawn in
       fewer, wider fingers (246 extracted devices against 484).
     - .ci/run's printed CPU time and each bench's CPU seconds, in the
       README.
   * - C15
     - Under the routed logic's timing, code reached retime inside its
       aperture at ss, 600 MHz.
     - high
     - div8 retimes its output on rxclk_b. SDC bounds code at 0.05 to
       1.27 ns.
     - Rows code_change_split, code_change_edges_split, on the routed path.
   * - —
     - With the top guard compared on c + 1, a crossing between codes 239
       and 240 passes the search and then trips loss of lock at once, and
       auto-relock repeats it.
     - low
     - A SAR that ends with c + 1 in the top guard band raises search_fail.
     - Logic-bench crossing case between 239 and 240, and the same in
       tests/test_tracking.py.

5. Review of the guard-band change
---------------------------------

The slow corner's cold end put the one-period code near 11 at ss and
600 MHz, inside the guard band of codes 0 to 15, so the low guard band was
moved to codes 0 to 7 and a crossing in the first scan segment was let
through to the SAR. One reviewer read the change against the
specification before it landed and worked cases through a copy of the
model's controller on the model parameters of every corner. Its findings
and the fixes now in the logic follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The proposal added search_fail for a late read at bound 0. The
       detector sees the loop delay modulo T, so a late read at code 0
       also means code 0 lies below T/2, as it does at 400 MHz at every
       corner. The rule would have failed the search from reset at 400 MHz
       everywhere and counted 64 false locks of 64.
     - high
     - The rule was not taken. Only an early read followed by a late read
       is a crossing, and code 0 below one period is the range rows' job.
     - Rows lock_time and false_lock at 400 and 600 MHz. Logic-bench
       first-segment crossings.
   * - G2
     - With the band at 8 the model rows pass at ss, 600 MHz while the
       line keeps only 1.80 coarse steps below the period at −40 °C, and
       the model judged end of line by the logic's constant, so nothing
       in CI would show it.
     - medium
     - The band change lands with the flatter bias. A row judges
       line_spare_low at ss and −40 °C at both frequencies. The model
       judges end of line by delay, two mean coarse steps from either end.
     - Row line_spare_low_cold. Model bench spare at each reset
       temperature. Model tests with code 0 at 1.8 and 2.2 coarse steps
       below T.
   * - G3
     - A SAR ending on code 8 locks with no margin, and one noisy pair
       carries c to 7 and drops lock again and again under auto-relock.
     - low
     - Lock is taken from a SAR or a restore only with c from 10 to 236;
       loss of lock still trips at c below 8 or c + 1 at 240.
     - Logic-bench crossings at 8, 9 and 10 under noise of half a fine
       step rms with auto-relock, at k = 0 and 3, and the same on the
       model's controller.
   * - G4
     - A restore that cannot lock never said so: below the 0.5 T point at
       ff, 600 MHz c ran to code 0, and on the cold line's step from 7 to
       8 it settled at 7, both with lock and lol low.
     - low
     - While lock is pending, an agreeing vote at either end of the code
       range and a lock split outside the lock range raise loss of lock.
     - Logic-bench restores to 10 on the ff plant and to 9 on the cold
       plant, with and without auto-relock.

Checked and found sound in this review: a crossing in the first segment
cannot be a harmonic or a half-period point, since code 0 lies below T and
the segment spans at most 522 ps; codes 0 to 15 are monotonic at every
corner; a locked loop never alternates across the step from code 7 to 8;
the ramps both ways and a −60 mV supply step at ss hold lock; clock
changes between 400 and 600 MHz drop lock within 248 CK and relock within
216 CK; the top guard band, override and lock time are unchanged.
