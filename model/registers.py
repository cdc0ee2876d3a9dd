# ======================================================================
# registers.py  dll_ctrl register block on the loop model
# ======================================================================

from controller import C_MAX, Controller, State

# ----------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------

ADDR_CTRL     = 0
ADDR_STATUS   = 1
ADDR_CODE     = 2
ADDR_OVERRIDE = 3
ADDR_LOCKCODE = 4
ADDR_CLEAR    = 5

READABLE      = (ADDR_CTRL, ADDR_STATUS, ADDR_CODE, ADDR_OVERRIDE, ADDR_LOCKCODE, ADDR_CLEAR)
WRITABLE      = (ADDR_CTRL, ADDR_OVERRIDE, ADDR_CLEAR)

CTRL_ENABLE      = 0x01
CTRL_AUTO_RELOCK = 0x02
CTRL_OVERRIDE    = 0x04
CTRL_RESTORE     = 0x08
CTRL_K_SHIFT     = 4
CTRL_K_MASK      = 0x70

STATUS_LOCK        = 0x01
STATUS_LOL         = 0x02
STATUS_SEARCH_FAIL = 0x04
STATUS_STATE_SHIFT = 3

# Sequencer states as dll_ctrl encodes them
ST_IDLE  = 0
ST_WAIT  = 1
ST_SCAN  = 2
ST_SAR   = 3
ST_TRACK = 4
ST_HOLD  = 5
ST_STOP  = 6

# dll_ctrl holds ST_WAIT through its reset release, which the model counts
# as a state of its own.
STATE_CODES = {
    State.RESET: ST_WAIT,
    State.WAIT:  ST_WAIT,
    State.SCAN:  ST_SCAN,
    State.SAR:   ST_SAR,
    State.TRACK: ST_TRACK,
    State.FAIL:  ST_STOP,
}


class RegisterError(ValueError):
    pass


# ======================================================================
# Register block
# ======================================================================

class RegisterBlock:
    """Controller, plant and the register port, stepped one logic cycle at a time.

    An access lands between two logic edges. CTRL and OVERRIDE take their
    new values at once, and the restore and CLEAR strobes act on the next
    edge, as dll_ctrl registers them.
    """

    def __init__(self, params, shift_ps=0.0):
        self.params = params
        self.shift_ps = shift_ps
        self.clock_running = True
        self.controller = Controller(update_k=3, auto_relock=False)
        self.enable = True
        self.override = False
        self.override_code = 0
        self.mode = None
        self.restore_pending = False
        self.clear_pending = False
        self.cycles = 0
        self.writes = []

    # ------------------------------------------------------------------
    # Port
    # ------------------------------------------------------------------

    @staticmethod
    def _check(address, value=None):
        if isinstance(address, bool) or not isinstance(address, int) or address not in READABLE:
            raise RegisterError(f"register address {address!r} is not one of 0 to 5")
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 255):
            raise RegisterError(f"register value {value!r} at address {address} is not one of 0 to 255")

    def read(self, address):
        self._check(address)
        controller = self.controller
        if address == ADDR_CTRL:
            return (int(self.enable) | int(controller.auto_relock) << 1 | int(self.override) << 2
                    | controller.update_k << CTRL_K_SHIFT)
        if address == ADDR_STATUS:
            return (int(controller.lock) | int(controller.lol) << 1 | int(controller.search_fail) << 2
                    | self.state() << STATUS_STATE_SHIFT)
        if address == ADDR_CODE:
            return controller.code
        if address == ADDR_OVERRIDE:
            return self.override_code
        if address == ADDR_LOCKCODE:
            return controller.lock_code or 0
        return 0

    def write(self, address, value):
        self._check(address, value)
        if address not in WRITABLE:
            raise RegisterError(f"register {address} is read-only")
        self.writes.append((address, value))
        if address == ADDR_CTRL:
            self.enable = bool(value & CTRL_ENABLE)
            self.controller.auto_relock = bool(value & CTRL_AUTO_RELOCK)
            self.override = bool(value & CTRL_OVERRIDE)
            self.controller.update_k = (value & CTRL_K_MASK) >> CTRL_K_SHIFT
            self.restore_pending = bool(value & CTRL_RESTORE)
        elif address == ADDR_OVERRIDE:
            self.override_code = value
        else:
            self.clear_pending = True

    def state(self):
        return STATE_CODES[self.controller.state] if self.mode is None else self.mode

    # ------------------------------------------------------------------
    # Logic cycles
    # ------------------------------------------------------------------

    def step(self, cycles):
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
            raise RegisterError(f"cycle count {cycles!r} must be a whole number, at least 0")
        if not self.clock_running:
            return
        table = self.params.loop_delay_table()
        for _ in range(cycles):
            self._edge(self.params.detector(table[self.controller.code] + self.shift_ps))
            self.cycles += 1

    def _edge(self, pd):
        controller = self.controller
        restore, self.restore_pending = self.restore_pending, False

        # CLEAR acts before the edge, so an event of the same edge stays set
        if self.clear_pending:
            self.clear_pending = False
            controller.lol = False
            controller.search_fail = False

        # Enable, override and restore take the edge from the sequencer,
        # whose synchroniser still samples pd.
        if not self.enable:
            self._hold(ST_IDLE, controller.code, pd)
        elif self.override:
            self._hold(ST_HOLD, self.override_code, pd)
        elif restore:
            self.mode = None
            controller.restore(min(self.override_code, C_MAX))
            controller.sync = pd
        elif self.mode is not None:
            # ST_IDLE and ST_HOLD start a new search with the start-up wait
            self.mode = None
            controller._start_wait()
            controller.code = 0
            controller.sync = pd
        else:
            controller.edge(pd)

    def _hold(self, mode, code, pd):
        controller = self.controller
        self.mode = mode
        controller.code = code
        controller.lock = False
        controller.lock_pending = False
        controller.sync = pd
