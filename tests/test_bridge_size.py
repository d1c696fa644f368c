import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bridge_size  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bridge_size.py"
UNIT = bridge_size.mim(5.5)


def array(extra=""):
    """An ideal split array as extracted, with 30 fF of wiring on top_lsb and the bridge drawn."""
    lines = ["* extracted"]
    for net, count in (("bl3", 8), ("bl2", 4), ("bl1", 2), ("bl0", 1), ("vss", 1)):
        lines += [f"X{net}{k} top_lsb {net} cap_cmim l=5.5u w=5.5u" for k in range(count)]
    for net, count in (("bm3", 8), ("bm2", 4), ("bm1", 2), ("bm0", 1), ("bs", 1)):
        lines += [f"X{net}{k} top {net} cap_cmim l=5.5u w=5.5u" for k in range(count)]
    lines += ["Xbridge top_lsb top cap_cmim l=5.7u w=5.7u", "Cw1 top_lsb vss 30e-15", extra]
    return "\n".join(lines) + "\n"


def size(text):
    return bridge_size.bridge(*bridge_size.read(text))


def test_ideal_array_gives_the_textbook_bridge():
    wanted, drawn, load = size(array())
    assert load == pytest.approx(16 * UNIT + 30.0)
    assert wanted == pytest.approx((16 * UNIT + 30.0) / 15)
    assert drawn == pytest.approx(wanted)


def test_wiring_between_top_lsb_and_top_is_taken_off_the_drawn_bridge():
    wanted, drawn, _ = size(array("Cw2 top top_lsb 2e-15"))
    assert wanted == pytest.approx((16 * UNIT + 30.0) / 15)
    assert wanted - drawn == pytest.approx(2.0)


def test_lsb_plate_on_top_counts_sixteen_times():
    plain, _, _ = size(array())
    wired, _, _ = size(array("Cw2 bl2 top 0.1e-15"))
    # 0.1 fF straight onto top weighs as 1.6 fF against the LSB array's 15 units through the bridge
    assert plain - wired == pytest.approx(plain * 1.6 * 16 / (225 * UNIT), rel=0.01)
    assert wired < plain


def test_msb_wiring_to_top_and_to_ref_act_oppositely():
    plain, _, _ = size(array())
    heavier, _, _ = size(array("Cw2 bm3 top 3e-15"))
    lighter, _, _ = size(array("Cw2 bm3 ref 3e-15"))
    assert heavier > plain > lighter
    assert heavier - plain == pytest.approx(plain - lighter, rel=1e-2)
    assert heavier / plain == pytest.approx(1 + 3.0 / (15 * UNIT), rel=1e-3)


def test_rectangle_on_the_grid():
    width, length = bridge_size.rectangle(49.95)
    assert abs(bridge_size.mim(width, length) - 49.95) < 0.05
    assert round(width / 0.005) == pytest.approx(width / 0.005)
    assert bridge_size.mim(5.5) == pytest.approx(46.255)


def test_missing_array_or_garbled_line_fails():
    with pytest.raises(ValueError):
        size("C1 top vss 1e-15\n")
    with pytest.raises(ValueError):
        bridge_size.read("C1 top_lsb vss\n")
    with pytest.raises(ValueError):
        bridge_size.read("C1 top_lsb vss tenfemto\n")
    with pytest.raises(ValueError):
        bridge_size.read("X1 top_lsb bl0 cap_cmim l=5.5u\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bridge_size" in result.stderr


def test_prints_the_sides(tmp_path):
    netlist = tmp_path / "dac.spice"
    netlist.write_text(array())
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True, check=True)
    assert "bridge_w_um = " in result.stdout
    assert f"top_lsb_load_ff = {16 * UNIT + 30.0:.3f}" in result.stdout
