import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_power  # noqa: E402
from conversions import MeasurementError, read_table  # noqa: E402

VDD = 1.2


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return read_table(path)


def core_table(path, code=136, dones=(19.5e-6, 29.5e-6, 39.5e-6), vdd_current=1e-6, vref_current=0.2e-6,
               buffer_current=0.5e-6, stop=40e-6, step=50e-9, dac_share=0.25):
    names = ["time", "v(vdd)", "v(vref_source)", "v(done)", "vdd_current", "vref_current", "buffer_current"]
    names += ["current_vdd_dac", "current_vdd_cmp", "current_vref_dac"]
    names += [f"v(dout{bit})" for bit in range(8)]
    rows = []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        done = VDD if any(rise <= t < rise + 1e-6 for rise in dones) else 0.0
        shown = code if t >= dones[0] else 0
        rows.append([t, VDD, 1.0, done, vdd_current, vref_current, buffer_current,
                     dac_share * vdd_current, (1 - dac_share) * vdd_current, vref_current]
                    + [VDD * ((shown >> bit) & 1) for bit in range(8)])
    return write_table(path, names, rows)


# AVERAGE
def test_average_of_a_known_duty_cycle(tmp_path):
    # 1 uA for a quarter of each microsecond, else zero
    time, values = [], []
    for index in range(4001):
        t = index * 1e-9
        time.append(t)
        values.append(1e-6 if (t % 1e-6) < 0.25e-6 else 0.0)
    assert adc_power.average(time, values, 0.0, 4e-6) == pytest.approx(0.25e-6, rel=0.01)


def test_average_cuts_the_window_between_samples():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert adc_power.average(time, values, 0.25, 0.75) == pytest.approx(0.5)
    assert adc_power.average(time, values, 0.5, 2.0) == pytest.approx(1.25)


