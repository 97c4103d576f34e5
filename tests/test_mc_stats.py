# ----------------------------------------------------------------------
#  test_mc_stats.py    mean minus k sigma of mismatch runs
# ----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))
import mc_stats


def write_runs(base, corner, values, name="margin_mv", post=False):
    for sample, value in enumerate(values, start=1):
        folder = base / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        text = f"other_mv = 1.0\n{name} = {value}\n"
        if post:
            (folder / "run.log").write_text("ngspice done\n")
            (folder / "post.log").write_text(text)
        else:
            (folder / "run.log").write_text(text)


def test_known_mean_and_sigma(tmp_path):
    # 90, 100, 110: mean 100, sample sigma 10
    write_runs(tmp_path, "slow", [110.0, 90.0, 100.0])
    table = mc_stats.collect(tmp_path, ["margin_mv"])
    count, mean, sigma, tails = mc_stats.summary(table["slow"]["margin_mv"])
    assert (count, mean, sigma) == (3, pytest.approx(100.0), pytest.approx(10.0))
    assert tails == [pytest.approx(70.0), pytest.approx(55.0), pytest.approx(40.0)]


def test_corners_kept_apart_and_post_log_read(tmp_path):
    write_runs(tmp_path, "slow", [10.0, 20.0])
    write_runs(tmp_path, "sf", [-5.0, -15.0], post=True)
    table = mc_stats.collect(tmp_path, ["margin_mv"])
    assert table["slow"]["margin_mv"] == [10.0, 20.0]
    assert table["sf"]["margin_mv"] == [-5.0, -15.0]


def test_printed_table(tmp_path, capsys):
    write_runs(tmp_path, "fast", [110.0, 90.0, 100.0])
    assert mc_stats.main([str(tmp_path), "margin_mv"]) == 0
    row = capsys.readouterr().out.splitlines()[1].split()
    assert row == ["fast", "margin_mv", "3", "100.00", "10.00", "70.00", "55.00", "40.00"]


def test_missing_figure_fails(tmp_path, capsys):
    write_runs(tmp_path, "slow", [1.0, 2.0])
    assert mc_stats.main([str(tmp_path), "split_mv"]) == 1
    assert "no split_mv printed" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, "slow", ["1.0", "abc"])
    with pytest.raises(mc_stats.StatsError, match="not a number"):
        mc_stats.collect(tmp_path, ["margin_mv"])


def test_missing_log_and_folder_fail(tmp_path):
    (tmp_path / "slow_sample_1").mkdir()
    with pytest.raises(mc_stats.StatsError, match="no run.log"):
        mc_stats.collect(tmp_path, ["margin_mv"])
    with pytest.raises(mc_stats.StatsError, match="no such folder"):
        mc_stats.collect(tmp_path / "absent", ["margin_mv"])
    with pytest.raises(mc_stats.StatsError, match="at least two"):
        mc_stats.summary([1.0])
