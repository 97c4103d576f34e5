# ----------------------------------------------------------------------
#  test_column_rw_post.py    Figures of column_rw from synthetic waves
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import column_rw_post as post  # noqa: E402

SCRIPT = ROOT / "benches" / "column_rw_post.py"
VDD = 1.2
NS = 1e-9


def ramp(time, start, low, high, width=0.1 * NS):
    """Linear step from low to high, centred on start."""
    return low + (high - low) * np.clip((time - start) / width + 0.5, 0, 1)


def pulse(time, start, stop, low, high):
    return ramp(time, start, low, high) - ramp(time, stop, 0, high - low)


def waves(read_delays=(1.0, 1.0, 1.0, 1.0), depths=(-0.15, -0.15, -0.15, -0.15),
          data=None, split_slope=0.5, sae_delay=0.6, kick_at=(1.5, 1.5, 1.5, 1.5)):
    """One run of the pattern: CLKG 0.15 ns after each edge, SAE sae_delay after CLKG, the
    low bit-line falling at split_slope V/ns from the CLKG edge, SO or SO_N falling
    read_delay after CLKG, Q following the data."""
    time = np.arange(0, post.END + 1 * NS, 5e-12)
    wave = {name: np.zeros_like(time) for name in
            ["clkg", "sae", "xcol.bl", "xcol.blb", "kick"]}
    wave["vio"] = np.full_like(time, VDD)
    wave["so"] = np.full_like(time, VDD)
    wave["so_n"] = np.full_like(time, VDD)
    wave["xcol.bl"] += VDD
    wave["xcol.blb"] += VDD
    q = np.full_like(time, VDD)

    for k in range(9):
        edge = post.FIRST_EDGE + k * post.PERIOD
        wave["clkg"] += pulse(time, edge + 0.15 * NS, edge + 5.15 * NS, 0, VDD)

    for (cycle, _, value), depth, kick in zip(post.WRITES, depths, kick_at):
        edge = post.FIRST_EDGE + cycle * post.PERIOD
        dip = np.where((time > edge + 1 * NS) & (time < edge + 5.5 * NS), depth - VDD, 0)
        wave["xcol.bl" if value == 0 else "xcol.blb"] += dip
        if kick is not None:
            wave["kick"] += pulse(time, edge + kick * NS, edge + 5.2 * NS, 0, VDD)

    expected = [d for _, _, d in post.READS] if data is None else data
    for (cycle, _, _), delay, value in zip(post.READS, read_delays, expected):
        edge = post.FIRST_EDGE + cycle * post.PERIOD
        t_clkg = edge + 0.15 * NS
        t_sae = t_clkg + sae_delay * NS
        wave["sae"] += pulse(time, t_sae, edge + 5.3 * NS, 0, VDD)
        low_line = "xcol.bl" if value == 0 else "xcol.blb"
        window = (time >= t_clkg) & (time < edge + 6 * NS)
        fall = np.clip(split_slope * (time - t_clkg) / NS, 0, VDD)
        wave[low_line] = np.where(window, VDD - fall, wave[low_line])
        out = "so" if value == 0 else "so_n"
        wave[out] = np.where((time > edge) & (time < edge + 5.5 * NS),
                             ramp(time, t_clkg + delay * NS, VDD, 0), wave[out])
        q = np.where(time > t_clkg + delay * NS + 0.2 * NS, value * VDD, q)
    wave["q"] = q
    wave["time"] = time
    return wave


def write(path, wave, drop=None):
    names = ["time"] + [n for n in wave if n != "time" and n != drop]
    header = " ".join(n if n == "time" else f"v({n})" for n in names)
    data = np.column_stack([wave[n] for n in names])
    np.savetxt(path, data, header=header, comments="", fmt="%.10e")
    return path


# ----------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------
def test_known_read_time_split_and_depth(tmp_path):
    path = write(tmp_path / "w.txt", waves(read_delays=(1.234, 1.0, 1.0, 1.0), split_slope=0.25))
    result = post.figures(post.read_waves(path))
    assert result["bit_errors"] == 0
    assert result["t_read_ns"] == pytest.approx(1.234, abs=2e-3)
    # the low line has fallen 0.25 V/ns for 0.6 ns when SAE crosses half supply
    assert result["sae_split_mv"] == pytest.approx(150, abs=2)
    assert result["nbl_mv"] == pytest.approx([-150, -150], abs=0.5)


