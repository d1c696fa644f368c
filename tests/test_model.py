import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
from linearity import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_dac.spice"
FLAT = {"cj": 1.5e-15, "cjsw": 40e-18, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0}
UNIT = 1.5e-15 * 5.5 * 5.5 + 2 * 40e-18 * 11


class Fixed:
    """A generator that draws the same deviation every time."""

    def __init__(self, value):
        self.value = value

    def standard_normal(self):
        return self.value


# NUMBERS
@pytest.mark.parametrize("text, value", [("5.5u", 5.5e-6), ("4.5e-15", 4.5e-15), ("20f", 20e-15),
                                         ("1meg", 1e6), ("2.58u", 2.58e-6), ("1", 1.0), ("-3m", -3e-3)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "x", "u5", "1..2"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(MeasurementError):
        model.spice_number(text)


# KIT LAW
def test_kit_law_at_three_corners():
    """Against ngspice's own AC reading of one 5.71 by 5.69 um cap_cmim at each corner."""
    pdk = os.environ.get("PDK_ROOT", "")
    for setting, temperature, farad in (("typ", 27, 49.64685e-15), ("wcs", -40, 54.507674e-15),
                                        ("bcs", 85, 44.783015e-15)):
        law = model.kit_law(pdk, setting)
        assert model.mim(law, 5.71, 5.69, temperature) == pytest.approx(farad, rel=1e-6)


def test_unknown_cap_setting_fails():
    with pytest.raises(MeasurementError):
        model.kit_law(os.environ.get("PDK_ROOT", ""), "nominal")


# EXTRACTED ARRAY
def test_array_capacitance_folds_every_line():
    values, code_lines = model.array_capacitance(CASE.read_text(), FLAT, 27)
    bridge = 1.5e-15 * 5.71 * 5.69 + 2 * 40e-18 * (5.71 + 5.69)
    assert values["c_bm3"] == pytest.approx(2 * UNIT + 1.5e-15)
    assert values["c_bs"] == pytest.approx(UNIT)
    assert values["c_bl0"] == pytest.approx(UNIT)
    assert values["c_term"] == pytest.approx(UNIT)
    assert values["c_bridge"] == pytest.approx(bridge + 2e-15)
    assert values["c_ref"] == pytest.approx(UNIT)
    assert values["c_top_ref"] == pytest.approx(20e-15)
    assert values["c_ref_bm2"] == pytest.approx(0.2e-15)
    assert values["c_top_bl2"] == pytest.approx(0.1e-15)
    assert values["c_top"] == pytest.approx(30e-15)
    assert values["c_top_lsb"] == pytest.approx(0.01e-15)
    assert values["c_ref_par"] == pytest.approx(7e-15)
    assert values["c_bl1"] == pytest.approx(UNIT)
    assert code_lines == pytest.approx(0.01e-15)


def test_mismatch_follows_the_area_law():
    values, _ = model.array_capacitance(CASE.read_text(), FLAT, 27, Fixed(2.0))
    assert values["c_bs"] == pytest.approx(UNIT * (1 + 0.02 / 5.5))
    assert values["c_bm3"] == pytest.approx(2 * UNIT * (1 + 0.02 / 5.5) + 1.5e-15)


def test_mismatch_repeats_with_its_seed_and_differs_between_seeds():
    text = CASE.read_text()
    first = model.array_capacitance(text, FLAT, 27, np.random.default_rng(3))[0]
    again = model.array_capacitance(text, FLAT, 27, np.random.default_rng(3))[0]
    other = model.array_capacitance(text, FLAT, 27, np.random.default_rng(4))[0]
    assert first == again
    assert first["c_bs"] != other["c_bs"]


def test_unknown_capacitor_fails():
    text = CASE.read_text().replace("X2 top bs", "X2 top vdd")
    with pytest.raises(MeasurementError):
        model.array_capacitance(text, FLAT, 27)


def test_missing_dac_fails():
    with pytest.raises(MeasurementError):
        model.array_capacitance(".subckt other a b\n.ends\n", FLAT, 27)


def test_devices_only_keeps_the_devices():
    text = model.devices_only(CASE.read_text())
    assert "cap_cmim" not in text and "Cw" not in text
    assert "X8 top rst top_stack" in text
    assert ".subckt comparator" in text


# ARRAY SOLUTION
def ideal_values(**changes):
    values = {name: 0.0 for name in model.capacitance_names()}
    for bit, name in enumerate(("c_bm0", "c_bm1", "c_bm2", "c_bm3")):
        values[name] = UNIT * 2 ** bit
    for bit, name in enumerate(("c_bl0", "c_bl1", "c_bl2", "c_bl3")):
        values[name] = UNIT * 2 ** bit
    values.update(c_bs=UNIT, c_term=UNIT, c_bridge=16 / 15 * UNIT, c_ref=16 * UNIT, temperature=300.0)
    values.update(changes)
    return values


def test_gain_and_ktc_of_a_plain_array():
    values = ideal_values(c_bridge=0.0, c_term=UNIT)
    array = model.solve(values)
    assert array["gain"] == pytest.approx(1.0)
    assert array["ktc"] == pytest.approx(math.sqrt(model.BOLTZMANN * 300 * 2 / (16 * UNIT)))


def test_gain_falls_with_top_parasitic():
    array = model.solve(ideal_values(c_bridge=0.0, c_top=16 * UNIT))
    assert array["gain"] == pytest.approx(0.5)


def test_ramp_covers_the_offset():
    start, step, count = model.ramp(1.0, -5.0)
    assert start == pytest.approx(-7 / 256)
    assert start + step * (count - 1) == pytest.approx(1 + 7 / 256)
    assert step <= 1 / 256 / 64


# MODEL AGAINST THE SAME EQUATIONS IN PYTHON
def reference_code(values, vin):
    """Successive approximation on the nodal equations of top, top_lsb and ref, with no noise."""
    nodes = ("top", "top_lsb", "ref")
    short = {"top": "top", "top_lsb": "lsb", "ref": "ref"}
    plates = ("bm3", "bm2", "bm1", "bm0", "bs", "bl3", "bl2", "bl1", "bl0")

    def plate(node, name):
        own = {("top", p) for p in plates[:5]} | {("top_lsb", p) for p in plates[5:]}
        return values[f"c_{name}" if (node, name) in own else f"c_{short[node]}_{name}"]

    couple = np.zeros((3, 3))
    for a, b, name in ((0, 1, "c_bridge"), (0, 2, "c_top_ref"), (1, 2, "c_lsb_ref")):
        couple[a, b] = couple[b, a] = values[name]
    ground = [values["c_top"], values["c_top_lsb"] + values["c_term"], values["c_ref"] + values["c_ref_par"]]
    total = np.array([ground[n] + couple[n].sum() + sum(plate(node, p) for p in plates) for n, node in enumerate(nodes)])
    matrix = np.diag(total) - couple
    held = np.array([values["vcm"], 0.0, values["vcm"]])
    tracked = vin - sum(values.get(f"drop{power}", 0.0) * vin ** power for power in range(4))
    charge = matrix @ held - tracked * np.array([sum(plate(node, p) for p in plates[:5]) for node in nodes])

    code = 0
    for bit in range(7, -1, -1):
        trial = code | 1 << bit
        levels = {p: values["vref"] * ((trial >> (7 - index)) & 1) for index, p in enumerate(plates[:4])}
        levels.update({p: values["vref"] * ((trial >> (3 - index)) & 1) for index, p in enumerate(plates[5:])})
        levels["bs"] = 0.0
        drive = np.array([sum(plate(node, p) * levels[p] for p in plates) for node in nodes])
        voltage = np.linalg.solve(matrix, charge + drive)
        if voltage[0] - voltage[2] + values["offset"] <= 0:
            code = trial
    return code


def test_model_matches_its_equations(tmp_path):
    # Couplings far above the extraction's, so that a wrong sign or index moves codes.
    values = ideal_values(c_top=120e-15, c_top_lsb=30e-15, c_ref_par=90e-15, c_top_ref=60e-15, c_lsb_ref=15e-15,
                          c_bridge=1.3 * UNIT, c_bm2=4.2 * UNIT, c_bl3=7.5 * UNIT, c_top_bl2=8e-15,
                          c_lsb_bm3=6e-15, c_lsb_bs=3e-15, c_ref_bm3=10e-15, c_ref_bs=4e-15, c_ref_bl1=5e-15)
    values.update(temperature=0.0, vref=1.0, vcm=0.5, offset=1.5e-3, noise=0.0, delay=1e-9, half_cycle=500e-9, seed=1,
                  drop0=-0.8e-3, drop1=2.1e-3, drop2=-1.2e-3, drop3=0.9e-3)
    inputs = list(np.linspace(-0.01, 1.01, 97)) + [(code + 0.5) / 256 for code in (2, 19, 136, 253)]
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    _, codes = model.run_model(tmp_path, ROOT, values, inputs)
    expected = [reference_code(values, vin) for vin in inputs]
    assert list(codes) == expected
    assert len(set(expected)) > 50


def test_model_takes_the_input_drop(tmp_path):
    """Plates tracking below vin raise every transition by the drop there."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    values = ideal_values()
    values.update(temperature=0.0, vref=1.0, vcm=0.5, offset=0.0, noise=0.0, delay=1e-9, half_cycle=500e-9, seed=1)
    # A drop of 0.3 LSB at vss rising to 0.7 LSB at vref
    values.update(drop0=0.3 / 256, drop1=0.4 / 256, drop2=0.0, drop3=0.0)
    inputs = [(code + 0.2) / 256 for code in (16, 128, 240)] + [(code + 0.8) / 256 for code in (16, 128, 240)]
    _, codes = model.run_model(tmp_path, ROOT, values, inputs)
    assert list(codes) == [15, 127, 239, 16, 128, 240]
    assert list(codes) == [reference_code(values, vin) for vin in inputs]


# COMPARATOR FIGURES
COMPARATOR_PRINTED = {"threshold_low": 1.0e-3, "threshold_high": 1.2e-3, "decide_rise_ns": 1.1, "decide_fall_ns": 1.3,
                      "second_stage_weight": 0.2, "noise_uv": 425.0}


def comparator_run(monkeypatch, tmp_path, **changes):
    printed = {**COMPARATOR_PRINTED, **changes}
    printed = {name: value for name, value in printed.items() if value is not None}
    decks = []

    def fake(deck, folder, name):
        decks.append(deck)
        return printed

    monkeypatch.setattr(model, "simulate", fake)
    figures = model.comparator_figures(tmp_path, "header.spice", "cells.spice", 0.5, 0.8e-12, 0.81e-12, 0.8e-3)
    return figures, decks[0]


def test_comparator_figures_take_the_printed_estimate(monkeypatch, tmp_path):
    figures, deck = comparator_run(monkeypatch, tmp_path)
    assert figures["threshold"] == pytest.approx(1.1e-3)
    assert figures["delay"] == pytest.approx(1.3e-9)
    assert figures["noise"] == pytest.approx(425e-6)
    figures, _ = comparator_run(monkeypatch, tmp_path, decide_rise_ns=1.4)
    assert figures["delay"] == pytest.approx(1.4e-9)


def test_comparator_deck_caps_its_step_and_includes_the_netlist(monkeypatch, tmp_path):
    _, deck = comparator_run(monkeypatch, tmp_path)
    assert deck.startswith("KOLSAR comparator")
    assert '.include "header.spice"\n.include "cells.spice"\n' in deck
    assert ".tran 0.02n 8n" in deck and "tran 0.02n 21n" in deck
    assert "noise v(xdut.latch_n, xdut.latch_p) vhold_fp" in deck
    assert "cinn inn 0 8.1e-13" in deck


@pytest.mark.parametrize("changes", [{"noise_uv": None}, {"second_stage_weight": None}, {"second_stage_weight": -0.2},
                                     {"second_stage_weight": 1.5}, {"noise_uv": 0.0}, {"threshold_high": 0.04},
                                     {"decide_fall_ns": 0.0}, {"noise_uv": float("nan")}])
def test_comparator_figures_fail_on_bad_output(monkeypatch, tmp_path, changes):
    with pytest.raises(MeasurementError):
        comparator_run(monkeypatch, tmp_path, **changes)


def test_cmp_noise_is_the_model_deck():
    import write_cmp_noise
    text = write_cmp_noise.text()
    assert (ROOT / "benches" / "cmp_noise.sp").read_text() == text
    body = text.split("\n", 2)[2]
    assert ".include" not in body and "{vref/2}" in body and "cinp pin_p 0 0.8p" in body
    assert body == model.COMPARATOR_DECK.split("\n", 1)[1].format(
        includes="", vcm="{vref/2}", pin_p="0.8p", pin_n="0.8p", quarter="0.00082", low=-model.OFFSET_RANGE,
        high=model.OFFSET_RANGE, steps=model.OFFSET_STEPS, step=model.COMPARATOR_STEP)


# INPUT PATH
WEIGHTS = {"bm3": 8.0, "bm2": 4.0, "bm1": 2.0, "bm0": 1.0, "bs": 1.0}


def tracking_printed(drop, levels=None, plates=None):
    """Printed values of a tracking run whose plates sit drop(level) below the source, bm3 twice as far."""
    levels = np.linspace(0, 1, model.TRACK_LEVELS) if levels is None else levels
    printed = {}
    for index, level in enumerate(levels):
        printed[f"level_{index}"] = level
        printed[f"current_{index}"] = (level - 0.5) * 40e-9
        for plate in model.SAMPLED:
            printed[f"{plate}_{index}"] = level - drop(level) * (2 if plate == "bm3" else 1)
    return printed


def test_input_path_weighs_the_plates():
    levels, currents, drops = model.input_path(tracking_printed(lambda level: 20e-6 + 30e-6 * level), WEIGHTS)
    # bm3 carries 8 of 16 units and drops twice as far, so the weighted drop is 1.5 times the others'
    assert drops[0] == pytest.approx(1.5 * 20e-6)
    assert drops[-1] == pytest.approx(1.5 * 50e-6)
    assert currents[0] == pytest.approx(-20e-9) and currents[-1] == pytest.approx(20e-9)


def test_plates_above_the_source_give_a_negative_drop():
    _, _, drops = model.input_path(tracking_printed(lambda level: -10e-6), WEIGHTS)
    assert np.allclose(drops, -15e-6)


def test_tracking_drop_fits_a_cubic(monkeypatch, tmp_path):
    def drop(level):
        return -22e-6 + 134e-6 * level - 167e-6 * level ** 2 + 106e-6 * level ** 3

    monkeypatch.setattr(model, "simulate", lambda deck, folder, name: tracking_printed(drop))
    equal = {plate: 1.0 for plate in model.SAMPLED}
    cubic, least, most, widest = model.tracking_drop(tmp_path, "header.spice", "cells.spice", 1.0, equal)
    # bm3 drops twice as far as the other four, so the mean is 1.2 times the drop
    assert cubic[0] == pytest.approx(1.2 * -22e-6, rel=1e-6) and cubic[3] == pytest.approx(1.2 * 106e-6, rel=1e-6)
    assert least == pytest.approx(-20e-9) and most == pytest.approx(20e-9)
    assert widest == pytest.approx(1.2 * drop(1.0), rel=1e-6)


@pytest.mark.parametrize("change", ["missing", "nan", "falling", "far"])
def test_garbled_tracking_run_fails(change):
    printed = tracking_printed(lambda level: 20e-6)
    if change == "missing":
        del printed["bs_4"]
    elif change == "nan":
        printed["current_2"] = float("nan")
    elif change == "falling":
        printed["level_3"] = 0.9
    else:
        printed["bm0_5"] = printed["level_5"] - 0.05
    with pytest.raises(MeasurementError):
        model.input_path(printed, WEIGHTS)


def test_tracking_deck_holds_the_tracking_state():
    deck = model.tracking_deck("header.spice", "cells.spice", 1.0)
    assert "vsample sample 0 {vdd}" in deck and "vrst rst 0 {vdd}" in deck
    assert "rin vin_source vin 1000" in deck
    assert "\ndc vin_source 0 1 0.125\n" in deck
    assert "let level_8 = v(vin_source)[8]" in deck and "let current_0 = -i(vin_source)[0]" in deck
    assert "print level_8 current_8 bm3_8 bm2_8 bm1_8 bm0_8 bs_8" in deck


# IN-CORE THRESHOLD
@pytest.mark.parametrize("code, high", [(128, {7}), (240, {7, 6, 5, 4}), (1, {0}), (0, set())])
def test_core_deck_sets_the_code(code, high):
    deck = model.core_deck("header.spice", "cells.spice", code)
    for position in range(8):
        level = "{vdd}" if position in high else "0"
        assert f"vd{position} d{position}_source 0 {level}\n" in deck
    assert ".tran 20p 16n 0 20p" in deck and "repeat 9" in deck


def test_core_deck_of_no_code_fails():
    with pytest.raises(MeasurementError):
        model.core_deck("header.spice", "cells.spice", 256)


def core_run(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(model, "simulate", lambda deck, folder, name: printed)
    return model.core_threshold(tmp_path, "header.spice", "cells.spice")


@pytest.mark.parametrize("low, high", [(-0.254e-3, -0.246e-3), (0.100e-3, 0.108e-3)])
def test_core_threshold_is_the_bracket_centre(monkeypatch, tmp_path, low, high):
    assert core_run(monkeypatch, tmp_path, {"core_low": low, "core_high": high}) == pytest.approx((low + high) / 2)


@pytest.mark.parametrize("printed", [{"core_low": -0.3e-3}, {"core_low": 1.992e-3, "core_high": 2e-3},
                                     {"core_low": -2e-3, "core_high": -1.992e-3},
                                     {"core_low": 0.1e-3, "core_high": 0.05e-3},
                                     {"core_low": float("nan"), "core_high": 0.0}])
def test_core_threshold_fails_on_bad_output(monkeypatch, tmp_path, printed):
    with pytest.raises(MeasurementError):
        core_run(monkeypatch, tmp_path, printed)


# PARAMETERS
def fake_parameters(monkeypatch, tmp_path, mismatch, threshold=None):
    values = ideal_values()
    monkeypatch.setattr(model, "kit_law", lambda root, setting: FLAT)
    monkeypatch.setattr(model, "array_capacitance", lambda text, law, temperature, generator=None: (dict(values), 0.0))
    monkeypatch.setattr(model, "device_capacitance", lambda folder, header, netlist: {
        "device_top": 20e-15, "device_lsb": 5e-15, "device_ref": 20e-15, "comparator_top": 10e-15,
        "comparator_ref": 10e-15})
    monkeypatch.setattr(model, "comparator_figures", lambda *args, **kwargs: {
        "threshold": 0.4e-3, "delay": 1.2e-9, "noise": 425e-6})
    monkeypatch.setattr(model, "tracking_drop", lambda *args: (np.array([1e-6, 2e-6, 3e-6, 4e-6]), -2e-9, 1e-9, 10e-6))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = {"folder": tmp_path, "header": "header.spice", "netlist": netlist, "vdd": 1.2, "vref": 1.0,
                "temp": 27.0, "cap": "typ", "pdk_root": "", "seed": 5 if mismatch else None}
    return model.model_parameters(settings, mismatch, threshold)


def test_nominal_parameters_carry_no_noise(monkeypatch, tmp_path):
    values, figures = fake_parameters(monkeypatch, tmp_path, mismatch=False)
    assert values["noise"] == 0.0 and values["temperature"] == 0.0
    assert values["offset"] == pytest.approx(-0.4e-3)
    assert figures["cmp_noise_uv"] == pytest.approx(425.0)
    assert [values[f"drop{power}"] for power in range(4)] == [1e-6, 2e-6, 3e-6, 4e-6]


def test_sampled_parameters_keep_their_noise(monkeypatch, tmp_path):
    values, _ = fake_parameters(monkeypatch, tmp_path, mismatch=True)
    assert values["noise"] == pytest.approx(425e-6)
    assert values["temperature"] == pytest.approx(300.15)


@pytest.mark.parametrize("threshold", [-0.25e-3, 0.1e-3])
def test_threshold_in_the_core_replaces_the_comparators_own(monkeypatch, tmp_path, threshold):
    values, figures = fake_parameters(monkeypatch, tmp_path, mismatch=False, threshold=threshold)
    assert values["offset"] == pytest.approx(-threshold)
    assert figures["model_threshold_mv"] == pytest.approx(threshold * 1e3)
    assert figures["cmp_offset_mv"] == pytest.approx(0.4)
