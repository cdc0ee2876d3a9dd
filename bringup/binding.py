# ======================================================================
# binding.py  ctypes binding of the bring-up library to the model
# ======================================================================

import ctypes
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "bringup" / "libdll_bringup.so"
sys.path.insert(0, str(ROOT / "model"))

# ----------------------------------------------------------------------
# Library types
# ----------------------------------------------------------------------

STATUS_NAMES = ("ok", "restarted", "restored", "timeout", "search_fail", "lost_lock", "bad_address",
                "bad_value", "bad_argument", "bus_error")
NO_SAVED_CODE = -1

READ  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int)
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int)
WAIT  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int)


class Ops(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT)]


class Config(ctypes.Structure):
    _fields_ = [("update_k", ctypes.c_int), ("auto_relock", ctypes.c_int), ("lock_cycles", ctypes.c_int),
                ("poll_cycles", ctypes.c_int)]


class Result(ctypes.Structure):
    _fields_ = [("status", ctypes.c_int), ("code", ctypes.c_int), ("lock_code", ctypes.c_int),
                ("cycles", ctypes.c_int)]


class BindingError(RuntimeError):
    pass


def load(path=LIBRARY):
    if not Path(path).is_file():
        raise BindingError(f"{path}: no bring-up library, run make bringup")
    library = ctypes.CDLL(str(path))
    pointers = (ctypes.POINTER(Ops), ctypes.POINTER(Config), ctypes.POINTER(Result))
    signatures = {
        "dll_status_name":     ([ctypes.c_int], ctypes.c_char_p),
        "dll_read_register":   ([pointers[0], ctypes.c_int, ctypes.POINTER(ctypes.c_int)], ctypes.c_int),
        "dll_write_register":  ([pointers[0], ctypes.c_int, ctypes.c_int], ctypes.c_int),
        "dll_start":           ([pointers[0], pointers[1], pointers[2]], ctypes.c_int),
        "dll_wait_lock":       ([pointers[0], pointers[1], pointers[2]], ctypes.c_int),
        "dll_read_codes":      ([pointers[0], pointers[2]], ctypes.c_int),
        "dll_recover":         ([pointers[0], pointers[1], ctypes.c_int, pointers[2]], ctypes.c_int),
        "dll_enable_tracking": ([pointers[0], pointers[1]], ctypes.c_int),
        "dll_monitor":         ([pointers[0], pointers[1], ctypes.c_int, pointers[2]], ctypes.c_int),
    }
    for name, (arguments, result) in signatures.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = result
    return library


# ======================================================================
# Bring-up on a register block
# ======================================================================

class Bringup:
    """The library's functions on a model register block.

    An exception raised in a callback cannot cross the C frames, so the
    callback returns -1 and the exception is raised again once the call
    returns.
    """

    def __init__(self, block, library=None):
        self.block = block
        self.library = library or load()
        self.waited = 0
        self.errors = []
        self._ops = Ops(None, READ(self._read), WRITE(self._write), WAIT(self._wait))

    # ------------------------------------------------------------------
    # Callbacks
    # ------------------------------------------------------------------

    def _guard(self, action):
        try:
            return action()
        except Exception as error:  # noqa: BLE001, every error is raised again after the call
            self.errors.append(error)
            return -1

    def _read(self, context, address):
        return self._guard(lambda: self.block.read(address))

    def _write(self, context, address, value):
        return self._guard(lambda: self.block.write(address, value) or 0)

    def _wait(self, context, cycles):
        def wait():
            self.block.step(cycles)
            self.waited += cycles
            return 0
        return self._guard(wait)

    def _call(self, name, *arguments):
        self.errors = []
        status = getattr(self.library, name)(ctypes.byref(self._ops), *arguments)
        if self.errors:
            raise BindingError(f"{name}: callback failed ({self.errors[0]})") from self.errors[0]
        return STATUS_NAMES[status] if 0 <= status < len(STATUS_NAMES) else f"unknown {status}"

    # ------------------------------------------------------------------
    # Functions
    # ------------------------------------------------------------------

    @staticmethod
    def config(update_k=3, auto_relock=0, lock_cycles=128, poll_cycles=4):
        return Config(update_k, auto_relock, lock_cycles, poll_cycles)

    def status_name(self, status):
        return self.library.dll_status_name(status).decode()

    def read_register(self, address):
        value = ctypes.c_int(-1)
        return self._call("dll_read_register", address, ctypes.byref(value)), value.value

    def write_register(self, address, value):
        return self._call("dll_write_register", address, value)

    def start(self, config):
        result = Result()
        return self._call("dll_start", ctypes.byref(config), ctypes.byref(result)), result

    def wait_lock(self, config):
        result = Result()
        return self._call("dll_wait_lock", ctypes.byref(config), ctypes.byref(result)), result

    def read_codes(self):
        result = Result()
        return self._call("dll_read_codes", ctypes.byref(result)), result

    def recover(self, config, saved_code=NO_SAVED_CODE):
        result = Result()
        return self._call("dll_recover", ctypes.byref(config), saved_code, ctypes.byref(result)), result

    def enable_tracking(self, config):
        return self._call("dll_enable_tracking", ctypes.byref(config))

    def monitor(self, config, cycles):
        result = Result()
        return self._call("dll_monitor", ctypes.byref(config), cycles, ctypes.byref(result)), result
