import math
import re
import subprocess


class MeasurementError(Exception):
    pass


FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b|fatal|"
                      r"no simulations run|cannot open|unable to open|singular matrix", re.I | re.M)


def failure(log, status):
    """Why an ngspice run is worthless, or an empty string."""
    found = FAILURES.search(log)
    if found:
        return found.group(0).strip()
    return f"exit status {status}" if status else ""


def run_deck(deck, folder, name):
    """Write NAME.sp in folder, run it in batch mode and return its log."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    reason = failure(text, done.returncode)
    if reason:
        raise MeasurementError(f"ngspice run {name} failed ({reason}), see {folder / name}.log")
    return text


def printed_values(text):
    """Every 'name = number' line of a log, the last one of each name."""
    values = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[key] = float(value)
        except ValueError:
            pass
    return values


def needed(values, names, run):
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise MeasurementError(f"ngspice run {run} gave no {name}")
    return [values[name] for name in names]
