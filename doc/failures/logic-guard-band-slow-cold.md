# Guard band refused the slow corner when cold

At ss, 1.14 V and 600 MHz the one-period code falls from 17 at 105 °C to 11 at −40 °C (model bench at ss_1p14V_105C, where code 16 takes 1618.7 ps hot and 1778.5 ps cold against 1666.7 ps). The search refused every crossing in the first scan segment, and the tracker's low guard band covered codes 0 to 15, so the model raised search_fail from reset at −40 and 27 °C, and both ramps from 105 °C lost lock at 59.3 °C when c reached code 15. The logic's floor lay above the line's. At −40 °C code 0 takes 1257.4 ps, 1.82 mean coarse steps (224.7 ps) below the period, and with the step from code 7 to 8 about 100 ps long (see the failure note on the first coarse step) two spare coarse steps in delay end near code 13, not 16.

The low guard band now covers codes 0 to 7, one coarse step, in rtl/dll_ctrl.sv and in the model's controller. A crossing in the first segment goes to the SAR like any other. The scan still takes only an early read followed by a late read as a crossing, and no rule was added for a late read at bound 0: the detector sees the loop delay modulo T, so a late read at code 0 also means that code 0 lies below T/2, which holds at 400 MHz at every corner. Keeping code 0 below one period is the job of the range rows, which the logic cannot see. The scan bounds and the top guard band are unchanged.

## 1. Lock range

With lock taken at code 8, the lowest code outside the band, one pair read late at both codes moves c to 7 and drops lock. Under noisy votes with auto-relock and the point midway between codes 8 and 9 on the cold line, lock rose and fell again and again before a search ended in search_fail. Lock is therefore taken only two codes clear of either band. A SAR result c locks only when c is at least 10 and c + 1 at most 237, and fails the search otherwise. A restore locks only at a lock split in the same range. Loss of lock while locked still trips on c below 8 or c + 1 at 240 or above, so a locked loop has two codes of hysteresis at either end.

The table gives the outcomes of 20000 logic cycles from reset under delay noise of half a fine step rms with auto-relock, on the logic bench's cold plant with the point midway above the named code. The model's controller was run with 200 seeds at each update interval and the RTL in Icarus with 40, the same seeds at k = 0 and 3, so the RTL's search outcomes repeat across k.

| Crossing | Model, k = 0 and 3 (400 runs) | RTL, k = 0 and 3 (80 runs) |
|---|---|---|
| 8 | search_fail in all, lock never rose | search_fail in 78, lock at 10 held for 376 CK and lost once before search_fail in 2 (one seed) |
| 9 | search_fail in 332, lock held in 55, lock lost once then search_fail in 12, lost twice and held again in 1 | search_fail in 62, lock held in 13, lost once then search_fail in 5 |
| 10 | lock held in 340, search_fail in 60 | lock held in 70, search_fail in 10 |

A lock at 10 with the point between 8 and 9 needs code 10 to read early at three standard deviations during the SAR, which happens about once in a thousand searches. With the point between 9 and 10 a locked loop lost lock 14 times in 1.25 million locked logic cycles in the model, about once in 90000 (1.2 ms at 600 MHz), since c must walk from 10 down to 7 through reads at three standard deviations. With the point between 10 and 11 no run lost lock in 6.8 million locked logic cycles.

## 2. Restores that cannot lock

A restore waits for a lock split with lock pending. Two cases never got one and never said so. A restore to 10 on the ff line at 600 MHz lies below the 0.5 T point (codes 0 to 39 read late on the logic bench's plant), so c ran down to code 0 and stayed there. A restore to 9 with the one-period point on the cold line's step from 7 to 8 settled at c = 7, whose lock split lies outside the lock range. In both lock and lol stayed low. While lock is pending, an agreeing vote at either end of the code range and a lock split outside the lock range now raise loss of lock, as twelve inverted splits already did, and with auto-relock start a search. On the logic bench the ff restore raises lol 136 CK after the restore and relocks at code 128 216 CK later, and the cold restore raises lol after 96 CK and its search ends in search_fail.

## 3. End of line in the model

The model's false_lock count judged end of line by the logic's constant (lock code below GUARD_LOW), so it relaxed from 16 to 8 with the band and could no longer show a lock too close to code 0. It now judges end of line by delay: the lock code's loop delay lies less than two mean coarse steps above code 0's, or that of c + 1 less than two below code 255's. The model bench prints the spare at each reset temperature (reset_m40c_spare_low_steps and so on) and whether that lock is end of line. At ss, 600 MHz on the cells of commit b5590fe the spare is 1.82, 2.14 and 2.56 coarse steps at −40, 27 and 105 °C, and the lock on code 11 at −40 °C is flagged as end of line. That is the range requirement still missed at the slow and cold corner, which the band change alone does not close.

## 4. Results

The model bench at ss_1p14V_105C on the cells of commit b5590fe (pi extracted) locks from reset at −40, 27 and 105 °C on codes 11, 14 and 17 at 600 MHz and 41, 46 and 51 at 400 MHz, and the four ramps at each frequency lose no lock (ramp skew −31.22 and +33.40 ps at 600 MHz). Code 11 leaves one code above the lock floor. At ff_1p26V_m40C nothing moved (codes 77, 79 and 82 at 600 MHz, 141, 144 and 148 at 400 MHz, no ramp loss). On the logic bench's ss plant at 600 MHz the −60 mV supply step now moves c from 21 down to 13 with lock held in all 32 runs, where 16 of them dropped lock at the old band. The logic bench holds first-segment crossings at codes 10 to 15 (lock), at codes 0 to 9 and on the long step (search_fail), and from 237 up (search_fail), restores to codes 0, 7, 8, 9, 237, 238, 239 and 244 (loss of lock) and 10, 15, 16 and 236 (lock), slews into the band from codes 20 and 12, a ramp of the cold line from code 17 to 12 and back at k = 3 and 7 with lock held, the two stranded restores, and the noisy searches at codes 8, 9 and 10.
