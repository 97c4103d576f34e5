# ----------------------------------------------------------------------
#  test_kit_pins.py  Kit cell pin orders read from SPICE
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import kit_pins  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_parser_joins_continuation_lines():
    cells = kit_pins.read_kit_pins(CASES / "ctrl_kit_cells.sp")
    assert cells == {"nokit_nand2_1": (["Y", "A", "B", "VDD", "VSS"], 2)}


def test_real_kit_pin_orders():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = kit_pins.read_kit_pins(Path(os.environ["PDK_ROOT"]) / kit_pins.KIT_SPICE)
    assert kit["sg13g2_lgcp_1"][0] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert kit["sg13g2_dfrbpq_1"][0] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_inv_1"][1] == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(kit_pins.NetlistError, match="cannot read"):
        kit_pins.read_kit_pins(tmp_path / "none.spice")


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(kit_pins.NetlistError, match="no .subckt"):
        kit_pins.read_kit_pins(path)


def test_spice_names():
    assert kit_pins.spice_name("A_q[3]") == "A_q_3"
    assert kit_pins.spice_name("\\u_ff.Q") == "u_ff_Q"
