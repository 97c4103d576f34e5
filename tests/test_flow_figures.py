# ----------------------------------------------------------------------
#  test_flow_figures.py Flow report reader on hand-written cases
# ----------------------------------------------------------------------
"""Tests of scripts/flow_figures.py on reports in tests/cases/flow_*."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
ORFS = Path("ihp-sg13g2") / "sevnblram_ctrl" / "base"


def work_dir(tmp_path, slow="flow_timing_slow.txt", fast="flow_timing_fast.txt",
             log="flow_route.log", drc="flow_route_drc.rpt"):
    """A flow work folder laid out as flow/run.sh leaves it."""
    for folder in ("logs", "reports"):
        (tmp_path / folder / ORFS).mkdir(parents=True)
    for source, target in ((slow, "timing_slow.txt"), (fast, "timing_fast.txt"),
                           (log, f"logs/{ORFS}/5_2_route.log"),
                           (drc, f"reports/{ORFS}/5_route_drc.rpt")):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


def run(work):
    res = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    figures = {}
    for line in res.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return res, figures


GATING_KNOWN = {"gating_setup_slow_ns": 3.3465, "gating_hold_slow_ns": 0.3916,
                "gating_setup_fast_ns": 3.5596, "gating_hold_fast_ns": 0.161}


def test_known_answer(tmp_path):
    # Setup is worst at slow and hold at fast; the router's last count is 2, as
    # its report lists; pin times are the larger of the corners. The clock
    # gates' worst enable slack is taken at each corner on its own: at slow the
    # pin gate's setup and the access gate's hold, at fast a data gate's setup.
    res, fig = run(work_dir(tmp_path))
    assert res.returncode == 0, res.stderr
    assert fig == {"setup_slack_ns": 0.0519, "hold_slack_ns": 0.1053, "route_violations": 2,
                   "core_area_um2": 9434.9, "pin_hold_ns_data": 0.972,
                   "pin_setup_ns_data": 0.213, **GATING_KNOWN}


def test_worst_in_both_orders(tmp_path):
    # The same figures with the corners' values exchanged give the same worst.
    for name, corner in (("flow_timing_slow.txt", "fast"), ("flow_timing_fast.txt", "slow")):
        text = (CASES / name).read_text().replace(f"corner = {'slow' if corner == 'fast' else 'fast'}",
                                                  f"corner = {corner}")
        (tmp_path / f"swap_{corner}.txt").write_text(text)
    work = tmp_path / "work"
    work.mkdir()
    work_dir(work, slow=None, fast=None)
    shutil.copy(tmp_path / "swap_slow.txt", work / "timing_slow.txt")
    shutil.copy(tmp_path / "swap_fast.txt", work / "timing_fast.txt")
    res, fig = run(work)
    assert res.returncode == 0, res.stderr
    assert (fig["setup_slack_ns"], fig["hold_slack_ns"]) == (0.0519, 0.1053)


def edited(tmp_path, old, new):
    """A work folder whose fast report has one figure changed."""
    work = work_dir(tmp_path)
    report = work / "timing_fast.txt"
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    return work


def test_negative_slack_is_kept(tmp_path):
    res, fig = run(edited(tmp_path, "hold_slack_ns = 0.1053", "hold_slack_ns = -0.0300"))
    assert res.returncode == 0 and fig["hold_slack_ns"] == -0.03


def test_missing_timing_fails(tmp_path):
    res, fig = run(work_dir(tmp_path, fast=None))
    assert res.returncode != 0 and "timing_fast.txt" in res.stderr and not fig


def test_garbled_timing_fails(tmp_path):
    work = work_dir(tmp_path)
    (work / "timing_slow.txt").write_text("corner = slow\nsetup_slack_ns = 0.05x\n")
    res, _ = run(work)
    assert res.returncode != 0 and "not a number" in res.stderr


def test_cut_timing_fails(tmp_path):
    work = work_dir(tmp_path)
    (work / "timing_slow.txt").write_text("corner = slow\nsetup_slack_ns = 0.0519\n")
    res, _ = run(work)
    assert res.returncode != 0 and "hold_slack_ns" in res.stderr


def test_swapped_corner_files_fail(tmp_path):
    work = work_dir(tmp_path, slow="flow_timing_fast.txt")
    res, _ = run(work)
    assert res.returncode != 0 and "expected 'slow'" in res.stderr


def test_unfinished_routing_fails(tmp_path):
    work = work_dir(tmp_path)
    log = work / "logs" / ORFS / "5_2_route.log"
    log.write_text(log.read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    res, _ = run(work)
    assert res.returncode != 0 and "did not complete" in res.stderr


def test_missing_drc_report_fails(tmp_path):
    res, _ = run(work_dir(tmp_path, drc=None))
    assert res.returncode != 0 and "5_route_drc.rpt" in res.stderr


def test_report_disagreeing_with_log_fails(tmp_path):
    work = work_dir(tmp_path)
    (work / "reports" / ORFS / "5_route_drc.rpt").write_text("")
    res, _ = run(work)
    assert res.returncode != 0 and "lists 0 violations, the log says 2" in res.stderr


def test_gating_worst_in_both_orders(tmp_path):
    # The slow report with the gates' figures exchanged among them and the
    # section in reverse order gives the same worst setup and hold.
    res, fig = run(work_dir(tmp_path, slow="flow_gating_swapped_slow.txt"))
    assert res.returncode == 0, res.stderr
    assert (fig["gating_setup_slow_ns"], fig["gating_hold_slow_ns"]) == (3.3465, 0.3916)


def test_negative_gating_slack_is_kept(tmp_path):
    res, fig = run(edited(tmp_path, "gating_hold_ns_u_cg_d0 = 0.3023", "gating_hold_ns_u_cg_d0 = -0.0120"))
    assert res.returncode == 0 and fig["gating_hold_fast_ns"] == -0.012


def test_missing_gating_section_fails(tmp_path):
    res, fig = run(work_dir(tmp_path, slow="flow_gating_missing_slow.txt"))
    assert res.returncode == 1 and "no clock-gating section" in res.stderr and not fig


def test_garbled_gating_line_fails(tmp_path):
    res, fig = run(work_dir(tmp_path, fast="flow_gating_garbled_fast.txt"))
    assert res.returncode == 1 and "gating_hold_ns_u_acc_cg 0.1610" in res.stderr and not fig


def test_gating_gate_without_hold_fails(tmp_path):
    work = work_dir(tmp_path)
    text = (work / "timing_slow.txt").read_text().replace("gating_hold_ns_u_pin = 0.5901\n", "")
    (work / "timing_slow.txt").write_text(text)
    res, fig = run(work)
    assert res.returncode == 1 and "no hold slack for clock gate u_pin" in res.stderr and not fig


def test_gating_gate_left_out_fails(tmp_path):
    work = work_dir(tmp_path)
    text = (work / "timing_fast.txt").read_text()
    text = text.replace("gating_setup_ns_u_cg_d0 = 3.5596\n", "")
    text = text.replace("gating_hold_ns_u_cg_d0 = 0.3023\n", "")
    (work / "timing_fast.txt").write_text(text)
    res, fig = run(work)
    assert res.returncode == 1 and "lists 2 gates against gating_gates = 3" in res.stderr


def test_gating_misspelt_figure_fails(tmp_path):
    work = work_dir(tmp_path)
    text = (work / "timing_fast.txt").read_text().replace("gating_setup_ns_u_pin",
                                                          "gating_setpu_ns_u_pin")
    (work / "timing_fast.txt").write_text(text)
    res, fig = run(work)
    assert res.returncode == 1 and "gating_setpu_ns_u_pin" in res.stderr and not fig


def test_repeated_figure_fails(tmp_path):
    work = work_dir(tmp_path)
    path = work / "timing_slow.txt"
    path.write_text(path.read_text() + "gating_hold_ns_u_pin = 0.9000\n")
    res, fig = run(work)
    assert res.returncode == 1 and "gating_hold_ns_u_pin given twice" in res.stderr and not fig
