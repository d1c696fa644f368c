import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_power  # noqa: E402
import ngspice_run  # noqa: E402
import write_adc_decks  # noqa: E402
from ngspice_run import MeasurementError  # noqa: E402

DIVIDER = """divider of known ratio
v1 a 0 1.2
r1 a b 3k
r2 b 0 1k
.control
op
let ratio = v(b)/v(a)
print ratio
.endc
.end
"""


def test_failure_reads_the_log():
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 2.50095e-06\nrun simulation(s) aborted\n"
    assert ngspice_run.failure(stopped, 0) == "Timestep too small"
    assert ngspice_run.failure("Error: no such vector vdd_current\n", 0).startswith("Error")
    assert ngspice_run.failure("No. of Data Rows : 3310\n", 1) == "exit status 1"
    assert ngspice_run.failure("No. of Data Rows : 3310\n", 0) == ""


def test_printed_values_keep_the_last_of_each_name():
    values = ngspice_run.printed_values("a = 1\nb = 2.5e-3\na = 3\nc = none\nnoise_total = 1e-4 V\n")
    assert values == {"a": 3.0, "b": 2.5e-3}


def test_needed_fails_on_a_missing_or_infinite_value():
    assert ngspice_run.needed({"a": 1.0, "b": 2.0}, ["b", "a"], "run") == [2.0, 1.0]
    with pytest.raises(MeasurementError):
        ngspice_run.needed({"a": 1.0}, ["a", "b"], "run")
    with pytest.raises(MeasurementError):
        ngspice_run.needed({"a": float("nan")}, ["a"], "run")


def test_run_deck_reads_a_divider(tmp_path):
    values = ngspice_run.printed_values(ngspice_run.run_deck(DIVIDER, tmp_path, "divider"))
    assert values["ratio"] == pytest.approx(0.25, rel=1e-6)
    assert (tmp_path / "divider.sp").is_file() and (tmp_path / "divider.log").is_file()


def test_run_deck_fails_on_an_error(tmp_path):
    with pytest.raises(MeasurementError, match="broken"):
        ngspice_run.run_deck(DIVIDER.replace("r2 b 0 1k", "r2 b 0 nomodel_here xyz"), tmp_path, "broken")


def test_run_files_replace_each_include_once():
    deck = write_adc_decks.adc_wake(136, "adc_wake_136.txt")
    replaced = write_adc_decks.with_run_files(deck, "/run/header.sp", "/kit/cells.spice", "/run/cells.spice", "/root")
    assert "$ROOT" not in replaced
    assert '.include "/run/header.sp"' in replaced and '.include "sar_logic_cosim.spice"' in replaced
    with pytest.raises(MeasurementError):
        write_adc_decks.with_run_files(deck.replace(".include $ROOT/benches/sar_logic_cosim.spice", ""),
                                       "h", "k", "n", "/root")


def test_cosim_include_links_the_model(tmp_path):
    root = Path(__file__).resolve().parents[1]
    fake_root = tmp_path / "root"
    (fake_root / "benches").mkdir(parents=True)
    (fake_root / "build/rtl").mkdir(parents=True)
    (fake_root / "benches/sar_logic_cosim.spice").write_text((root / "benches/sar_logic_cosim.spice").read_text())
    (fake_root / write_adc_decks.COSIM_MODEL).write_text("vvp")
    folder = tmp_path / "run"
    folder.mkdir()
    write_adc_decks.cosim_include(fake_root, folder)
    assert '"./sar_logic_cosim.vvp"' in (folder / "sar_logic_cosim.spice").read_text()
    assert (folder / "sar_logic_cosim.vvp").read_text() == "vvp"
    (fake_root / "benches/sar_logic_cosim.spice").write_text("* no model line\n")
    with pytest.raises(MeasurementError):
        write_adc_decks.cosim_include(fake_root, folder)


def test_adc_dc_parts_keep_the_codes_in_order():
    parts = write_adc_decks.adc_dc_parts()
    assert [code for codes in parts for code in codes] == write_adc_decks.CODES
    assert [len(codes) for codes in parts] == [4, 4, 4, 4]
    with pytest.raises(ValueError):
        write_adc_decks.adc_dc_parts(parts=3)


def test_adc_dc_deck_converts_its_codes_in_order():
    deck = write_adc_decks.adc_dc([35, 52, 69], "part.txt")
    source = next(line for line in deck.splitlines() if line.startswith("vin "))
    assert source.index("35.5*vref") < source.index("52.5*vref") < source.index("69.5*vref")
    assert "wrdata part.txt" in deck
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(write_adc_decks.WAKE + write_adc_decks.SAMPLE_DELAY + 2 * 10e-6 + 9.5e-6)


def test_adc_wake_deck_wakes_once_for_its_code():
    deck = write_adc_decks.adc_wake(253, "wake.txt", sleep=4e-6)
    enable = next(line for line in deck.splitlines() if line.startswith("ven "))
    assert enable == "ven en_source 0 pwl(0 0 4e-06 0 4.002e-06 {vdd})"
    assert "vin vin_source 0 {253.5*vref/256}" in deck
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(4e-6 + write_adc_decks.SAMPLE_DELAY + 9.5e-6)


# TABLE PRECISION
def tables_without_digits(deck):
    """wrdata lines of a deck that no earlier line of their control block gives the table's digits."""
    missing, digits = [], False
    for line in deck.splitlines():
        if line.strip().lower() == ".control":
            digits = False
        elif line.strip() == write_adc_decks.TABLE_DIGITS:
            digits = True
        elif line.startswith("wrdata") and not digits:
            missing.append(line)
    return missing


def test_digits_check_sees_a_table_without_them():
    assert tables_without_digits(".control\nrun\nwrdata a.txt v(a)\n.endc\n") == ["wrdata a.txt v(a)"]


def written_decks():
    root = Path(__file__).resolve().parents[1]
    decks = {"adc_dc": write_adc_decks.adc_dc([35, 52], "part.txt"),
             "adc_wake": write_adc_decks.adc_wake(19, "wake.txt"),
             "adc_power core": adc_power.core_deck("header.spice", "cells.spice", "netlist.spice", root)}
    for setting in adc_power.LOGIC_SETTINGS:
        decks[f"adc_power logic {setting}"] = adc_power.logic_deck("header.spice", "cells.spice", "netlist.spice",
                                                                   root, "pwl(0 0 1u 0)", setting)
    for path in sorted((root / "benches").glob("*.sp")):
        decks[path.name] = path.read_text()
    return decks


@pytest.mark.parametrize("name", sorted(written_decks()))
def test_every_table_is_written_with_enough_digits(name):
    assert tables_without_digits(written_decks()[name]) == []


def test_the_converter_decks_write_tables():
    decks = written_decks()
    assert all("wrdata" in decks[name] for name in decks if name.startswith(("adc_dc", "adc_wake", "adc_power")))
