# ======================================================================
# controller.py  dll_ctrl as the loop model runs it
# ======================================================================

from enum import IntEnum

# ----------------------------------------------------------------------
# Code space and controller constants
# ----------------------------------------------------------------------

STAGES            = 32
FINE_STEPS        = 8
CODES             = STAGES * FINE_STEPS
SEGMENT           = 16
BOUNDS            = CODES // SEGMENT
GUARD_LOW         = 8
GUARD_HIGH        = CODES - 16
LOCK_LOW          = GUARD_LOW + 2
LOCK_HIGH         = GUARD_HIGH - 3
C_MAX             = CODES - 2
CK_PER_LOGIC      = 8

RESET_SYNC_CYCLES = 2
STARTUP_CYCLES    = 8
DECISION_CYCLES   = 2
LOL_SLEW          = 24
LOL_INVERTED      = 12


# ======================================================================
# Control logic
# ======================================================================

class State(IntEnum):
    RESET = 0
    WAIT = 1
    SCAN = 2
    SAR = 3
    TRACK = 4
    FAIL = 5


class Controller:
    """dll_ctrl, one call of edge() per rising edge of clk_logic.

    The pd input of edge() is the detector output during the cycle that
    ends at this edge, so it reflects the code applied one edge earlier.
    It enters the synchroniser, and the decision uses the synchroniser's
    previous content, the result for the code applied two edges earlier.
    """

    def __init__(self, update_k=3, auto_relock=False, preset_code=0, preset_sync=0):
        if not 0 <= update_k <= 7:
            raise ValueError(f"update interval k must be 0 to 7, got {update_k}")
        self.update_k = update_k
        self.auto_relock = auto_relock
        self.code = preset_code
        self.sync = preset_sync
        self.state = State.RESET
        self.timer = RESET_SYNC_CYCLES
        self.cycle = 0
        self.lock = False
        self.lol = False
        self.search_fail = False
        self.lock_code = None
        self.lock_cycle = None
        self.center = preset_code
        self.phase = 0
        self.lock_pending = False
        self.inverted = 0
        self.slewing = False

    # ------------------------------------------------------------------
    # Register actions
    # ------------------------------------------------------------------

    def restore(self, code):
        self._start_tracking(code)
        self.lock = False
        self.lock_pending = True

    # ------------------------------------------------------------------
    # Clock edge
    # ------------------------------------------------------------------

    def edge(self, pd):
        vote = self.sync
        self.sync = pd
        self.cycle += 1

        if self.state == State.TRACK:
            if self.slewing:
                self._slew(vote)
            else:
                self._track(vote)
        elif self.state == State.SAR:
            self._sar(vote)
        elif self.state == State.SCAN:
            self._scan(vote)
        elif self.state == State.WAIT:
            self.code = 0
            self.timer -= 1
            if self.timer == 0:
                self._start_scan()
        elif self.state == State.RESET:
            self.timer -= 1
            if self.timer == 0:
                self._start_wait()

    # ------------------------------------------------------------------
    # Start-up wait and range search
    # ------------------------------------------------------------------

    def _start_wait(self):
        self.state = State.WAIT
        self.timer = STARTUP_CYCLES
        self.lock = False

    def _start_scan(self):
        self.state = State.SCAN
        self.readings = []
        self.code = 0
        self.next_bound = 1
        self.stale = DECISION_CYCLES - 1

    def _scan(self, vote):
        if self.stale:
            self.stale -= 1
        else:
            index = len(self.readings)
            self.readings.append(vote)
            if index >= 1 and self.readings[index - 1] == 0 and vote == 1:
                # A crossing above bound 240 is refused as end of line. The
                # SAR refuses the ends of the first and the top segments
                # that lie outside the lock range.
                if index == BOUNDS:
                    self._fail()
                else:
                    self._start_sar(SEGMENT * (index - 1))
                return
            if index == BOUNDS:
                self._fail()
                return

        if self.next_bound < BOUNDS:
            self.code = SEGMENT * self.next_bound
            self.next_bound += 1
        elif self.next_bound == BOUNDS:
            self.code = CODES - 1
            self.next_bound += 1

    def _fail(self):
        self.state = State.FAIL
        self.search_fail = True
        self.lock = False

    # ------------------------------------------------------------------
    # SAR
    # ------------------------------------------------------------------

    def _start_sar(self, base):
        self.state = State.SAR
        self.result = base
        self.bit = SEGMENT // 2
        self.code = base + self.bit
        self.timer = DECISION_CYCLES

    def _sar(self, vote):
        self.timer -= 1
        if self.timer:
            return
        if vote == 0:
            self.result += self.bit
        self.bit //= 2
        if self.bit:
            self.code = self.result + self.bit
            self.timer = DECISION_CYCLES
            return

        # Lock is taken two codes clear of either guard band, so that a
        # noisy pair at the lock point cannot carry c into the band.
        if not self._in_lock_range(self.result):
            self._fail()
            return
        self.lock_code = self.result
        self._start_tracking(self.result)
        self._assert_lock()
        self.lock_pending = False

    # ------------------------------------------------------------------
    # Tracking
    # ------------------------------------------------------------------

    def _start_tracking(self, code):
        self.state = State.TRACK
        self.center = min(max(code, 0), C_MAX)
        self.phase = 0
        self.code = self.center
        self.vote_low = 0
        self.stale = True
        self.interval = 0
        self.agree = False
        self.agree_up = False
        self.inverted = 0
        self.slewing = False
        self.slew_up = False
        self.slew_blank = False
        self.slew_moves = 0

    def _assert_lock(self):
        self.lock = True
        if self.lock_cycle is None:
            self.lock_cycle = self.cycle

    def _in_guard_band(self):
        return self.center < GUARD_LOW or self.center + 1 >= GUARD_HIGH

    @staticmethod
    def _in_lock_range(code):
        return LOCK_LOW <= code and code + 1 <= LOCK_HIGH

    def _at_end(self, up):
        return self.center == (C_MAX if up else 0)

    def _track(self, vote):
        # A pair is c, then c + 1, and it is judged when the result of
        # c + 1 arrives. Every pair is read, and a single move is counted
        # on the last pair of each 2^k.
        if self.phase:
            self.vote_low = vote
            self.phase = 0
            self.code = self.center
            return

        self.phase = 1
        self.code = self.center + 1
        if self.stale:
            self.stale = False
            return
        counted = self.interval == 0
        self.interval = (1 << self.update_k) - 1 if counted else self.interval - 1

        if self.vote_low == vote:
            up = not vote
            self.inverted = 0
            if self._at_end(up):
                self.agree = False
                self._end_of_range()
            elif self.agree and self.agree_up == up:
                self._start_slew(up)
            else:
                self.agree = True
                self.agree_up = up
                if counted:
                    self._move(up)
        elif vote:
            self.agree = False
            self.inverted = 0
            # A restore whose lock point lies outside the lock range would
            # wait there for good, so it is flagged.
            if self.lock_pending:
                if self._in_lock_range(self.center):
                    self.lock_pending = False
                    self._assert_lock()
                else:
                    self._lose_lock()
        else:
            # c late and c + 1 early is a half-period point. No move is
            # safe there, and a restore that has not locked is flagged too.
            self.agree = False
            self.inverted += 1
            if self.inverted == LOL_INVERTED:
                self.inverted = 0
                if self.lock or self.lock_pending:
                    self._lose_lock()

    def _move(self, up):
        self.center += 1 if up else -1
        self.code = self.center + 1
        # The next pair was applied partly before the move, so it is dropped.
        self.stale = True
        if self.lock and self._in_guard_band():
            self._lose_lock()

    def _end_of_range(self):
        if self.lock or self.lock_pending:
            self._lose_lock()

    # ------------------------------------------------------------------
    # Slew
    # ------------------------------------------------------------------

    def _start_slew(self, up):
        # The pair has judged c and c + 1 already, so the first probe is
        # the next code out and c takes its first step at once.
        self.agree = False
        self.slewing = True
        self.slew_up = up
        self.slew_blank = True
        self.slew_moves = 1
        self.center += 1 if up else -1
        self.code = self.center + 1 if up else self.center
        if self.lock and self._in_guard_band():
            self._lose_lock()

    def _slew(self, vote):
        # The vote of the first cycle is that of c from before the slew, so
        # it is skipped while the probe goes on one code. Every cycle of the
        # slew steps the applied code and counts towards its limit.
        up = self.slew_up
        if self.slew_blank:
            self.slew_blank = False
            self.slew_moves += 1
            self.code = min(self.code + 1, CODES - 1) if up else max(self.code - 1, 0)
            return

        # Each vote judges c + 1 going up and c going down
        if vote == up:
            self._stop_slew()
            return
        if self._at_end(up):
            self._stop_slew()
            self._end_of_range()
            return
        self.center += 1 if up else -1
        self.code = min(self.center + 2, CODES - 1) if up else max(self.center - 1, 0)
        self.slew_moves = min(self.slew_moves + 1, LOL_SLEW)
        if self.lock and (self.slew_moves == LOL_SLEW or self._in_guard_band()):
            self._lose_lock()

    def _stop_slew(self):
        self.slewing = False
        self.code = self.center
        self.phase = 0
        self.stale = True

    def _lose_lock(self):
        self.lol = True
        self.lock = False
        self.lock_pending = False
        if self.auto_relock:
            self._start_wait()
