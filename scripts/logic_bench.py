import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
GATES = "build/rtl/sar_logic_gates.v"
RUN_LIMIT = 300  # s, for one compile or one run

LOGIC_FIGURES = ("failures", "conversions_checked", "wakes", "aborted_conversions")
RESET_FIGURES = ("reset_unknown_outputs", "done_pulses", "output_signature")

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SIGNATURE = re.compile(r"^[0-9a-fxz]{8}$")  # a word of outputs, unknown bits included


class BenchError(Exception):
    pass


# LOG READING
def read_figures(text, names):
    """The figures printed as "name = value" lines, each exactly once, as integers but the signature."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if name == "output_signature":
            if not SIGNATURE.match(value.lower()):
                raise BenchError(f"{name} = {value} is no 32-bit word")
            found[name] = value.lower()
            continue
        try:
            found[name] = int(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number")
        if found[name] < 0:
            raise BenchError(f"{name} = {value} is negative")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log has no {', '.join(missing)}")
    return found


def messages(text, limit=30):
    """The testbench's own failure and warning lines, for the bench's log."""
    lines = [line for line in text.splitlines() if line.startswith(("FAIL", "unknown output bits"))]
    return lines[:limit]


# RUNS
def run(command, folder, log_name):
    try:
        finished = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran past {RUN_LIMIT} s")
    except OSError as error:
        raise BenchError(f"{command[0]} cannot start: {error}")
    (folder / log_name).write_text(finished.stdout + finished.stderr)
    if finished.returncode:
        raise BenchError(f"{' '.join(command)} exited with {finished.returncode}, see {folder / log_name}")
    return finished.stdout


def simulate(name, sources, folder):
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image] + [str(source) for source in sources], folder, f"{name}_compile.log")
    return run(["vvp", "-n", image], folder, f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench of the SAR logic and its reset test")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.out:
        print("logic_bench: no run folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    if "PDK_ROOT" not in os.environ:
        print("logic_bench: PDK_ROOT is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"], CELL_MODELS)
    rtl = root / "rtl/sar_logic.sv"
    reset_bench = root / "benches/sar_logic_reset_tb.sv"

    try:
        for needed in (rtl, root / GATES, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"):
            if not needed.is_file():
                raise BenchError(f"{needed} is missing (make build writes the gate-level netlist)")

        # SELF-CHECKING BENCH AROUND THE MODEL
        log = simulate("logic_tb", [root / "model/kolsar_model.sv", rtl, root / "benches/kolsar_logic_tb.sv"], folder)
        printed = read_figures(log, LOGIC_FIGURES)
        for line in messages(log):
            print(line)

        # RESET TEST, RTL AND GATE LEVEL
        # Icarus ignores the cells' specify blocks, so the gate-level run is zero-delay.
        reset = {}
        for name, sources in (("rtl", [rtl]), ("gates", [root / GATES, models / "sg13g2_stdcell.v",
                                                          models / "sg13g2_udp.v"])):
            log = simulate(f"reset_{name}", [reset_bench] + sources, folder)
            reset[name] = read_figures(log, RESET_FIGURES)
            for line in messages(log):
                print(f"{name}: {line}")
        if reset["rtl"]["done_pulses"] == 0:
            raise BenchError("the reset test ended no conversion on the RTL")

        # Unknown outputs already fail the row, and they also make the two signatures differ.
        if not any(counts["reset_unknown_outputs"] for counts in reset.values()):
            for figure in ("done_pulses", "output_signature"):
                if reset["gates"][figure] != reset["rtl"][figure]:
                    raise BenchError(f"the gate-level netlist does not follow the RTL in the reset test ({figure})")
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name in LOGIC_FIGURES:
        print(f"{name} = {printed[name]}")
    for name in reset:
        print(f"reset_unknown_{name} = {reset[name]['reset_unknown_outputs']}")
    print(f"reset_unknown_outputs = {sum(counts['reset_unknown_outputs'] for counts in reset.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
