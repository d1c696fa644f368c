import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model
import path_netlist
import thresholds
from ngspice_run import MeasurementError, run_deck

CARRIES = (16, 32, 64, 128, 192, 240)   # trials that decide the major carries 15/16 to 239/240
STATES = tuple(sorted(set(CARRIES) | set(thresholds.STATES)))
# Three staircases of about equal length, run side by side, one ngspice thread each. The second
# starts at trial 240, so that one run takes its operating point with vin near full scale.
GROUPS = ((128, 254), (240, 16), (32, 64, 192))
MODEL_SPAN = 1.5        # LSB either side of each carry
MODEL_STEP = 0.002      # LSB
TITLE = "KOLSAR core_thresholds: in-core threshold and residue at the spread states and the major carries, DAC core and comparator"


# TRANSISTORS
def simulations(settings):
    """The staircases, and the comparator's threshold in the core, on one thread a staircase."""
    def staircase(number):
        text = thresholds.deck(TITLE, GROUPS[number], includes=(settings["header"], settings["staircase_netlist"]))
        log = run_deck(text, settings["folder"], f"staircase_{number + 1}")
        return thresholds.by_state(thresholds.read_decisions(log))

    # The threshold bench waits for the first staircase to finish.
    with ThreadPoolExecutor(len(GROUPS)) as pool:
        runs = [pool.submit(staircase, number) for number in range(len(GROUPS))]
        core = pool.submit(model.core_threshold, settings["folder"], settings["header"], settings["netlist"])
    results = {}
    for run in runs:
        results.update(run.result())
    missing = [state for state in STATES if state not in results]
    if missing:
        raise MeasurementError(f"the transistor runs have no decisions at trial {missing}")
    wrong = [state for state in CARRIES if results[state]["conflicts"]]
    if wrong:
        raise MeasurementError(f"decisions at trial {wrong} disagree with the threshold from the differential")
    return results, core.result()


def staircase_netlist(settings):
    """The netlist of the staircase: signoff's own, or a copy with the drawn network named by KOLSAR_PATHS."""
    network = os.environ.get("KOLSAR_PATHS", "").strip()
    if not network:
        return settings["netlist"]
    copy = settings["folder"] / "cells_paths.spice"
    data = json.loads(Path(network).read_text())
    copy.write_text(path_netlist.rewrite(settings["netlist"].read_text(), data))
    return copy


# MODEL
def model_step(codes, carry, levels):
    """Input at which the model's code first reaches the carry, between two staircase levels."""
    below = codes < carry
    if below.all() or not below.any():
        raise MeasurementError(f"the model's codes do not cross {carry} within {MODEL_SPAN} LSB")
    first = int(np.argmin(below))
    if below[first:].any():
        raise MeasurementError(f"the model's codes cross {carry} more than once")
    return (levels[first - 1] + levels[first]) / 2


def model_levels(settings, root, threshold):
    """Transition level (V) of each carry in the nominal model with the in-core threshold, and its figures."""
    values, figures = model.model_parameters(settings, mismatch=False, threshold=threshold)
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
        settings["staircase_netlist"] = staircase_netlist(settings)
        transistors, threshold = simulations(settings)
        printed = thresholds.kick_spread(transistors, settings["vref"])
        modelled, figures = model_levels(settings, root, threshold)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"core_thresholds: {error}", file=sys.stderr)
        return 1

    lsb = settings["vref"] / (1 << thresholds.BITS)
    for state in STATES:
        printed[f"theta_{state}_mv"] = transistors[state]["theta"] * 1e3
    for carry in CARRIES:
        printed[f"transistor_{carry}_lsb"] = transistors[carry]["transition"] / lsb
        printed[f"model_{carry}_lsb"] = modelled[carry] / lsb
    differences = [abs(transistors[carry]["transition"] - modelled[carry]) / lsb for carry in CARRIES]
    printed["transition_diff_lsb"] = max(differences)
    printed["carry_attenuation"] = float(np.mean([transistors[carry]["attenuation"] for carry in CARRIES]))
    printed["model_attenuation"] = figures["attenuation"]
    printed["model_cmp_offset_mv"] = figures["cmp_offset_mv"]
    printed["model_threshold_mv"] = figures["model_threshold_mv"]
    printed["model_drop_uv"] = figures["input_drop_uv"]
    printed["run_s"] = time.monotonic() - began
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"core_thresholds: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
