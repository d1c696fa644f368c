import itertools
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import core_thresholds  # noqa: E402
import thresholds  # noqa: E402
from thresholds import MeasurementError  # noqa: E402

LSB = 1.0 / 256


def staircase(state, theta, attenuation=0.84, static=0.5e-3, gain=2.5, curvature=0.0, offsets=thresholds.OFFSETS):
    """Decision rows of one state whose first stage is balanced at residue theta."""
    rows = []
    for offset in offsets:
        vin = (state + offset) * LSB
        residue = static - attenuation * offset * LSB
        differential = gain * (residue - theta) + curvature * (residue - theta) ** 2
        rows.append({"state": state, "vin": vin, "residue": residue, "decided": int(residue > theta),
                     "differential": differential})
    return rows


def spread_of(text, vref=1.0):
    return thresholds.kick_spread(thresholds.by_state(thresholds.read_decisions(text)), vref)


def log_text(rows, finished=True):
    lines = [f"decision {row['state']} {row['vin']:.9g} {row['residue']:.9g} {row['decided']} {row['differential']:.9g}"
             for row in rows]
    if finished:
        lines.append("decisions done")
    return "\n".join(["ngspice output"] + lines) + "\n"


# WALK AND DECK
@pytest.mark.parametrize("trial, codes", [(128, [128]), (16, [128, 64, 32, 16]), (240, [128, 192, 224, 240]),
                                          (254, [128, 192, 224, 240, 248, 252, 254]), (192, [128, 192]),
                                          (1, [128, 64, 32, 16, 8, 4, 2, 1])])
def test_walk(trial, codes):
    assert thresholds.walk(trial) == codes


@pytest.mark.parametrize("trial", [0, 256, -4])
def test_walk_of_no_trial_fails(trial):
    with pytest.raises(MeasurementError):
        thresholds.walk(trial)


def test_schedule_keeps_the_cycle_timing():
    conversions, stop = thresholds.schedule((128, 254), (0.0, 0.5))
    assert [item["state"] for item in conversions] == [128, 128, 128, 254, 254]
    assert [item["warming"] for item in conversions] == [True] + [False] * 4
    last = conversions[-1]
    assert len(last["edges"]) == 7
    assert np.diff(last["edges"]) == pytest.approx([1e-6] * 6)
    assert last["edges"][0] - last["start"] == pytest.approx(2e-6)
    assert stop == pytest.approx(last["edges"][-1] + 1e-6)
    assert conversions[2]["lsb"] == pytest.approx(128.5)


def test_deck_steps_finely_at_the_deciding_edges_and_coarsely_at_the_walks():
    text = thresholds.deck("KOLSAR test", (16, 128), (0.0, 0.5))
    starts = [float(value) for value in re.findall(r"^vbreak\d+ \S+ 0 pulse\(0 1 ([\d.]+)n", text, re.M)]
    conversions, _ = thresholds.schedule((16, 128), (0.0, 0.5))
    assert starts == pytest.approx([(item["edges"][-1] - thresholds.LEAD) * 1e9 for item in conversions[1:]])
    walks = [float(value) for value in re.findall(r"^vwalk\d+ \S+ 0 pulse\(0 1 ([\d.]+)n \{walk_step\}", text, re.M)]
    expected = [edge for item in conversions for edge in item["edges"] if item["warming"] or edge != item["edges"][-1]]
    assert walks == pytest.approx([(edge - thresholds.LEAD) * 1e9 for edge in expected])
    assert len(walks) == 10
    assert ".param walk_step=100p" in text


def test_deck_sets_the_walked_code():
    conversions, _ = thresholds.schedule((16,), (0.0,))
    changes = thresholds.levels(conversions)
    conversions = conversions[1:]

    def code_at(instant):
        code = 0
        for position in range(8):
            levels = [level for time, level in changes[f"d{position}"] if time <= instant]
            code |= (levels[-1] if levels else 0) << position
        return code

    assert [code_at(edge) for edge in conversions[0]["edges"]] == [128, 64, 32, 16]
    assert code_at(conversions[0]["edges"][-1] + 0.6e-6) == 0


def first_points(text):
    """Each control source's points up to its first change, as (time, level) pairs, from a staircase deck."""
    found = {}
    for line in thresholds.LINES:
        match = re.search(rf"^v{line} {line}_source 0 pwl\(0 (\S+)(?: ([\d.]+)u (\S+) ([\d.]+)u (\S+))?", text, re.M)
        assert match, line
        found[line] = [(0.0, match.group(1))]
        if match.group(2) and match.group(3) != match.group(5):
            found[line].append((float(match.group(4)) * 1e-6, match.group(5)))
    return found


def test_staircase_starts_tracking():
    text = thresholds.deck("KOLSAR test", (240, 16))
    conversions, _ = thresholds.schedule((240, 16), thresholds.OFFSETS)
    warming = conversions[0]
    points = first_points(text)
    assert points["rst"] == [(0.0, "{vdd}"), (pytest.approx(warming["start"] + thresholds.TRACK + thresholds.EDGE), "0")]
    assert points["sample"] == [(0.0, "{vdd}"), (pytest.approx(warming["first"] + thresholds.EDGE), "0")]
    for line in set(thresholds.LINES) - {"rst", "sample"}:
        assert points[line][0] == (0.0, "0")


def test_a_staircase_starts_at_a_high_trial_and_tracking():
    high = [group for group in core_thresholds.GROUPS if group[0] >= 224]
    assert high
    points = first_points(thresholds.deck("KOLSAR test", high[0]))
    assert points["rst"][0] == points["sample"][0] == (0.0, "{vdd}")


