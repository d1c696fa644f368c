import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import resistance  # noqa: E402
from resistance import Network, NetworkError  # noqa: E402

SHEETS = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "topmetal1": 0.018}
CUTS = {"via1": 9.0, "via2": 9.0, "topvia1": 2.2}
VALUES = {"typical": (SHEETS, CUTS), "high": ({layer: 2 * value for layer, value in SHEETS.items()},
                                              {cut: 2 * value for cut, value in CUTS.items()})}

DECK = """
variants (),(lvs)
 resist (allm1)/metal1           110
 resist (allm2)/metal2            88
 resist (allm3)/metal3            88
 resist (allm4)/metal4            88
 resist (allm5)/metal5            88
 resist (allm6)/metal6            18
 resist (allm7)/metal7            11
 contact alldiffcont   17000
 contact via1           9000
 contact via2           9000
 contact via3           9000
 contact via4           9000
 contact via5           2200
 contact via6           1100
variants (hrhc),(hrlc)
 resist (allm1)/metal1           135
 resist (allm2)/metal2           103
 resist (allm3)/metal3           103
 resist (allm4)/metal4           103
 resist (allm5)/metal5           103
 resist (allm6)/metal6            21
 resist (allm7)/metal7            15
 contact alldiffcont   22000
 contact via1          20000
 contact via2          20000
 contact via3          20000
 contact via4          20000
 contact via5           4000
 contact via6           2200
"""


def between(network, net="vref", first="a", second="b"):
    return network.resistances(net, first, [second], SHEETS, CUTS)[second]


def test_deck_values_in_ohm():
    values = resistance.read_deck(DECK)
    sheets, cuts = values["typical"]
    assert sheets["metal3"] == pytest.approx(0.088)
    assert sheets["topmetal2"] == pytest.approx(0.011)
    assert cuts["via1"] == pytest.approx(9.0)
    assert cuts["topvia1"] == pytest.approx(2.2)
    sheets, cuts = values["high"]
    assert sheets["topmetal1"] == pytest.approx(0.021)
    assert cuts["via4"] == pytest.approx(20.0)


def test_deck_without_high_end_fails():
    with pytest.raises(NetworkError, match="hrhc"):
        resistance.read_deck(DECK.split("variants (hrhc)")[0])


def test_deck_missing_a_cut_fails():
    with pytest.raises(NetworkError, match="topvia2"):
        resistance.read_deck(DECK.replace(" contact via6           1100\n", ""))


def test_wire_is_sheet_times_squares():
    network = Network()
    network.wire("vref", "metal3", 0, 0, 30, 0, 0.3)
    network.terminal("a", "vref", "metal3", 0, 0)
    network.terminal("b", "vref", "metal3", 30, 0)
    assert between(network) == pytest.approx(8.8)


def test_terminal_inside_a_wire_cuts_it():
    network = Network()
    network.wire("vref", "metal3", 0, 0, 30, 0, 0.3)
    network.terminal("a", "vref", "metal3", 0, 0)
    network.terminal("b", "vref", "metal3", 15, 0.1)
    assert between(network) == pytest.approx(4.4)


def test_stack_cuts_in_parallel_and_levels_in_series():
    network = Network()
    network.wire("vref", "metal1", 0, 0, 0, 0, 0.3)
    network.wire("vref", "metal3", 0, 0, 0, 0, 0.3)
    network.stack("vref", 0, 0, "metal1", "metal3", [("via1", 4), ("via2", 2)])
    network.terminal("a", "vref", "metal1", 0, 0)
    network.terminal("b", "vref", "metal3", 0, 0)
    assert between(network) == pytest.approx(9 / 4 + 9 / 2)


def test_two_paths_in_parallel():
    network = Network()
    for y in (0, 10):
        network.wire("vref", "metal3", 0, y, 30, y, 0.3)
    for x in (0, 30):
        network.wire("vref", "metal3", x, 0, x, 10, 10.0)
    network.terminal("a", "vref", "metal3", 0, 5)
    network.terminal("b", "vref", "metal3", 30, 5)
    # each branch: half a square of the wide end wires at either end and 100 squares across
    assert between(network) == pytest.approx((8.8 + 2 * 0.5 * 0.088) / 2)