def test_worst_read_and_depths_in_both_orders(tmp_path):
    for delays, depths in (((1.1, 1.3, 1.0, 1.0), (-0.12, -0.18, -0.15, -0.16)),
                           ((1.3, 1.1, 1.0, 1.0), (-0.18, -0.12, -0.16, -0.15))):
        result = post.figures(post.read_waves(write(tmp_path / "w.txt",
                                                    waves(read_delays=delays, depths=depths))))
        assert result["t_read_ns"] == pytest.approx(1.3, abs=2e-3)
        assert result["nbl_mv"] == pytest.approx([-180, -120], abs=0.5)


def test_kick_level_known_and_worst_in_both_orders(tmp_path):
    # the 0-side line sits at VDD until 1 ns after the edge, then at its depth
    result = post.figures(post.read_waves(write(tmp_path / "w.txt", waves())))
    assert result["kick_bl_mv"] == pytest.approx(-150, abs=0.5)
    for kicks in ((0.5, 1.5, 1.5, 1.5), (1.5, 1.5, 1.5, 0.5)):
        result = post.figures(post.read_waves(write(tmp_path / "w.txt", waves(kick_at=kicks))))
        assert result["kick_bl_mv"] == pytest.approx(1000 * VDD, abs=0.5)
        assert sorted(result["kicks"])[:3] == pytest.approx([-0.15] * 3, abs=5e-4)


def test_kick_high_before_the_write_reads_the_precharged_line(tmp_path):
    wave = waves()
    wave["kick"][:] = VDD
    result = post.figures(post.read_waves(write(tmp_path / "w.txt", wave)))
    assert result["kick_bl_mv"] == pytest.approx(1000 * VDD, abs=0.5)


def test_kick_that_never_rises_gives_no_figure(tmp_path):
    completed = run(write(tmp_path / "w.txt", waves(kick_at=(1.5, None, 1.5, 1.5))))
    assert completed.returncode == 0
    assert "KICK never rose in the write of cycle 2" in completed.stdout
    assert "kick_bl_mv" not in completed.stdout


def test_wrong_data_counts_and_withholds_read_time(tmp_path):
    path = write(tmp_path / "w.txt", waves(data=[1, 1, 1, 0]))
    result = post.figures(post.read_waves(path))
    assert result["bit_errors"] == 1
    assert "t_read_ns" not in result


def test_unresolved_output_is_an_error(tmp_path):
    wave = waves()
    wave["so_n"] = wave["so"].copy()
    result = post.figures(post.read_waves(write(tmp_path / "w.txt", wave)))
    assert result["bit_errors"] == 4


def test_missing_sense_enable_is_an_error(tmp_path):
    wave = waves()
    wave["sae"][:] = 0
    result = post.figures(post.read_waves(write(tmp_path / "w.txt", wave)))
    assert result["bit_errors"] == 4


# ----------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------
def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_missing_file(tmp_path):
    completed = run(tmp_path / "none.txt")
    assert completed.returncode == 1
    assert "no wave file" in completed.stderr
    assert "bit_errors" not in completed.stdout


def test_missing_column(tmp_path):
    completed = run(write(tmp_path / "w.txt", waves(), drop="sae"))
    assert completed.returncode == 1
    assert "missing sae" in completed.stderr


def test_garbled_and_short_files(tmp_path):
    good = write(tmp_path / "w.txt", waves())
    lines = good.read_text().splitlines()

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:50] + ["1.0e-9 abc"] + lines[51:]) + "\n")
    assert run(garbled).returncode == 1

    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    completed = run(short)
    assert completed.returncode == 1
    assert "before" in completed.stderr


def test_command_line_prints_figures(tmp_path):
    completed = run(write(tmp_path / "w.txt", waves()))
    assert completed.returncode == 0
    assert "bit_errors = 0" in completed.stdout
    assert completed.stdout.count("nbl_mv = ") == 2
