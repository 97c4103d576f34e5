# ----------------------------------------------------------------------
#  test_model.py   Error model equations and readers
# ----------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest
from scipy.stats import norm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
from model import bench, failure, margins, netlist, readtail, timing, waves  # noqa: E402
from model.ngspice import read_table  # noqa: E402


# ---- tail read current through V_eq ----
def gaussian_cells(mu, sigma, count=2000):
    """Equivalent gate voltages at evenly spaced quantiles: mean mu, sigma close to sigma."""
    return mu + sigma * norm.ppf((np.arange(count) + 0.5) / count)


def exponential_curve(slope=0.08):
    gate = np.linspace(0.2, 1.6, 701)
    return gate, 1e-6 * np.exp(gate / slope)


def test_tail_current_of_a_gaussian_matches_the_analytic_tail():
    gate, curve = exponential_curve()
    veq = gaussian_cells(1.2, 0.04)
    currents = 1e-6 * np.exp(veq / 0.08)
    mu, sigma, tail = readtail.tail_current(gate, curve, currents, k=3.0)
    expected = 1e-6 * np.exp((1.2 - 3.0 * 0.04) / 0.08)
    assert mu == pytest.approx(1.2, abs=1e-4)
    assert sigma == pytest.approx(0.04, rel=0.01)
    assert tail == pytest.approx(expected, rel=0.02)


def test_tail_current_is_below_the_mean_not_above():
    gate, curve = exponential_curve()
    currents = 1e-6 * np.exp(gaussian_cells(1.2, 0.04) / 0.08)
    _, _, tail = readtail.tail_current(gate, curve, currents, k=3.0)
    assert tail < 0.5 * np.median(currents)


def test_transfer_curve_is_the_median_of_the_cells():
    gate = np.linspace(1.4, 0.4, 11)
    rows = np.array([np.exp(gate / 0.1) * factor for factor in (0.5, 1.0, 2.0)])
    g_gate, g_curve = readtail.transfer_curve(gate, rows)
    assert np.all(np.diff(g_gate) > 0)
    assert g_curve[-1] == pytest.approx(np.exp(1.4 / 0.1))


def test_read_current_outside_the_curve_fails():
    gate, curve = exponential_curve()
    with pytest.raises(ValueError):
        readtail.equivalent_gate(gate, curve, [curve[-1] * 2])


def test_worst_of_256_cells_is_their_median_minimum():
    k = readtail.worst_of(256)
    assert (1 - norm.cdf(-k)) ** 256 == pytest.approx(0.5, rel=1e-6)
    assert 2.7 < k < 2.9


# ---- failure probabilities ----
def test_margin_failure_is_the_gaussian_tail():
    assert failure.margin_failure(0.150, 0.050) == pytest.approx(1.3499e-3, rel=1e-3)
    assert failure.margin_failure(-0.150, 0.050) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_bit_failure_adds_the_three_mechanisms():
    p = failure.bit_failure((0.100, 0.025), (0.090, 0.030), 1e-6)
    assert p == pytest.approx(norm.cdf(-4) + norm.cdf(-3) + 1e-6, rel=1e-6)


def test_macro_failure_of_256_cells():
    assert failure.macro_failure(1e-3) == pytest.approx(1 - 0.999 ** 256, rel=1e-9)
    assert failure.macro_failure(1e-12) == pytest.approx(256e-12, rel=1e-6)


def test_sense_failure_at_three_sigma_of_offset():
    # a fixed split of 3 offset sigmas fails one data value in Phi(-3), the other never
    p = failure.sense_failure(1.2, 0.0, lambda v: 0.045, 0.0, 0.015)
    assert p == pytest.approx(norm.cdf(-3), rel=1e-3)
    shifted = failure.sense_failure(1.2, 0.0, lambda v: 0.045, 0.015, 0.015)
    assert shifted == pytest.approx(0.5 * (norm.cdf(-2) + norm.cdf(-4)), rel=1e-3)


# ---- read time: the timer sets it, the read current only through t_SA ----
def test_sense_time_fit_recovers_a_log_law():
    splits = np.geomspace(0.03, 0.48, 16)
    delays = 150e-12 - 20e-12 * np.log(splits / 0.1)
    fit = timing.fit_sense_time(splits, delays)
    assert fit(0.2) == pytest.approx(150e-12 - 20e-12 * np.log(2), rel=1e-6)


def _outputs(time, delays):
    """SO waves that fall through half of 1.2 V at the given times (None: never)."""
    waves = []
    for delay in delays:
        wave = np.full(time.size, 1.2)
        if delay is not None:
            wave[time >= delay] = 0.0
        waves.append(wave)
    return np.array(waves)


def test_sense_delays_of_known_edges():
    time = np.linspace(0, 2e-9, 2001)
    splits = np.array([0.03, 0.06, 0.12, 0.24])
    used, sense, against = bench.sense_delays(time, _outputs(time, [1.4e-9, 1.3e-9, 1.2e-9, 1.1e-9]),
                                              1.0e-9, 0.6, splits)
    assert against == 0
    assert list(used) == list(splits)
    assert sense == pytest.approx([0.4e-9, 0.3e-9, 0.2e-9, 0.1e-9], abs=2e-12)