def test_square_loop_across_and_along():
    network = Network()
    corners = [(0, 0), (10, 0), (10, 10), (0, 10)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        network.wire("vss", "metal1", x0, y0, x1, y1, 1.0)
    for name, (x, y) in zip("abcd", corners):
        network.terminal(name, "vss", "metal1", x, y)
    side = 1.1
    found = network.resistances("vss", "a", ["b", "c"], SHEETS, CUTS)
    assert found["c"] == pytest.approx(side)
    assert found["b"] == pytest.approx(3 * side / 4)


def test_crossing_wires_join():
    network = Network()
    network.wire("vss", "metal1", -10, 0, 10, 0, 1.0)
    network.wire("vss", "metal1", 0, -10, 0, 10, 1.0)
    network.terminal("a", "vss", "metal1", -10, 0)
    network.terminal("b", "vss", "metal1", 0, 10)
    assert between(network, "vss") == pytest.approx(20 * 0.110)


def test_other_nets_and_layers_do_not_join():
    network = Network()
    network.wire("vref", "metal3", 0, 0, 10, 0, 0.3)
    network.wire("vss", "metal3", 10, 0, 20, 0, 0.3)
    network.wire("vref", "metal2", 10, 0, 20, 0, 0.3)
    network.terminal("a", "vref", "metal3", 0, 0)
    network.terminal("b", "vref", "metal2", 20, 0)
    with pytest.raises(NetworkError, match="not connected"):
        between(network)


def test_terminal_off_every_wire_fails():
    network = Network()
    network.wire("vref", "metal3", 0, 0, 10, 0, 0.3)
    network.terminal("a", "vref", "metal3", 0, 0)
    network.terminal("b", "vref", "metal3", 5, 1.0)
    with pytest.raises(NetworkError, match="lands on no"):
        between(network)


def test_stack_off_its_upper_layer_fails():
    network = Network()
    network.wire("vref", "metal1", 0, 0, 10, 0, 0.3)
    network.stack("vref", 5, 0, "metal1", "metal2", [("via1", 1)])
    network.terminal("a", "vref", "metal1", 0, 0)
    network.terminal("b", "vref", "metal1", 10, 0)
    with pytest.raises(NetworkError, match="metal2"):
        between(network)


def test_bent_wire_fails():
    with pytest.raises(NetworkError, match="not straight"):
        Network().wire("vref", "metal1", 0, 0, 1, 1, 0.3)


def core(first_plate_x, second_plate_x):
    """A pin and one up-driver on vref, two plate drivers and two down-drivers on one vss rail."""
    network = Network()
    network.wire("vref", "metal3", 0, 0, 100, 0, 1.0)
    network.terminal("pin", "vref", "metal3", 0, 0)
    network.terminal("d7 up", "vref", "metal3", 100, 0)
    network.wire("vss", "metal1", 0, -5, 100, -5, 1.0)
    network.terminal("ref_plate plate1", "vss", "metal1", first_plate_x, -5)
    network.terminal("ref_plate plate2", "vss", "metal1", second_plate_x, -5)
    network.terminal("d7 down", "vss", "metal1", 0, -5)
    network.terminal("d6 down", "vss", "metal1", 50, -5)
    return network


@pytest.mark.parametrize("order", [(100, 90), (90, 100)])
def test_paths_take_the_worst_plate_driver(order):
    rows, worst = resistance.paths(core(*order), VALUES)
    by_path = {path: (typical, high) for _, path, typical, high in rows}
    assert by_path["pin to d7 up"] == pytest.approx((8.8, 17.6))
    assert by_path["reference plate to d7 down"] == pytest.approx((11.0, 22.0))
    assert by_path["reference plate to d6 down"] == pytest.approx((5.5, 11.0))
    assert worst["vss_path_ohm"] == pytest.approx(22.0)
    assert worst["vss_path_typical_ohm"] == pytest.approx(11.0)
    assert worst["vref_path_ohm"] == pytest.approx(17.6)


def test_paths_without_plate_drivers_fail():
    network = core(100, 90)
    network.terminals = [t for t in network.terminals if "plate" not in t.name]
    with pytest.raises(NetworkError, match="reference-plate"):
        resistance.paths(network, VALUES)


def test_decoupling_strips_share_a_row():
    network = core(100, 90)
    network.terminal("decap 1a s", "vref", "metal3", 50, 0)
    network.terminal("decap 1a d", "vref", "metal3", 60, 0)
    rows, _ = resistance.paths(network, VALUES)
    by_path = {path: typical for _, path, typical, _ in rows}
    assert by_path["pin to decap 1a"] == pytest.approx(60 * 0.088)
    assert not any(path.endswith((" s", " d")) for path in by_path)


def test_printed_figures():
    out = io.StringIO()
    resistance.print_paths(*resistance.paths(core(100, 90), VALUES), out)
    assert "vref_path_ohm = 17.600" in out.getvalue()
    assert "vss_path_ohm = 22.000" in out.getvalue()


def test_reduced_star_becomes_a_triangle():
    network = Network()
    ends = {"a": (-10, 0), "b": (10, 0), "c": (0, 20)}
    for x, y in ends.values():
        network.wire("vref", "metal1", 0, 0, x, 0, 1.0) if y == 0 else network.wire("vref", "metal1", 0, 0, 0, y, 1.0)
    for name, (x, y) in ends.items():
        network.terminal(name, "vref", "metal1", x, y)
    links = {(a, b): ohm for a, b, ohm in network.reduced("vref", {name: [name] for name in ends}, SHEETS, CUTS)}
    r1, r2, r3 = 1.1, 1.1, 2.2
    total = r1 * r2 + r2 * r3 + r3 * r1
    assert links[("a", "b")] == pytest.approx(total / r3)
    assert links[("a", "c")] == pytest.approx(total / r2)
    assert links[("b", "c")] == pytest.approx(total / r1)


def test_reduced_group_joins_its_terminals():
    network = Network()
    network.wire("vref", "metal3", 0, 0, 30, 0, 0.3)
    network.terminal("pin", "vref", "metal3", 0, 0)
    network.terminal("left", "vref", "metal3", 20, 0)
    network.terminal("right", "vref", "metal3", 30, 0)
    links = network.reduced("vref", {"pin": ["pin"], "decap": ["left", "right"]}, SHEETS, CUTS)
    assert links == [("pin", "decap", pytest.approx(20 * 0.088 / 0.3))]


def test_reduced_unknown_terminal_fails():
    network = core(100, 90)
    with pytest.raises(NetworkError, match="no vref terminal"):
        network.reduced("vref", {"pin": ["pin"], "d9": ["d9 up"]}, SHEETS, CUTS)