def test_average_outside_the_waveform_fails():
    with pytest.raises(MeasurementError):
        adc_power.average([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


# WINDOW AND CORE FIGURES
def test_core_figures_known_answer(tmp_path):
    table = core_table(tmp_path / "core.txt")
    printed, (start, stop) = adc_power.core_figures(table, VDD)
    assert start == pytest.approx(19.5e-6, abs=30e-9)
    assert stop - start == pytest.approx(20e-6)
    assert printed["power_core_uw"] == pytest.approx(1.2, rel=1e-3)
    assert printed["power_vdd_dac_uw"] == pytest.approx(0.3, rel=1e-3)
    assert printed["power_vdd_cmp_uw"] == pytest.approx(0.9, rel=1e-3)
    assert printed["power_vref_dac_uw"] == pytest.approx(0.2, rel=1e-3)
    assert printed["power_vref_uw"] == pytest.approx(0.2, rel=1e-3)
    assert printed["power_buffers_uw"] == pytest.approx(0.6, rel=1e-3)
    assert printed["code"] == 136


def test_block_currents_must_add_up_to_the_supply(tmp_path):
    table = core_table(tmp_path / "core.txt", dac_share=0.5)
    table["current_vdd_cmp"] = [value / 2 for value in table["current_vdd_cmp"]]
    with pytest.raises(MeasurementError):
        adc_power.core_figures(table, VDD)


def test_block_currents_must_be_there(tmp_path):
    table = core_table(tmp_path / "core.txt")
    del table["current_vref_dac"]
    with pytest.raises(MeasurementError):
        adc_power.core_figures(table, VDD)


# METERED CORE
CORE = """.subckt kolsar_core vin vref sample cmp vdd vss
xsample vin vs sample vdd vss sample_switch
* a comment
xdac vs vref top vdd vss dac
xcmp top cmp vdd vss comparator
.ends
"""


def test_metered_core_gives_each_block_its_own_supplies():
    text, ports, meters = adc_power.metered_core(CORE)
    assert ports == ["vin", "sample", "cmp", "vss"]
    assert meters == ["vdd_sample", "vdd_dac", "vref_dac", "vdd_cmp"]
    assert "xdac vs vref_dac top vdd_dac vss dac" in text.splitlines()
    assert text.splitlines()[0] == ".subckt kolsar_core_metered vin sample cmp vss vdd_sample vdd_dac vref_dac vdd_cmp"


def test_metered_core_rejects_other_text():
    with pytest.raises(MeasurementError):
        adc_power.metered_core(".subckt other a b\nx1 a b cell\n.ends\n")
    with pytest.raises(MeasurementError):
        adc_power.metered_core(CORE.replace("xcmp", "m1"))


def test_window_needs_the_measured_conversions(tmp_path):
    table = core_table(tmp_path / "core.txt", dones=(19.5e-6, 29.5e-6))
    with pytest.raises(MeasurementError, match="2 conversions finished"):
        adc_power.window(table, VDD)


def test_window_rejects_an_irregular_conversion(tmp_path):
    table = core_table(tmp_path / "core.txt", dones=(19.5e-6, 27.5e-6, 39.5e-6))
    with pytest.raises(MeasurementError, match="not one conversion period"):
        adc_power.window(table, VDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text("time v(vdd) v(done)\n0 1.2 0\n1e-9 1.2\n2e-9 1.2 0\n")
    with pytest.raises(MeasurementError):
        read_table(path)


def test_missing_current_column_fails(tmp_path):
    names = ["time", "v(vdd)", "v(vref_source)", "v(done)"]
    rows = [[index * 1e-6, VDD, 1.0, VDD if index in (19, 29, 39) else 0.0] for index in range(41)]
    table = write_table(tmp_path / "core.txt", names, rows)
    with pytest.raises(MeasurementError, match="vdd_current"):
        adc_power.core_figures(table, VDD)


# LOGIC POWER
def test_logic_power_adds_the_input_sources(tmp_path):
    names = ["time", "v(vdd)", "logic_current", "input_power"]
    rows = [[index * 1e-6, VDD, 2e-6, 0.1e-6] for index in range(41)]
    table = write_table(tmp_path / "logic.txt", names, rows)
    assert adc_power.logic_power(table, VDD, 19.5e-6, 39.5e-6) == pytest.approx(2.5)


def test_supply_check_rejects_another_corner(tmp_path):
    table = write_table(tmp_path / "logic.txt", ["time", "v(vdd)"], [[0.0, 1.08], [1e-6, 1.08]])
    with pytest.raises(MeasurementError, match="supply"):
        adc_power.supply_check(table, VDD)


# COMPARATOR REPLAY
def test_edges_and_replay_keep_order_and_direction(tmp_path):
    names = ["time", "v(cmp)"]
    rows = [[0.0, 0.0], [1e-6, 0.0], [1.001e-6, VDD], [3e-6, VDD], [3.001e-6, 0.0], [4e-6, 0.0]]
    table = write_table(tmp_path / "cmp.txt", names, rows)
    changes = adc_power.edges(table, VDD)
    assert [rising for _, rising in changes] == [True, False]
    assert changes[0][0] == pytest.approx(1.0005e-6)
    assert changes[1][0] == pytest.approx(3.0005e-6)
    pwl = adc_power.replay(changes, start_high=False)
    assert pwl == "pwl(0 0 1.00045e-06 0 1.00055e-06 {vdd} 3.00045e-06 {vdd} 3.00055e-06 0)"


def test_edges_of_several_pulses_come_in_time_order(tmp_path):
    # cmp starts high and pulses low twice, so its falling edges straddle the rising one
    names = ["time", "v(cmp)"]
    rows = [[0.0, VDD], [1e-6, VDD], [1.001e-6, 0.0], [2e-6, 0.0], [2.001e-6, VDD], [3e-6, VDD], [3.001e-6, 0.0],
            [4e-6, 0.0]]
    table = write_table(tmp_path / "cmp.txt", names, rows)
    changes = adc_power.edges(table, VDD)
    assert [rising for _, rising in changes] == [False, True, False]
    assert [when for when, _ in changes] == pytest.approx([1.0005e-6, 2.0005e-6, 3.0005e-6])
    assert adc_power.replay(changes, start_high=True).startswith("pwl(0 {vdd} 1.00045e-06 {vdd} 1.00055e-06 0 ")


def test_replay_rejects_two_rising_edges():
    with pytest.raises(MeasurementError, match="same direction"):
        adc_power.replay([(1e-6, True), (2e-6, True)], start_high=False)


def test_replay_rejects_edges_too_close():
    with pytest.raises(MeasurementError, match="closer"):
        adc_power.replay([(1e-6, True), (1.00005e-6, False)], start_high=False)


# NETLIST AND LOGS
def test_with_wires_loads_every_signal_net_once():
    text = (".subckt sar_logic_gates a y vdd vss\n"
            "x1 n1 a vdd vss sg13g2_inv_1\n"
            "x2 y n1 a vdd vss sg13g2_nand2_1\n"
            ".ends\n")
    wired = adc_power.with_wires(text)
    wires = [line for line in wired.splitlines() if line.startswith("xwire_")]
    assert sorted(wires) == sorted(f"xwire_{net} {net} vss cparasitic c=2f" for net in ("n1", "a", "y"))
    assert wired.splitlines()[-1] == ".ends"


def test_with_wires_rejects_a_broken_netlist():
    with pytest.raises(MeasurementError):
        adc_power.with_wires(".subckt sar_logic_gates a vdd vss\nx1 a vdd vss sg13g2_inv_1\n")
    with pytest.raises(MeasurementError):
        adc_power.with_wires(".subckt sar_logic_gates a vdd vss\n.ends\n")


def test_main_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert adc_power.main() == 1
    assert "environment" in capsys.readouterr().err
