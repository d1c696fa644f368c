import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import model
import thresholds
from linearity import MeasurementError as ModelError

CARRIES = (16, 32, 64, 128, 192, 240)
MODEL_SPAN = 1.5        # LSB either side of each carry
MODEL_STEP = 0.002      # LSB
TITLE = "KOLSAR model_transitions: in-core threshold and residue at the trials of the major carries, DAC core and comparator"


# TRANSISTORS
def transistor_levels(settings):
    """Transition level (V) and threshold state of each carry, from one staircase run of the core."""
    folder = settings["folder"]
    text = thresholds.deck(TITLE, CARRIES, includes=(settings["header"], settings["netlist"]))
    (folder / "transitions.sp").write_text(text)
    with open(folder / "transitions.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "transitions.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "transitions.log").read_text(errors="replace")
    found = model.FAILURES.search(output)
    if found or done.returncode:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise thresholds.MeasurementError(f"ngspice run transitions failed ({reason}), see {folder / 'transitions.log'}")
    results = thresholds.by_state(thresholds.read_decisions(output))
    missing = [carry for carry in CARRIES if carry not in results]
    if missing:
        raise thresholds.MeasurementError(f"the transistor run has no decisions at trial {missing}")
    wrong = [carry for carry in CARRIES if results[carry]["conflicts"]]
    if wrong:
        raise thresholds.MeasurementError(f"decisions at trial {wrong} disagree with the threshold from the differential")
    return results


# MODEL
def model_step(codes, carry, levels):
    """Input at which the model's code first reaches the carry, between two staircase levels."""
    below = codes < carry
    if below.all() or not below.any():
        raise thresholds.MeasurementError(f"the model's codes do not cross {carry} within {MODEL_SPAN} LSB")
    first = int(np.argmin(below))
    if below[first:].any():
        raise thresholds.MeasurementError(f"the model's codes cross {carry} more than once")
    return (levels[first - 1] + levels[first]) / 2


def model_levels(settings, root):
    """Transition level (V) of each carry in the model without mismatch or noise, and its figures."""
    values, figures = model.model_parameters(settings, mismatch=False)
    values.update(noise=0.0, temperature=0.0)
    lsb = settings["vref"] / (1 << thresholds.BITS)
    count = int(round(MODEL_SPAN / MODEL_STEP))
    offsets = np.arange(-count, count + 1) * MODEL_STEP
    levels = [(carry + offset) * lsb for carry in CARRIES for offset in offsets]
    _, codes = model.run_model(settings["folder"], root, values, levels)
    codes = np.asarray(codes).reshape(len(CARRIES), offsets.size)
    levels = np.asarray(levels).reshape(len(CARRIES), offsets.size)
    found = {carry: model_step(codes[index], carry, levels[index]) for index, carry in enumerate(CARRIES)}
    return found, figures


def main():
    began = time.monotonic()
    root = Path.cwd()
    try:
        settings = model.environment()
        transistors = transistor_levels(settings)
        modelled, figures = model_levels(settings, root)
    except (thresholds.MeasurementError, ModelError, OSError, ValueError) as error:
        print(f"model_transitions: {error}", file=sys.stderr)
        return 1

    lsb = settings["vref"] / (1 << thresholds.BITS)
    printed = {}
    for carry in CARRIES:
        printed[f"transistor_{carry}_lsb"] = transistors[carry]["transition"] / lsb
        printed[f"model_{carry}_lsb"] = modelled[carry] / lsb
        printed[f"theta_{carry}_mv"] = transistors[carry]["theta"] * 1e3
    differences = [abs(transistors[carry]["transition"] - modelled[carry]) / lsb for carry in CARRIES]
    printed["transition_diff_lsb"] = max(differences)
    printed["attenuation"] = float(np.mean([transistors[carry]["attenuation"] for carry in CARRIES]))
    printed["model_attenuation"] = figures["attenuation"]
    printed["model_cmp_offset_mv"] = figures["cmp_offset_mv"]
    printed["run_s"] = time.monotonic() - began
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"model_transitions: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
