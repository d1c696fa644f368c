import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversions  # noqa: E402
import write_adc_decks  # noqa: E402

VDD = 1.2


def waveform(path, codes, vins, vref=1.0, period=10e-6, names=None):
    """Write a wrdata-like table: one sampling instant and one done a conversion."""
    names = names or ["time", "v(rst)", "v(done)", "v(en)", "v(vin_source)", "v(vref_source)"] + [
        f"v(dout{bit})" for bit in range(8)]
    rows = []
    step = period / 100
    for index in range(len(codes) * 100 + 100):
        t = index * step
        conversion = int(t // period)
        phase = t - conversion * period
        rst = VDD if phase < 1.5e-6 else 0.0
        done = VDD if conversion >= 1 and phase < 1e-6 else 0.0
        shown = codes[conversion - 1] if 1 <= conversion <= len(codes) else 0
        vin = vins[min(conversion, len(vins) - 1)]
        values = {"time": t, "v(rst)": rst, "v(done)": done, "v(en)": VDD if t > 0 else 0.0,
                  "v(vin_source)": vin, "v(vref_source)": vref}
        for bit in range(8):
            values[f"v(dout{bit})"] = VDD * ((shown >> bit) & 1)
        rows.append(" ".join(f"{values.get(name, 0.0):.9g}" for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_ideal_code_known_values():
    assert conversions.ideal_code(0.5, 1.0) == 128
    assert conversions.ideal_code((19 + 0.5) / 256, 1.0) == 19
    assert conversions.ideal_code(0.5, 0.5) == 255
    assert conversions.ideal_code(-0.1, 1.0) == 0


def test_codes_read_with_bit_order(tmp_path):
    codes = [1, 128, 19]
    vins = [(code + 0.5) / 256 for code in codes]
    table = conversions.read_table(waveform(tmp_path / "w.txt", codes, vins))
    printed = conversions.figures(table, VDD, expected=3)
    assert [printed[f"code_{n:02d}"] for n in range(3)] == codes
    assert printed["code_error_lsb"] == 0


def test_vref_factor_of_two_is_seen(tmp_path):
    codes = [64]
    table = conversions.read_table(waveform(tmp_path / "w.txt", codes, [64.5 / 256], vref=0.5))
    assert conversions.figures(table, VDD)["code_error_lsb"] == 65


@pytest.mark.parametrize("codes", [[20, 137], [137, 20]])
def test_worst_error_in_both_orders(tmp_path, codes):
    vins = [19.5 / 256, 136.5 / 256] if codes[0] == 20 else [136.5 / 256, 19.5 / 256]
    table = conversions.read_table(waveform(tmp_path / "w.txt", codes, vins))
    assert conversions.figures(table, VDD)["code_error_lsb"] == 1


def test_unequal_errors_in_both_orders(tmp_path):
    for codes, vins in (([22, 136], [19.5 / 256, 136.5 / 256]), ([136, 22], [136.5 / 256, 19.5 / 256])):
        table = conversions.read_table(waveform(tmp_path / "w.txt", codes, vins))
        assert conversions.figures(table, VDD)["code_error_lsb"] == 3


def test_wake_time(tmp_path):
    table = conversions.read_table(waveform(tmp_path / "w.txt", [5], [5.5 / 256]))
    assert math.isclose(conversions.figures(table, VDD, wake=True)["wake_us"], 10.0, rel_tol=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(conversions.MeasurementError):
        conversions.read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = waveform(tmp_path / "w.txt", [3], [3.5 / 256])
    text = path.read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[2], "nan?", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(conversions.MeasurementError):
        conversions.read_table(path)


def test_missing_column_fails(tmp_path):
    names = ["time", "v(rst)", "v(done)", "v(vin_source)", "v(vref_source)"] + [f"v(dout{b})" for b in range(7)]
    table = conversions.read_table(waveform(tmp_path / "w.txt", [3], [3.5 / 256], names=names))
    with pytest.raises(conversions.MeasurementError):
        conversions.figures(table, VDD)


def test_expected_count_enforced(tmp_path):
    table = conversions.read_table(waveform(tmp_path / "w.txt", [3, 4], [3.5 / 256, 4.5 / 256]))
    with pytest.raises(conversions.MeasurementError):
        conversions.figures(table, VDD, expected=16)


def test_bit_at_mid_supply_is_no_code(tmp_path):
    path = waveform(tmp_path / "w.txt", [3], [3.5 / 256])
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(dout0)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = str(0.5 * VDD)
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(conversions.MeasurementError):
        conversions.figures(conversions.read_table(path), VDD)


def test_command_fails_without_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert conversions.main(["conversions.py", str(tmp_path / "absent.txt")]) == 1


def test_vcm_at_sampling_instants(tmp_path):
    names = ["time", "v(rst)", "v(done)", "v(en)", "v(vin_source)", "v(vref_source)", "v(vcm)"] + [
        f"v(dout{bit})" for bit in range(8)]
    path = waveform(tmp_path / "w.txt", [3, 4], [3.5 / 256, 4.5 / 256], names=names)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    column = names.index("v(vcm)")
    for row in rows:
        row[column] = f"{0.4 + 0.01 * float(row[0]) * 1e6:.9g}"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    printed = conversions.figures(conversions.read_table(path), VDD, wake=True)
    assert math.isclose(printed["vcm_sample_min_v"], 0.415, abs_tol=1e-3)
    assert math.isclose(printed["vcm_sample_max_v"], 0.515, abs_tol=1e-3)
    assert printed["vcm_wake_max_v"] < printed["vcm_sample_min_v"]



# PRINTED PRECISION
def close_times(path, digits):
    """A table whose time column holds two instants 10 fs apart, printed as wrdata does with numdgt=digits."""
    times = [33.0e-6, 33.002e-6, 33.002e-6 + 1e-14, 33.1e-6]
    rows = [f" {t:.{digits}e}  {level:.{digits}e} " for t, level in zip(times, (0.0, 0.0, 0.5, 1.0))]
    path.write_text(" time  v(rst) \n" + "\n".join(rows) + "\n")
    return path, times


def test_times_equal_at_the_default_precision_fail(tmp_path):
    path, _ = close_times(tmp_path / "short.txt", 8)
    assert path.read_text().count("3.30020000e-05") == 2
    with pytest.raises(conversions.MeasurementError, match="does not rise"):
        conversions.read_table(path)


def test_times_at_the_decks_precision_are_read(tmp_path):
    digits = int(write_adc_decks.TABLE_DIGITS.split("=")[1])
    path, times = close_times(tmp_path / "full.txt", digits)
    table = conversions.read_table(path)
    assert table["time"] == times
    assert table["time"][2] - table["time"][1] == pytest.approx(1e-14, rel=1e-3)
