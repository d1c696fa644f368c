import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
from linearity import MeasurementError  # noqa: E402


def test_figures_are_read_once_each(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_uw = 2.144\nnot a figure\ncode = 136\nsmall = -1.5e-3\n")
    assert datasheet.read_figures(log) == {"power_uw": 2.144, "code": 136.0, "small": -1.5e-3}


def test_repeated_or_missing_figures_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_uw = 2.1\npower_uw = 2.2\n")
    with pytest.raises(MeasurementError):
        datasheet.read_figures(log)
    log.write_text("nothing here\n")
    with pytest.raises(MeasurementError):
        datasheet.read_figures(log)
    with pytest.raises(MeasurementError):
        datasheet.read_figures(tmp_path / "absent.log")


def power_figures(**changes):
    figures = {name: 0.1 for name in datasheet.POWER_PARTS}
    figures["power_logic_uw"] = 1.0
    figures.update(changes)
    figures.setdefault("power_uw", sum(value for name, value in figures.items() if name in datasheet.POWER_PARTS))
    return figures


def test_power_plot_needs_parts_that_add_up(tmp_path):
    datasheet.power_plot(power_figures(), tmp_path / "power.png")
    assert (tmp_path / "power.png").stat().st_size > 0
    with pytest.raises(MeasurementError):
        datasheet.power_plot(power_figures(power_uw=2.0), tmp_path / "power.png")
    figures = power_figures()
    del figures["power_vdd_cmp_uw"]
    with pytest.raises(MeasurementError):
        datasheet.power_plot(figures, tmp_path / "power.png")


def model_folder(tmp_path, printed_dnl, name="typical_sample_1"):
    """An ideal 8-bit ramp of 70 hits a code and a sine after it."""
    folder = tmp_path / name
    folder.mkdir()
    step = 1 / 256 / 70
    ramp = -2 / 256 + step * np.arange(int(260 * 70))
    sine = 0.5 + 0.48 * np.sin(2 * np.pi * 401 * np.arange(datasheet.SINE_SAMPLES) / datasheet.SINE_SAMPLES)
    levels = np.concatenate((ramp, sine))
    codes = np.clip(np.floor(levels * 256), 0, 255).astype(int)
    (folder / "model_inputs.txt").write_text("".join(f"{value:.12e}\n" for value in levels))
    (folder / "model_codes.txt").write_text("".join(f"{10000 * index} {code}\n" for index, code in enumerate(codes)))
    (folder / "command.log").write_text(f"dnl_lsb = {printed_dnl}\ninl_lsb = 0\nsndr_db = 49.9\n"
                                        "hits_per_code = 70\nsine_cycles = 401\n")
    return folder


def test_model_sample_recomputes_the_printed_linearity(tmp_path):
    sample = datasheet.model_sample(model_folder(tmp_path, 0.0))
    assert sample["linearity"]["dnl_lsb"] == pytest.approx(0.0, abs=0.02)
    assert sample["sine"].size == datasheet.SINE_SAMPLES


def test_model_sample_against_another_printed_figure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.model_sample(model_folder(tmp_path, 0.3))


def test_empty_model_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.model_samples(tmp_path)


def test_model_samples_keep_to_their_corner(tmp_path):
    model_folder(tmp_path, 0.0)
    assert len(datasheet.model_samples(tmp_path, "typical")) == 1
    with pytest.raises(MeasurementError):
        datasheet.model_samples(tmp_path, "slow_cold")


def test_nominal_model_run_is_no_sample(tmp_path):
    model_folder(tmp_path, 0.0, name="typical")
    with pytest.raises(MeasurementError):
        datasheet.model_samples(tmp_path, "typical")
    model_folder(tmp_path, 0.0)
    assert [sample["name"] for sample in datasheet.model_samples(tmp_path, "typical")] == ["typical_sample_1"]
