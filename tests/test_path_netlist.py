import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import core_thresholds  # noqa: E402
import path_netlist  # noqa: E402

NETLIST = """* extracted
.subckt dac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd vss
X1 bm3 xsw7_up_b vref vdd sg13_lv_pmos w=8u l=0.13u
X2 bm3 xsw7_down vss vss sg13_lv_nmos w=2u l=0.13u
X3 xsw7_track xsw7_down vss vss sg13_lv_nmos w=0.3u l=0.13u
X4 vref xsws_up_b bs vdd sg13_lv_pmos w=8u l=0.13u
X5 ref_plate vdd vss vss sg13_lv_nmos w=2u l=0.13u
X6 vref vss vref vref sg13_lv_pmos w=4.2u l=2u
X7 vref vss vref vref sg13_lv_pmos w=4.2u l=2u
X8 vref vss vref vref sg13_lv_pmos w=4.2u l=2u
C1 vref vss 1f
.ends dac
.subckt other a vref
X9 a vss vref vref sg13_lv_pmos w=4.2u l=2u
.ends other
"""


def network(fingers=(2, 1)):
    return {
        "values": "high",
        "vref": {"port": "pin", "fingers": {"decap row 1 1a": fingers[0], "decap row 2 1a": fingers[1]},
                 "nodes": ["cs up", "d7 up", "decap row 1 1a", "decap row 2 1a", "pin"],
                 "resistors": [["pin", "d7 up", 2.5], ["d7 up", "decap row 1 1a", 1.25], ["pin", "cs up", 3.0],
                               ["pin", "decap row 2 1a", 4.0]]},
        "vss": {"port": "pin", "fingers": {},
                "nodes": ["d7 down", "pin", "ref_plate plate1"],
                "resistors": [["pin", "d7 down", 1.5], ["ref_plate plate1", "d7 down", 2.0]]},
    }


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}


def test_drivers_move_onto_their_nodes():
    found = devices(path_netlist.rewrite(NETLIST, network()))
    assert found["X1"] == ["bm3", "xsw7_up_b", "vref_d7_up", "vdd"]
    assert found["X4"] == ["vref_cs_up", "xsws_up_b", "bs", "vdd"]
    assert found["X2"] == ["bm3", "xsw7_down", "vss_d7_down", "vss"]
    assert found["X5"] == ["ref_plate", "vdd", "vss_ref_plate_plate1", "vss"]


def test_gate_alone_does_not_make_a_driver():
    found = devices(path_netlist.rewrite(NETLIST, network()))
    assert found["X3"] == ["xsw7_track", "xsw7_down", "vss", "vss"]


def test_fingers_fill_the_nodes_in_order():
    found = devices(path_netlist.rewrite(NETLIST, network()))
    assert found["X6"] == ["vref_decap_row_1_1a", "vss", "vref_decap_row_1_1a", "vref_decap_row_1_1a"]
    assert found["X7"][0] == "vref_decap_row_1_1a"
    assert found["X8"][0] == "vref_decap_row_2_1a"
    assert found["X9"] == ["a", "vss", "vref", "vref"]


def test_resistors_join_the_port_and_the_nodes():
    text = path_netlist.rewrite(NETLIST, network())
    lines = [line.split() for line in text.splitlines() if line.startswith("rpath")]
    assert ["vref", "vref_d7_up", "2.5"] in [line[1:] for line in lines]
    assert ["vss_ref_plate_plate1", "vss_d7_down", "2"] in [line[1:] for line in lines]
    assert len(lines) == 6
    assert text.index("rpath") < text.index(".ends dac")


@pytest.mark.parametrize("fingers", [(3, 1), (2, 0)])
def test_finger_count_must_match_the_drawing(fingers):
    with pytest.raises(ValueError, match="finger|devices"):
        path_netlist.rewrite(NETLIST, network(fingers))


def test_missing_driver_fails():
    with pytest.raises(ValueError, match="cs up"):
        path_netlist.rewrite(NETLIST.replace("X4 vref xsws_up_b", "X4 vref xsws_up"), network())


def test_netlist_without_dac_fails():
    with pytest.raises(ValueError, match="0 subcircuits"):
        path_netlist.rewrite(NETLIST.replace(".subckt dac", ".subckt dac2"), network())


def test_staircase_takes_the_copy_only_when_asked(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    settings = {"netlist": netlist, "folder": tmp_path}
    monkeypatch.delenv("KOLSAR_PATHS", raising=False)
    assert core_thresholds.staircase_netlist(settings) == netlist
    (tmp_path / "network.json").write_text(json.dumps(network()))
    monkeypatch.setenv("KOLSAR_PATHS", str(tmp_path / "network.json"))
    copy = core_thresholds.staircase_netlist(settings)
    assert copy != netlist and "rpath_vref_1" in copy.read_text()
