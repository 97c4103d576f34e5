# ----------------------------------------------------------------------
#  test_sense_margin.py    offset search and draw guard of sense_margin.sp
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("column", "bitcell", "precharge", "wdrv", "senseamp", "rowdec", "sae_timer", "wctl", "header")
ISOLATION = re.compile(r"^(XISL\s+S\s+SAE\s+)BL\b", re.M)


def kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set: the sense-margin bench cannot be run")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def deck(offset_v=None, read_enable=True, redraw=False):
    """The bench at typ without mismatch, in plain ngspice.

    offset_v puts a source in series with the amplifier's BL input, so that its
    input-referred offset moves by -offset_v; redraw shifts the read cell's threshold
    between the offset search and the second read, as a new mismatch draw would."""
    root = kit()
    cells = ""
    for name in CELLS:
        text = read(f"cells/{name}.sp")
        if name == "senseamp" and offset_v is not None:
            text, count = ISOLATION.subn(r"\1BLI", text)
            assert count == 1, "the isolation device of cells/senseamp.sp was not found"
            text = text.replace(".subckt senseamp BL BLB SAE SO SO_N VDDP VSS",
                                ".subckt senseamp BL BLB SAE SO SO_N VDDP VSS\n"
                                f"VOFF BL BLI {offset_v}")
        if name == "column":
            # the bit-line wire that the extracted column carries (BL 8.70, BLB 8.53 fF)
            assert text.count(".ends column") == 1
            text = text.replace(".ends column", "CWBL BL VSS 8.7f\nCWBLB BLB VSS 8.5f\n.ends column")
        cells += text + "\n"
    body = read("benches/sense_margin.sp").split("\n", 1)[1]
    if not read_enable:
        body = body.replace("Vrd   rd_src  0 {vdd}", "Vrd   rd_src  0 0")
        assert "Vrd   rd_src  0 0" in body
    if redraw:
        marker = "alter rfbl resistance = 1e12"
        assert marker in body
        body = body.replace(marker, "alter @n.xcol.xb15.xpgl.nsg13_lv_nmos[delvto] = 0.03\n"
                            + marker)
    return ("* sense margin bench, test copy\n"
            ".param vdd=1.2\n.temp 27\n"
            f".control\npre_osdi {root}/libs.tech/ngspice/osdi/psp103.osdi\n.endc\n"
            f".lib {root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
            f".lib {root}/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n"
            f".include {root}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
            + cells + body)


def run(folder, text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed: the sense-margin bench cannot be run")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(split_mv|offset_mv|margin_mv) = (\S+)$",
                                    result.stdout, re.M)}
    return result.returncode, figures, result.stdout + result.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("sense_margin")
    cases = {"plus": deck(offset_v=0.020), "minus": deck(offset_v=-0.020),
             "redraw": deck(redraw=True), "no_read": deck(read_enable=False)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, str(base / name), text) for name, text in cases.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("case, expected_mv", [("plus", -20.0), ("minus", 20.0)])
def test_known_offset_and_sign(runs, case, expected_mv):
    code, figures, _ = runs[case]
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(expected_mv, abs=3.0)
    assert figures["margin_mv"] == pytest.approx(figures["split_mv"] - figures["offset_mv"],
                                                 abs=0.01)


def test_offsets_of_both_signs_differ_by_their_sources(runs):
    plus, minus = runs["plus"][1], runs["minus"][1]
    assert minus["offset_mv"] - plus["offset_mv"] == pytest.approx(40.0, abs=3.0)

    # The split is read on the bit-lines, ahead of the source, so it must move by far
    # less than the 40 mV between the two sources (the amplifier's side loads the
    # bit-line through the isolation devices and shifts it by a few mV).
    assert plus["split_mv"] == pytest.approx(minus["split_mv"], abs=8.0)


def test_new_draw_across_the_search_fails(runs):
    code, figures, out = runs["redraw"]
    assert code != 0
    assert "mismatch was drawn again" in out
    assert "margin_mv" not in figures


def test_no_sense_enable_fails(runs):
    code, figures, out = runs["no_read"]
    assert code != 0
    assert "SAE never rose" in out
    assert not figures
