# ----------------------------------------------------------------------------
# test_seq_run.py: log parsing of the sequencer bench runner
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "seq"))
import seq_run  # noqa: E402

TB_LOG = """FAIL      66.5 ns [wake] after rise: CLAMP = 0, model 1
FAIL      76.5 ns [wake] after rise: ISO = 0, model 1
FAIL      86.5 ns [wake] after rise: READY = 1, model 0
cases = 21 of 21
stopped_cycles = 4700
checks = 12345
failures = 3
seq_tb: done
- seq_tb.sv:464: Verilog $finish
"""

RESET_LOG = """power-up: 12 of 12 ports unknown before reset
UNKNOWN     21.5 ns ISO is x (RST_N 0, PD 1, CLK 1)
checks = 1512
unknown_outputs = 1
seq_reset: done
"""


def reset_results(unknown_of):
    return {f"{view}_{case}": (unknown_of.get(f"{view}_{case}", 0), 1500)
            for view in seq_run.VIEWS for case in seq_run.RESET_CASES}


# ---- seq_tb log ----
def test_tb_log_known_answer():
    assert seq_run.parse_tb_log(TB_LOG) == (3, 12345)


def test_tb_log_without_closing_line_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_tb_log(TB_LOG.replace("seq_tb: done\n", ""))


def test_tb_log_garbled_figure_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_tb_log(TB_LOG.replace("failures = 3", "failures = three"))


def test_tb_log_with_too_few_checks_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_tb_log(TB_LOG.replace("checks = 12345", "checks = 0"))


def test_tb_log_empty_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_tb_log("")


# ---- seq_reset log ----
def test_reset_log_known_answer():
    assert seq_run.parse_reset_log(RESET_LOG) == (1, 1512)


def test_reset_log_from_a_known_power_up_fails():
    known = RESET_LOG.replace("power-up: 12 of 12", "power-up: 0 of 12")
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_reset_log(known)


def test_reset_log_without_closing_line_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_reset_log(RESET_LOG.replace("seq_reset: done\n", ""))


def test_reset_log_garbled_figure_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.parse_reset_log(RESET_LOG.replace("unknown_outputs = 1", "unknown_outputs = x"))


# ---- sum over the runs ----
def test_sum_known_answer_in_both_orders():
    results = reset_results({"rtl_low_pd0": 2, "gate_high_pd1": 5})
    expected = list(results)
    assert seq_run.sum_runs(results, expected) == (7, 1500 * 8)
    reversed_results = dict(reversed(list(results.items())))
    assert seq_run.sum_runs(reversed_results, expected[::-1]) == (7, 1500 * 8)


def test_sum_of_the_bench_runs():
    results = {"rtl_verilator": (0, 500000), "gate_icarus": (3, 400000)}
    assert seq_run.sum_runs(results, seq_run.TB_RUNS) == (3, 900000)


def test_sum_with_a_missing_run_fails():
    results = reset_results({})
    expected = list(results)
    del results["gate_low_pd1"]
    with pytest.raises(seq_run.BenchError):
        seq_run.sum_runs(results, expected)
    with pytest.raises(seq_run.BenchError):
        seq_run.sum_runs({"rtl_verilator": (0, 500000)}, seq_run.TB_RUNS)