# THRESHOLD OF ONE STATE
@pytest.mark.parametrize("theta", [-0.376e-3, 0.2e-3, 0.61e-3])
def test_threshold_of_a_known_state(theta):
    result = thresholds.threshold(staircase(128, theta))
    assert result["theta"] == pytest.approx(theta, abs=1e-9)
    assert result["attenuation"] == pytest.approx(0.84)
    assert result["conflicts"] == 0
    # residue = static - a (vin - state LSB), so it reaches theta at state LSB + (static - theta) / a
    assert result["transition"] == pytest.approx(128 * LSB + (0.5e-3 - theta) / 0.84, abs=1e-9)


def test_threshold_interpolates_only_between_the_bracketing_residues():
    rows = staircase(128, 0.1e-3, curvature=-93.0)
    result = thresholds.threshold(rows)
    assert result["theta"] == pytest.approx(0.1e-3, abs=10e-6)


def test_threshold_with_the_differential_the_wrong_way_fails():
    rows = staircase(128, 0.1e-3, gain=-2.5)
    with pytest.raises(MeasurementError):
        thresholds.threshold(rows)


def test_threshold_outside_the_staircase_fails():
    with pytest.raises(MeasurementError):
        thresholds.threshold(staircase(128, 3e-3))


def test_decision_near_the_threshold_moves_it():
    rows = staircase(128, -0.31e-3)
    rows[2]["decided"] = 1    # residue -0.32 mV, 10 uV below the differential's zero
    result = thresholds.threshold(rows)
    assert result["conflicts"] == 0
    assert result["theta"] == pytest.approx(rows[2]["residue"], abs=1e-12)


def test_decision_far_from_the_threshold_conflicts():
    rows = staircase(128, -0.25e-3)
    rows[2]["decided"] = 1    # residue -0.32 mV, 70 uV below the differential's zero
    assert thresholds.threshold(rows)["conflicts"] == 1
    rows = staircase(128, 0.43e-3)
    rows[1]["decided"] = 0    # residue +0.5 mV, 70 uV above
    assert thresholds.threshold(rows)["conflicts"] == 1


def test_decisions_out_of_order_fail():
    rows = staircase(128, 0.1e-3)
    rows[0]["decided"] = 0
    with pytest.raises(MeasurementError):
        thresholds.threshold(rows)


def test_threshold_of_two_decisions_fails():
    with pytest.raises(MeasurementError):
        thresholds.threshold(staircase(128, 0.1e-3)[:2])


# SPREAD
@pytest.mark.parametrize("order", list(itertools.permutations([-0.2e-3, 0.1e-3, 0.3e-3, 0.5e-3]))[:6])
def test_spread_in_both_orders(order):
    rows = [row for state, theta in zip(thresholds.STATES, order) for row in staircase(state, theta)]
    printed = spread_of(log_text(rows))
    assert printed["spread_lsb"] == pytest.approx(0.7e-3 / (0.84 * LSB), rel=1e-6)
    for state, theta in zip(thresholds.STATES, order):
        assert printed[f"theta_{state}_mv"] == pytest.approx(theta * 1e3, abs=1e-5)


def test_spread_of_a_missing_state_fails():
    rows = [row for state in thresholds.STATES[:3] for row in staircase(state, 0.0)]
    with pytest.raises(MeasurementError):
        spread_of(log_text(rows))


def test_spread_with_a_decision_against_the_threshold_fails():
    rows = [row for state in thresholds.STATES for row in staircase(state, 0.0)]
    rows[5]["decided"] = 1 - rows[5]["decided"]
    with pytest.raises(MeasurementError):
        spread_of(log_text(rows))


def test_unfinished_run_fails():
    rows = [row for state in thresholds.STATES for row in staircase(state, 0.0)]
    with pytest.raises(MeasurementError):
        spread_of(log_text(rows, finished=False))


@pytest.mark.parametrize("line", ["decision 128 0.5 0.001 1", "decision 128 0.5 nan 1 0.002",
                                  "decision 128 0.5 0.001 yes 0.002"])
def test_garbled_decision_fails(line):
    with pytest.raises(MeasurementError):
        thresholds.read_decisions(line + "\ndecisions done\n")


def test_bench_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert core_thresholds.main() == 1
    assert "environment" in capsys.readouterr().err


def test_staircase_covers_the_carries_and_the_spread_states():
    groups = [state for group in core_thresholds.GROUPS for state in group]
    assert sorted(groups) == list(core_thresholds.STATES)
    assert set(core_thresholds.CARRIES) <= set(core_thresholds.STATES)
    assert set(thresholds.STATES) <= set(core_thresholds.STATES)
    assert list(core_thresholds.STATES) == sorted(set(core_thresholds.STATES))


# CORE THRESHOLDS
def test_model_step_between_levels():
    levels = np.arange(10) * 0.1
    codes = np.array([15, 15, 15, 15, 16, 16, 16, 17, 17, 17])
    assert core_thresholds.model_step(codes, 16, levels) == pytest.approx(0.35)


@pytest.mark.parametrize("codes", [[15] * 10, [16] * 10, [15, 15, 16, 16, 15, 16, 16, 16, 16, 16]])
def test_model_step_without_one_crossing_fails(codes):
    with pytest.raises(MeasurementError):
        core_thresholds.model_step(np.array(codes), 16, np.arange(10) * 0.1)


@pytest.mark.parametrize("failure", ["doAnalyses: TRAN:  Timestep too small; time = 5.25e-05", "run simulation(s) aborted",
                                     "Error: measure  top_before  find(AT) : out of interval",
                                     " meas tran released when common=0.66 fall=1 from=1.17e-04 failed!"])
def test_aborted_run_fails(failure):
    rows = [row for state in thresholds.STATES for row in staircase(state, 0.0)]
    with pytest.raises(MeasurementError):
        spread_of(failure + "\n" + log_text(rows))
