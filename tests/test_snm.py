# ----------------------------------------------------------------------
#  test_snm.py     Butterfly SNM measurement and bench
# ----------------------------------------------------------------------
"""Tests of the bitcell measurements: the butterfly SNM (benches/snm_post.py) and the
write-trip extraction in the control block of benches/write_margin.sp.

The curve cases are written by tests/cases/snm_make.py; the write-trip cases run the
real bench deck on a stand-in cell (tests/cases/snm_wtp_standin.sp) with a known trip.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import snm_post  # noqa: E402
from snm_post import CurveError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def curves(name, cond):
    left = snm_post.load_curve(os.path.join(case(name), f"snm_{cond}_left.dat"))
    right = snm_post.load_curve(os.path.join(case(name), f"snm_{cond}_right.dat"))
    return left, right


def run_post(folder, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = folder
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "snm_post.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    return r.returncode, figs


def test_cases_are_current(tmp_path):
    """The committed case files are what their generator writes."""
    dst = tmp_path / "cases"
    dst.mkdir()
    shutil.copy(os.path.join(CASES, "snm_make.py"), dst)
    subprocess.run([sys.executable, str(dst / "snm_make.py")], check=True)
    for sub in sorted(p for p in os.listdir(dst) if p.startswith("snm_") and (dst / p).is_dir()):
        for f in sorted(os.listdir(dst / sub)):
            with open(dst / sub / f) as a, open(os.path.join(CASES, sub, f)) as b:
                assert a.read() == b.read(), f"{sub}/{f} differs from its generator's output"


# ---- known answers

def test_ideal_steps_give_half_vdd():
    snm = snm_post.butterfly_snm(*curves("snm_step", "read"))
    assert snm == pytest.approx(0.6, rel=0.01)


def test_piecewise_linear_gain4():
    # (VDD/2)(1 - 1/G) = 0.6 * 0.75 = 0.45 V; a side taken as the diagonal would be 0.64
    snm = snm_post.butterfly_snm(*curves("snm_pwl", "read"))
    assert snm == pytest.approx(0.45, rel=0.002)


def test_post_prints_both_figures_in_mv():
    rc, figs = run_post(case("snm_step"))
    assert rc == 0
    assert figs["read_snm_mv"] == pytest.approx(600, rel=0.01)
    assert figs["hold_snm_mv"] == pytest.approx(600, rel=0.01)


# ---- the smaller lobe, in both orders

def test_unequal_lobes_both_orders():
    ul_ab, lr_ab = snm_post.lobes(*curves("snm_unequal_ab", "read"))
    ul_ba, lr_ba = snm_post.lobes(*curves("snm_unequal_ba", "read"))
    assert (ul_ab, lr_ab) == pytest.approx((0.3, 0.5), rel=0.01)
    assert (ul_ba, lr_ba) == pytest.approx((0.5, 0.3), rel=0.01)
    for name in ("snm_unequal_ab", "snm_unequal_ba"):
        assert snm_post.butterfly_snm(*curves(name, "read")) == pytest.approx(0.3, rel=0.01)


def test_read_and_hold_not_swapped():
    for name in ("snm_unequal_ab", "snm_unequal_ba"):
        rc, figs = run_post(case(name))
        assert rc == 0
        assert figs["read_snm_mv"] == pytest.approx(300, rel=0.01)
        assert figs["hold_snm_mv"] == pytest.approx(500, rel=0.01)


def test_missing_lobe_is_not_positive():
    # read-like curves (bump 0.1 V) whose right inverter switches at 0.05 V: the curves
    # cross only at (1.2, 0.1), so Q = 0 cannot be held and its lobe reads zero
    y = np.linspace(0, 1.2, 121)
    left = (y, np.clip(0.6 - 4 * (y - 0.6), 0.1, 1.2))
    right = (y, np.clip(0.6 - 4 * (y - 0.05), 0.1, 1.2))
    upper_left, lower_right = snm_post.lobes(left, right)
    assert upper_left == pytest.approx(0, abs=1e-12)
    assert lower_right > 0.4
    assert snm_post.butterfly_snm(left, right) == upper_left


# ---- inputs that must fail

def test_missing_file_fails():
    with pytest.raises(CurveError):
        curves("snm_missing", "read")
    rc, figs = run_post(case("snm_missing"))
    assert rc != 0 and not figs


def test_garbled_file_fails():
    with pytest.raises(CurveError):
        curves("snm_garbled", "read")
    rc, figs = run_post(case("snm_garbled"))
    assert rc != 0 and not figs


def test_no_run_folder_fails():
    rc, figs = run_post(None, env_dir=False)
    assert rc != 0 and not figs


def test_short_or_non_inverting_curve_fails(tmp_path):
    p = tmp_path / "short.dat"
    p.write_text("0 1.2\n0.6 0.6\n1.2 0\n")
    with pytest.raises(CurveError):
        snm_post.load_curve(str(p))
    x = np.linspace(0, 1.2, 50)
    with pytest.raises(CurveError):      # a buffer, not an inverter
        snm_post.butterfly_snm((x, np.clip(4 * (x - 0.3), 0, 1.2)), (x, 1.2 - x))


# ---- write trip point: the bench's own extraction on a stand-in cell

NGSPICE = shutil.which("ngspice")


def run_wtp(tmp_path, vtrip, pol=1):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the write-trip extraction cannot be checked")
    with open(os.path.join(ROOT, "benches", "write_margin.sp")) as f:
        body = f.read().split("\n", 1)[1]      # the bench's title line gives way to ours
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set: the write-trip extraction cannot be checked")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    periphery = "".join(f".include {os.path.join(ROOT, 'cells', c + '.sp')}\n"
                        for c in ("header", "precharge", "wdrv", "senseamp", "nbl_timer"))
    deck = (f"* write-trip extraction test\n.param vdd=1.08 vtrip={vtrip} pol={pol}\n"
            f".control\npre_osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi\n.endc\n"
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n"
            f".lib {kit}/libs.tech/ngspice/models/cornerCAP.lib cap_wcs\n"
            f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
            f".include {case('snm_wtp_standin.sp')}\n" + periphery + body)
    (tmp_path / "run.sp").write_text(deck)
    r = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    m = re.findall(r"^wtp_mv = (\S+)$", r.stdout, re.M)
    return r.returncode, [float(v) for v in m]


@pytest.mark.parametrize("vtrip_mv", [300, -150])
def test_wtp_known_trip_and_sign(tmp_path, vtrip_mv):
    rc, wtp = run_wtp(tmp_path, vtrip_mv / 1000)
    assert rc == 0
    assert len(wtp) == 1
    assert wtp[0] == pytest.approx(vtrip_mv, abs=0.5)


def test_wtp_never_flips_fails(tmp_path):
    rc, wtp = run_wtp(tmp_path, -0.6)
    assert rc != 0 and not wtp


def test_wtp_wrong_start_state_fails(tmp_path):
    rc, wtp = run_wtp(tmp_path, 0.3, pol=-1)
    assert rc != 0 and not wtp