def test_sense_delays_leave_out_a_small_split_resolved_against():
    time = np.linspace(0, 2e-9, 2001)
    splits = np.array([0.24, 0.03, 0.12, 0.48, 0.06])
    used, sense, against = bench.sense_delays(time, _outputs(time, [1.1e-9, None, 1.2e-9, 1.05e-9, 1.3e-9]),
                                              1.0e-9, 0.6, splits)
    assert against == 1
    assert list(used) == [0.24, 0.12, 0.48, 0.06]


def test_sense_delays_stop_on_a_large_split_that_never_resolves():
    time = np.linspace(0, 2e-9, 2001)
    splits = np.array([0.03, 0.06, 0.12, 0.24, 0.48])
    with pytest.raises(ValueError, match="480 mV"):
        bench.sense_delays(time, _outputs(time, [1.4e-9, 1.3e-9, 1.2e-9, 1.1e-9, None]), 1.0e-9, 0.6, splits)


def test_halved_read_current_moves_the_read_time_only_through_t_sa():
    t_sa = timing.fit_sense_time(np.geomspace(0.03, 0.48, 16),
                                 150e-12 - 20e-12 * np.log(np.geomspace(0.03, 0.48, 16) / 0.1))
    full = timing.split_at_sense(50e-6, 100e-12, 25e-15)
    half = timing.split_at_sense(25e-6, 100e-12, 25e-15)
    assert full == pytest.approx(0.2)
    before = timing.read_time(80e-12, 170e-12, t_sa(full), 120e-12)
    after = timing.read_time(80e-12, 170e-12, t_sa(half), 120e-12)
    assert after - before == pytest.approx(20e-12 * np.log(2), rel=1e-6)


def test_split_time_of_a_word_line_step():
    gate, curve = exponential_curve()
    time = np.linspace(0, 1e-9, 1001)
    word_line = np.where(time < 0.3e-9, 0.0, 1.2)
    assert timing.split_time(time, word_line, 0.5e-9, gate, curve) == pytest.approx(0.2e-9, rel=0.01)


# ---- butterfly SNM: unequal lobes, both orders ----
def step_curve(forced, trip, steepness=0.002):
    return 1.0 / (1.0 + np.exp((forced - trip) / steepness))


def test_snm_is_the_smaller_lobe_in_either_order():
    forced = np.linspace(0, 1.0, 2001)
    a, b = step_curve(forced, 0.45), step_curve(forced, 0.40)
    # ideal inverters: lobes are min(0.40, 0.55) and min(0.60, 0.45)
    assert margins.butterfly_snm(forced, a, b) == pytest.approx(0.40, abs=0.005)
    assert margins.butterfly_snm(forced, b, a) == pytest.approx(0.40, abs=0.005)


def test_snm_of_a_cell_without_a_second_state_is_not_positive():
    forced = np.linspace(0, 1.0, 2001)
    stuck = np.full_like(forced, 0.02)
    assert margins.butterfly_snm(forced, step_curve(forced, 0.5), stuck) <= 0.0


def test_write_trip_reads_the_bit_line_at_the_flip():
    time = np.linspace(0, 100e-9, 1001)
    bitline = 1.2 - 0.016e9 * time
    q = np.where(bitline > 0.35, 1.2, 0.0)
    assert margins.write_trip(time, bitline, q, 1.2 - q) == pytest.approx(0.35, abs=0.002)


# ---- crossings ----
def test_crossing_of_a_ramp_and_its_edge():
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1.0, 11)
    assert waves.crossing(time, ramp, 0.55, "rise") == pytest.approx(0.55e-9)
    with pytest.raises(ValueError):
        waves.crossing(time, ramp, 0.55, "fall")
    with pytest.raises(ValueError):
        waves.crossing(time, ramp, 0.55, "rise", after=0.8e-9)


# ---- written sweep files ----
def test_sweep_file_is_read():
    table = read_table(os.path.join(CASES, "model_sweep_good.txt"), 3, 1.4, 0.4)
    assert table.shape == (11, 3)


@pytest.mark.parametrize("name", ["model_sweep_truncated.txt", "model_sweep_garbled.txt",
                                  "model_sweep_short_row.txt", "model_sweep_missing.txt"])
def test_bad_sweep_file_fails(name):
    with pytest.raises(ValueError):
        read_table(os.path.join(CASES, name), 3, 1.4, 0.4)


# ---- extracted wire capacitance ----
def test_wire_cap_sums_the_column_net():
    caps = netlist.subckt_caps(os.path.join(CASES, "model_column.spice"))
    assert netlist.wire_cap(caps, "WL15") == pytest.approx(1.75e-15)
    assert netlist.wire_cap(caps, "bl") == pytest.approx(8.25e-15)
    assert netlist.is_extracted(os.path.join(CASES, "model_column.spice"))


def test_garbled_or_missing_netlist_fails():
    with pytest.raises(ValueError):
        netlist.subckt_caps(os.path.join(CASES, "model_column_garbled.spice"))
    with pytest.raises((ValueError, OSError)):
        netlist.subckt_caps(os.path.join(CASES, "model_column_missing.spice"))
    caps = netlist.subckt_caps(os.path.join(CASES, "model_column.spice"))
    with pytest.raises(ValueError):
        netlist.wire_cap(caps, "KICK")
