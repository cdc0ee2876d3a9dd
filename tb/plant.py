# ======================================================================
# plant.py  Loop model plants for the logic testbench
# ======================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from controller import CK_PER_LOGIC, CODES, FINE_STEPS, STAGES, Controller  # noqa: E402
from dll_model import Params  # noqa: E402

# Line figures per corner. The ss base delay is the revision B target of
# replica (0.52 ns) plus interpolator and line entry (0.65 ns), and tt and
# ff scale it with their coarse step. Detector offsets are the first-cut
# pd testbench figures.
#
#          base_ps  coarse_ps  pd_offset_ps  temp_c  vdd_v
LINES = {
    "tt": (  739.0,    120.0,        1.0,     27.0,  1.20),
    "ss": ( 1170.0,    190.0,        3.6,    105.0,  1.14),
    "ff": (  462.0,     75.0,       -0.7,    -40.0,  1.26),
}


class PlantError(RuntimeError):
    pass


# ======================================================================
# Plants
# ======================================================================

def line_params(fck_mhz, base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v):
    """The one place where the bench builds the model's Params."""
    return Params(period_ps=1e6 / fck_mhz,
                  d0_ps=base_ps,
                  coarse_ps=(coarse_ps,) * STAGES,
                  fine_fraction=tuple(step / FINE_STEPS for step in range(FINE_STEPS)),
                  offset_ps=0.0,
                  pd_offset_ps=pd_offset_ps,
                  temp_ref_c=temp_c,
                  vdd_ref_v=vdd_v)


def corner_plant(corner, fck_mhz, base_shift_ps=0.0):
    base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v = LINES[corner]
    return line_params(fck_mhz, base_ps + base_shift_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v)


def crossing_plant(code, corner, fck_mhz, base_shift_ps=0.0):
    """A corner's line with the one-period point half a fine step above code."""
    base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v = LINES[corner]
    fine_ps = coarse_ps / FINE_STEPS
    base_ps = 1e6 / fck_mhz + pd_offset_ps - (code + 0.5) * fine_ps
    return line_params(fck_mhz, base_ps + base_shift_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v)


# ======================================================================
# Detector reads
# ======================================================================

def detector_reads(params):
    return [params.detector(delay) for delay in params.loop_delay_table()]


def lock_code(params):
    """Lowest c read early with c + 1 read late, the one-period point."""
    reads = detector_reads(params)
    for code in range(CODES - 1):
        if reads[code] == 0 and reads[code + 1] == 1:
            return code
    return None


def inverted_codes(params):
    """Every c read late with c + 1 read early, the half-period points."""
    reads = detector_reads(params)
    return [code for code in range(CODES - 1) if reads[code] == 1 and reads[code + 1] == 0]


def model_lock_ck(params, update_k=3, limit_cycles=128):
    """CK cycles from reset release to lock in the model's controller."""
    table = params.loop_delay_table()
    controller = Controller(update_k=update_k)
    for _ in range(limit_cycles):
        controller.edge(params.detector(table[controller.code]))
        if controller.lock:
            return controller.lock_cycle * CK_PER_LOGIC
    raise PlantError("the model does not lock on this plant")


# ======================================================================
# Plant file
# ======================================================================

def write_plants(path, plants):
    """Period and detector offset, then delay and detector read of every code, all in fs."""
    lines = [str(len(plants))]
    for params in plants:
        lines.append(f"{round(params.period_ps * 1000)} {round(params.pd_offset_ps * 1000)}")
        for delay, read in zip(params.loop_delay_table(), detector_reads(params)):
            lines.append(f"{round(delay * 1000)} {read}")
    Path(path).write_text("\n".join(lines) + "\n")
