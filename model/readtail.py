# ----------------------------------------------------------------------
#  readtail.py    Tail read current through an equivalent gate voltage
# ----------------------------------------------------------------------
# The read current is mapped onto the gate voltage that gives the same current in the
# transfer curve g of the pass-gate and pull-down path at V_DS = VDD. That voltage is
# Gaussian where the current is not (P. Royer, "SRAM design beyond 22 nm under
# variability, low power and radiation", doctoral thesis, Madrid 2015, section 4.2.3).
import numpy as np
from scipy.stats import norm


def transfer_curve(gate, currents):
    """Median of the cells' curves: a nominal g from cells that each carry a draw."""
    gate = np.asarray(gate, dtype=float)
    curve = np.median(np.asarray(currents, dtype=float), axis=0)
    order = np.argsort(gate)
    gate, curve = gate[order], curve[order]
    if np.any(np.diff(curve) <= 0):
        raise ValueError("transfer curve is not rising with gate voltage")
    return gate, curve


def equivalent_gate(gate, curve, current):
    """g^-1: the gate voltage of each current, interpolated in log current."""
    current = np.atleast_1d(np.asarray(current, dtype=float))
    if np.any(current <= curve[0]) or np.any(current >= curve[-1]):
        raise ValueError("read current outside the transfer curve's range")
    return np.interp(np.log(current), np.log(curve), gate)


def gate_current(gate, curve, voltage):
    voltage = np.atleast_1d(np.asarray(voltage, dtype=float))
    if np.any(voltage < gate[0]) or np.any(voltage > gate[-1]):
        raise ValueError("equivalent gate voltage outside the transfer curve's range")
    return np.exp(np.interp(voltage, gate, np.log(curve)))


def worst_of(cells):
    """k of the weakest of `cells`: its median position in a normal population."""
    return float(-norm.ppf(1.0 - 0.5 ** (1.0 / cells)))


def tail_current(gate, curve, currents, k):
    """(mu, sigma) of V_eq and the read current k sigma below the mean."""
    veq = equivalent_gate(gate, curve, currents)
    mu, sigma = float(np.mean(veq)), float(np.std(veq, ddof=1))
    return mu, sigma, float(gate_current(gate, curve, mu - k * sigma)[0])
