# ======================================================================
# waveforms.py  clock-like test signals shared by the bench tests
# ======================================================================

import numpy as np

PS = 1e-12
PERIOD = 1 / 600e6
VDD = 1.2


def square(time, period, delay, high=0.5, edge=20e-12, low_level=0.0, high_level=VDD):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - high * period) / edge, 0, 1)
    shape = np.where(phase < high * period, rise, fall)
    return low_level + (high_level - low_level) * shape
