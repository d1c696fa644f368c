import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import coupling_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "coupling_table.py"

NETLIST = """\
* extracted
X1 top bm3 cap_cmim l=5.5u w=5.5u
Cw1 rst top 0.25e-15
Cw2 ref rst 0.4e-15
Cw3 top rst 0.05e-15
Cw4 sample top_lsb 30e-18
Cw5 bm3 top 0.45e-15
Cw6 xreset_top_stack top 0.14e-15
Cw7 ref xreset_ref_stack 0.15e-15
Cw8 top ref 20e-15
"""


def test_sums_each_pair_in_either_order():
    rows = coupling_table.table(NETLIST)
    assert rows["rst"]["top"] == pytest.approx(0.30)
    assert rows["rst"]["ref"] == pytest.approx(0.40)
    assert rows["sample"]["top_lsb"] == pytest.approx(0.03)
    assert rows["top"]["ref"] == pytest.approx(20.0)


def test_imbalance_sign_and_mirror_pair():
    result = coupling_table.imbalance(coupling_table.table(NETLIST))
    assert result["rst"] == pytest.approx(-0.10)
    assert result["xreset_top_stack+xreset_ref_stack"] == pytest.approx(-0.01)
    assert "bm3" not in result and "top" not in result


def test_units_of_values():
    assert coupling_table.femtofarads("2.5f") == pytest.approx(2.5)
    assert coupling_table.femtofarads("1.5e-15") == pytest.approx(1.5)
    assert coupling_table.femtofarads("0.2p") == pytest.approx(200.0)


def test_limit_fails_over_and_passes_under(tmp_path):
    netlist = tmp_path / "dac.spice"
    netlist.write_text(NETLIST)
    over = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--limit", "0.03"], capture_output=True, text=True)
    assert over.returncode == 1
    assert "rst" in over.stderr
    under = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--limit", "0.2"], capture_output=True, text=True)
    assert under.returncode == 0
    assert "worst_imbalance_ff = -0.100" in under.stdout


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(ValueError):
        coupling_table.table("Cw1 rst top\n")
    with pytest.raises(ValueError):
        coupling_table.table("Cw1 rst top tenfemto\n")
    with pytest.raises(ValueError):
        coupling_table.table("X1 top bm3 cap_cmim l=5.5u w=5.5u\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "coupling_table" in result.stderr
