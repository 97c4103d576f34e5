# ----------------------------------------------------------------------
#  waves.py       Level crossings of sampled waveforms
# ----------------------------------------------------------------------
import numpy as np


def crossing(time, wave, level, edge, after=0.0):
    """First time after `after` at which `wave` crosses `level` on `edge`
    ("rise" or "fall"), linearly interpolated. Raises ValueError if none."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if edge == "rise":
        hits = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        raise ValueError(f"no {edge} through {level:g} after {after:g}")
    i = hits[0]
    fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))

