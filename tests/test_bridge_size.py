import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bridge_size  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bridge_size.py"

NETLIST = """\
* extracted
X1 top_lsb bl0 cap_cmim l=5.5u w=5.5u
C1 top_lsb vss 30e-15
C2 bl3 top_lsb 7.5e-15
C3 top top_lsb 3e-15
C4 top vss 20e-15
"""


def test_wiring_is_split_between_top_and_the_rest():
    coupling, rest = bridge_size.parasitics(NETLIST)
    assert coupling == pytest.approx(3.0)
    assert rest == pytest.approx(37.5)


def test_bridge_for_a_known_parasitic():
    wanted, side = bridge_size.bridge_side(0.0, 15.0)
    unit = 1.5 * 5.5 ** 2 + 0.04 * 22
    assert wanted == pytest.approx((16 * unit + 15.0) / 15)
    assert bridge_size.mim(side) == pytest.approx(wanted)


def test_coupling_to_top_is_taken_off_the_drawn_bridge():
    plain, _ = bridge_size.bridge_side(0.0, 37.5)
    less, _ = bridge_size.bridge_side(3.0, 37.5)
    assert plain - less == pytest.approx(3.0)


def test_unit_value_matches_the_kit_law():
    assert bridge_size.mim(5.5) == pytest.approx(46.255)
    assert bridge_size.mim(11.0) > 3.9 * bridge_size.mim(5.5)


def test_missing_node_fails():
    with pytest.raises(ValueError):
        bridge_size.parasitics("C1 top vss 1e-15\n")


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        bridge_size.parasitics("C1 top_lsb vss\n")
    with pytest.raises(ValueError):
        bridge_size.parasitics("C1 top_lsb vss tenfemto\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bridge_size" in result.stderr


def test_prints_the_side(tmp_path):
    netlist = tmp_path / "dac.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True, check=True)
    assert "bridge_side_um = " in result.stdout
    assert "cp_ff = 37.500" in result.stdout
