# ----------------------------------------------------------------------
#  timing.py      Column read time from its fitted parts
# ----------------------------------------------------------------------
# T = t_WL + t_SAE + t_SA(dV) + t_out, all from WLEN. The sense enable comes from the
# replica timer, so the read current moves T only through t_SA (design review R5).
import numpy as np


def fit_sense_time(splits, delays):
    """t_SA(dV) = a + b ln(dV) + c ln(dV)^2, least squares over the amplifiers' runs."""
    splits = np.asarray(splits, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if splits.size < 4 or np.any(splits <= 0):
        raise ValueError("t_SA fit needs four or more positive splits")
    coefficients = np.polyfit(np.log(splits), delays, 2)
    return lambda split: float(np.polyval(coefficients, np.log(split)))


def split_time(time, word_line, t_sae, gate, curve):
    """t_split: the time to SAE weighted by the cell current's share as the word line
    rises, g(V_WL(t)) / g(V_WL at SAE), zero below the transfer curve's range."""
    time = np.asarray(time, dtype=float)
    word_line = np.asarray(word_line, dtype=float)
    if t_sae <= time[0] or t_sae > time[-1]:
        raise ValueError("SAE outside the word line's waveform")
    grid = np.linspace(time[0], t_sae, 2001)
    level = np.interp(grid, time, word_line)
    share = np.where(level < gate[0], 0.0,
                     np.exp(np.interp(level, gate, np.log(curve))))
    share /= share[-1]
    return float(np.sum(0.5 * (share[1:] + share[:-1]) * np.diff(grid)))


def split_at_sense(current, t_split, bitline_cap):
    """Bit-line split when SAE fires: dV = I_read t_split / C_BL."""
    return current * t_split / bitline_cap


def read_time(t_wl, t_sae, t_sa, t_out):
    return t_wl + t_sae + t_sa + t_out
