import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import LOGIC_FIGURES, RESET_FIGURES, BenchError, read_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_bench"


def logic_log():
    return (CASES / "logic_tb.log").read_text()


def reset_log():
    return (CASES / "reset.log").read_text()


# KNOWN LOGS
def test_logic_log_gives_its_figures():
    assert read_figures(logic_log(), LOGIC_FIGURES) == {
        "failures": 171, "conversions_checked": 506, "wakes": 29, "aborted_conversions": 17}


def test_reset_log_gives_its_figures():
    assert read_figures(reset_log(), RESET_FIGURES) == {
        "reset_unknown_outputs": 1, "done_pulses": 7, "output_signature": "a8439d50"}


def test_failure_lines_are_passed_on():
    lines = logic_bench.messages(logic_log())
    assert len(lines) == 4 and lines[0].endswith("done rose away from the start of cycle 0")
    assert logic_bench.messages(reset_log())[0].startswith("unknown output bits")


# MISSING AND GARBLED LINES
@pytest.mark.parametrize("name", LOGIC_FIGURES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in logic_log().splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=name):
        read_figures(text, LOGIC_FIGURES)


def test_log_cut_before_the_end_fails():
    text = logic_log()
    with pytest.raises(BenchError, match="conversions_checked"):
        read_figures(text[:text.index("conversions_checked")], LOGIC_FIGURES)


@pytest.mark.parametrize("garbled", ["failures = 1x7", "failures = ", "failures = -1", "failures = 1.5"])
def test_garbled_line_fails(garbled):
    text = logic_log().replace("failures = 171", garbled)
    with pytest.raises(BenchError, match="failures"):
        read_figures(text, LOGIC_FIGURES)


def test_signature_with_unknown_bits_is_kept():
    text = reset_log().replace("a8439d50", "aXX39d50")
    assert read_figures(text, RESET_FIGURES)["output_signature"] == "axx39d50"


@pytest.mark.parametrize("garbled", ["a8439d5", "a8439d50a", "g8439d50"])
def test_garbled_signature_fails(garbled):
    text = reset_log().replace("a8439d50", garbled)
    with pytest.raises(BenchError, match="output_signature"):
        read_figures(text, RESET_FIGURES)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures(logic_log() + "failures = 0\n", LOGIC_FIGURES)


def test_failure_line_is_no_figure():
    text = logic_log().replace("failures = 171", "FAIL at 5 ns: failures = 0")
    with pytest.raises(BenchError, match="failures"):
        read_figures(text, LOGIC_FIGURES)


# RUN FOLDER AND INPUTS
def test_missing_gate_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_logic.sv").write_text("module sar_logic; endmodule\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert logic_bench.main(["--out", str(tmp_path / "run")]) == 1
    assert "sar_logic_gates.v is missing" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 1


# RTL AGAINST GATE LEVEL
def reset_figures(unknown=0, pulses=7, signature="a8439d50"):
    return f"reset_unknown_outputs = {unknown}\ndone_pulses = {pulses}\noutput_signature = {signature}\n"


def bench_with_logs(tmp_path, monkeypatch, gates_log):
    """main() on a project of empty files, each simulation answered with a given log."""
    for path in ("rtl/sar_logic.sv", logic_bench.GATES, f"{logic_bench.CELL_MODELS}/sg13g2_stdcell.v",
                 f"{logic_bench.CELL_MODELS}/sg13g2_udp.v"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    logs = {"logic_tb": logic_log(), "reset_rtl": reset_figures(), "reset_gates": gates_log}
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda name, sources, folder: logs[name])
    return logic_bench.main(["--out", str(tmp_path / "run")])


def test_gate_level_run_that_follows_the_rtl_passes(tmp_path, monkeypatch, capsys):
    assert bench_with_logs(tmp_path, monkeypatch, reset_figures()) == 0
    assert "reset_unknown_outputs = 0" in capsys.readouterr().out


@pytest.mark.parametrize("figure, changed", [("output_signature", {"signature": "a8439d51"}),
                                             ("done_pulses", {"pulses": 6})])
def test_gate_level_run_that_differs_from_the_rtl_fails(tmp_path, monkeypatch, capsys, figure, changed):
    assert bench_with_logs(tmp_path, monkeypatch, reset_figures(**changed)) == 1
    assert f"does not follow the RTL in the reset test ({figure})" in capsys.readouterr().err
