# ----------------------------------------------------------------------
#  test_net_caps.py    wire capacitance sums of an extracted netlist
# ----------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import net_caps  # noqa: E402

NETLIST = """* small

.subckt top bl blb VSS
X0 bl g VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 bl VSS 2e-15
Cw1 bl blb 0.5e-15
Cw2 VSS blb 4e-15
Cw3 bl g 1.5e-16
.ends top
"""


def write(tmp_path, text):
    path = tmp_path / "net.spice"
    path.write_text(text)
    return str(path)


def test_known_sums(tmp_path):
    caps = net_caps.read_caps(write(tmp_path, NETLIST))
    assert net_caps.net_totals(caps, "bl") == pytest.approx((2.65, 2.0))
    assert net_caps.net_totals(caps, "blb") == pytest.approx((4.5, 4.0))


def test_node_order_does_not_matter(tmp_path):
    swapped = NETLIST.replace("Cw0 bl VSS", "Cw0 VSS bl").replace("Cw2 VSS blb", "Cw2 blb VSS")
    caps = net_caps.read_caps(write(tmp_path, swapped))
    assert net_caps.net_totals(caps, "bl") == pytest.approx((2.65, 2.0))
    assert net_caps.net_totals(caps, "blb") == pytest.approx((4.5, 4.0))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        net_caps.read_caps(write(tmp_path, NETLIST.replace("2e-15", "2e-1x")))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises((SystemExit, OSError)):
        net_caps.read_caps(str(tmp_path / "absent.spice"))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(SystemExit):
        net_caps.read_caps(write(tmp_path, "* empty\n.subckt top a\n.ends top\n"))


def test_unknown_net_fails(tmp_path):
    caps = net_caps.read_caps(write(tmp_path, NETLIST))
    with pytest.raises(SystemExit):
        net_caps.net_totals(caps, "WL0")
