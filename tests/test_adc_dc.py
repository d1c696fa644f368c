import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_dc  # noqa: E402
import adc_wake  # noqa: E402
import write_adc_decks  # noqa: E402
from ngspice_run import MeasurementError  # noqa: E402


def test_main_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert adc_dc.main() == 1
    assert "environment" in capsys.readouterr().err


def test_adc_wake_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert adc_wake.main() == 1
    assert "environment" in capsys.readouterr().err


# CODE TABLE
def bench_log(drop=None):
    lines = ["code_error_lsb = 1", "conversions = 16"]
    for number, code in enumerate(write_adc_decks.CODES):
        lines += [f"code_{number:02d} = {code + (number == 3)}", f"ideal_{number:02d} = {code}",
                  f"model_code_{number:02d} = {code - (number == 15)}"]
    return "\n".join(line for line in lines if not line.startswith(f"{drop} ")) + "\n"


def test_code_table_lists_every_input_in_order():
    lines = adc_dc.code_table(bench_log())
    assert len(lines) == 17
    assert lines[1].split() == ["2.5", "2", "2", "2"]
    assert lines[4].split() == ["52.5", "52", "53", "52"]
    assert lines[16].split() == ["253.5", "253", "253", "252"]


@pytest.mark.parametrize("drop", ["code_15", "model_code_00", "ideal_07"])
def test_code_table_without_a_code_fails(drop):
    with pytest.raises(MeasurementError, match=drop):
        adc_dc.code_table(bench_log(drop))


def test_code_table_with_a_garbled_code_fails():
    with pytest.raises(MeasurementError, match="model_code_04"):
        adc_dc.code_table(bench_log().replace("model_code_04 = 69", "model_code_04 = 6 9"))


def test_codes_of_a_missing_log_fail(tmp_path, capsys):
    assert adc_dc.main(["--codes", str(tmp_path / "command.log")]) == 1
    assert "command.log" in capsys.readouterr().err


def test_codes_print_from_a_log(tmp_path, capsys):
    (tmp_path / "command.log").write_text(bench_log())
    assert adc_dc.main(["--codes", str(tmp_path / "command.log")]) == 0
    assert capsys.readouterr().out.splitlines()[16].split() == ["253.5", "253", "253", "252"]
