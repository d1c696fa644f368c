import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linearity  # noqa: E402
from linearity import MeasurementError  # noqa: E402

LEVELS = 256
HITS = 100


# TRANSFERS
# Levels are in LSB with vref = 256, so one LSB is 1. Transition k is where code k begins.
def ideal_transitions():
    return np.arange(1, LEVELS, dtype=float)


def ramp(hits=HITS, margin=2):
    """Samples spaced 1/hits apart, none on an integer level, from -margin to 256 + margin."""
    count = (LEVELS + 2 * margin) * hits
    start = -margin + 0.5 / hits
    return start, 1 / hits, start + np.arange(count) / hits


def quantise(levels, transitions):
    return np.searchsorted(transitions, levels, side="right")


def density(transitions, hits=HITS):
    start, step, levels = ramp(hits)
    return linearity.code_density(quantise(levels, transitions), start, step, vref=LEVELS)


def sine(amplitude, cycles=401, length=4096, centre=128.0):
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


# CODE DENSITY
def test_ideal_quantiser_has_no_dnl_or_inl():
    result = density(ideal_transitions())
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["hits"] == HITS


def test_missing_code_reads_minus_one():
    transitions = ideal_transitions()
    transitions[100] = transitions[99]      # code 100 closes, code 101 takes its width
    result = density(transitions)
    assert result["dnl"][100 - 1] == pytest.approx(-1)
    assert result["dnl"][101 - 1] == pytest.approx(1)
    assert result["dnl_lsb"] == pytest.approx(1)


def test_code_twice_as_wide_reads_plus_one():
    transitions = ideal_transitions()
    transitions[49] -= 0.5                  # code 50 from 49.5
    transitions[50] += 0.5                  # to 51.5
    result = density(transitions)
    assert result["dnl"][50 - 1] == pytest.approx(1)
    assert result["dnl"][49 - 1] == pytest.approx(-0.5)
    assert result["dnl"][51 - 1] == pytest.approx(-0.5)
    assert result["dnl_worst"] == pytest.approx(1)


@pytest.mark.parametrize("widths, expected", [
    ([1.3, 0.3, 1.4], -0.7),                # negative extreme between two positive ones
    ([0.6, 1.7, 0.7], 0.7),                 # positive extreme between two negative ones
    ([1.4, 1.0, 0.3], -0.7),                # positive first, negative extreme later
    ([0.6, 1.0, 1.7], 0.7),                 # negative first, positive extreme later
])
def test_worst_dnl_in_both_orders(widths, expected):
    transitions = ideal_transitions()
    edge = transitions[29]
    for offset, width in enumerate(widths):
        edge += width
        transitions[30 + offset] = edge
    result = density(transitions)
    assert result["dnl_worst"] == pytest.approx(expected)
    assert result["dnl_lsb"] == pytest.approx(abs(expected))


@pytest.mark.parametrize("values, expected", [([0.2, -0.5, 0.4], -0.5), ([-0.2, 0.5, -0.4], 0.5),
                                              ([0.5, -0.2], 0.5), ([-0.5, 0.2], -0.5)])
def test_worst_keeps_the_sign(values, expected):
    assert linearity.worst(values) == expected


@pytest.mark.parametrize("bow", [0.6, -0.45])
def test_endpoint_inl_of_a_bowed_transfer(bow):
    transitions = ideal_transitions()
    k = np.arange(1, LEVELS)
    transitions += bow * 4 * (k - 1) * (255 - k) / 254 ** 2
    result = density(transitions, hits=1000)
    assert result["inl_worst"] == pytest.approx(bow, abs=0.005)
    assert result["inl"][128 - 1] == pytest.approx(bow, abs=0.005)
    assert result["inl"][64 - 1] == pytest.approx(bow * 4 * 63 * 191 / 254 ** 2, abs=0.005)


def test_offset_and_gain_error_with_their_signs():
    result = density(ideal_transitions() * 1.01 + 0.3)
    assert result["offset_lsb"] == pytest.approx(0.31, abs=0.01)
    assert result["gain_error_lsb"] == pytest.approx(2.54, abs=0.01)


def test_ramp_must_pass_both_ends():
    start, step, levels = ramp()
    codes = quantise(levels, ideal_transitions() + 3)   # never reaches code 255
    with pytest.raises(MeasurementError):
        linearity.code_density(codes, start, step, vref=LEVELS)


def test_too_few_hits_fail():
    start, step, levels = ramp(hits=20)
    with pytest.raises(MeasurementError):
        linearity.code_density(quantise(levels, ideal_transitions()), start, step, vref=LEVELS)


@pytest.mark.parametrize("codes", [[], np.array([1.5, 2.5]), [0, 256], [-1, 3]])
def test_bad_codes_fail(codes):
    with pytest.raises(MeasurementError):
        linearity.code_density(codes, 0.0, 1.0, vref=LEVELS)


# SINE
def test_ideal_quantiser_sndr():
    codes = np.clip(np.floor(sine(128 * (1 - 1e-9))), 0, LEVELS - 1)
    sndr = linearity.sndr(codes, 401)
    assert sndr == pytest.approx(6.02 * 8 + 1.76, abs=0.1)
    assert linearity.enob(sndr) == pytest.approx(8, abs=0.02)


@pytest.mark.parametrize("ratio_db", [40.0, 25.0])
def test_known_distortion_tone(ratio_db):
    samples = sine(100.0) + 100.0 * 10 ** (-ratio_db / 20) * np.sin(2 * np.pi * 3 * 401 * np.arange(4096) / 4096)
    assert linearity.sndr(samples, 401) == pytest.approx(ratio_db, abs=1e-6)


def test_tone_at_nyquist_counts_once():
    length = 4096
    samples = sine(100.0) + 1.0 * np.cos(np.pi * np.arange(length))
    # A cosine at Nyquist of amplitude 1 has power 1, against 100**2 / 2 for the sine.
    assert linearity.sndr(samples, 401) == pytest.approx(10 * math.log10(5000), abs=1e-6)


@pytest.mark.parametrize("samples, cycles", [
    (np.zeros(0), 401),
    (sine(100.0)[:32], 3),
    (sine(100.0), 400),                     # not coherent with 4096
    (sine(100.0), 2048),
    (np.append(sine(100.0)[:-1], np.nan), 401),
])
def test_bad_sine_records_fail(samples, cycles):
    with pytest.raises(MeasurementError):
        linearity.sndr(samples, cycles)


def test_wrong_signal_bin_fails():
    with pytest.raises(MeasurementError):
        linearity.sndr(sine(100.0, cycles=409), 401)


def test_coherent_cycles():
    assert linearity.coherent_cycles(4096, 400) == 401
    assert linearity.coherent_cycles(4096, 401) == 401
    assert linearity.coherent_cycles(1000, 4) == 7
    with pytest.raises(MeasurementError):
        linearity.coherent_cycles(64, 40)


# RECORDS
def test_record_is_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("11000.000 2\n21000.000 255\n")
    times, codes = linearity.read_record(path, 2)
    assert list(codes) == [2, 255]
    assert times[1] - times[0] == pytest.approx(10e-6)


@pytest.mark.parametrize("text", ["", "11000.000 2\n", "11000.000 2\n21000.000\n", "11000.000 2\n21000.000 x\n",
                                  "11000.000 2\n21000.000 3 4\n"])
def test_bad_records_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        linearity.read_record(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        linearity.read_record(tmp_path / "none.txt", 2)
