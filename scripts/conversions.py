import math
import os
import sys

from ngspice_run import MeasurementError


# WAVEFORM TABLE
def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasurementError(f"{path} repeats a column name")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path} has a time column that does not rise")
    return columns


def optional_column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    return None


def column(table, name):
    values = optional_column(table, name)
    if values is None:
        raise MeasurementError(f"the waveform has no column {name}")
    return values


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


# CONVERSIONS
def read_code(table, when, vdd, bits=8):
    """The output code at a time, from dout7..dout0; a bit between 20% and 80% of vdd is no code."""
    time = column(table, "time")
    code = 0
    for bit in range(bits):
        level = value_at(time, column(table, f"dout{bit}"), when)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"dout{bit} sits at {level:.3f} V at {when:g} s")
        code |= (level > 0.5 * vdd) << bit
    return code


def conversions(table, vdd, read_delay=100e-9):
    """Pair each sampling instant (rst falling) with the next done rising edge."""
    time = column(table, "time")
    samples = crossings(time, column(table, "rst"), 0.5 * vdd, rising=False)
    dones = crossings(time, column(table, "done"), 0.5 * vdd, rising=True)
    vcm = optional_column(table, "vcm")
    results = []
    for done in dones:
        before = [instant for instant in samples if instant < done]
        if not before:
            raise MeasurementError(f"done at {done:g} s follows no sampling instant")
        instant = before[-1]
        vin = value_at(time, column(table, "vin_source"), instant)
        vref = value_at(time, column(table, "vref_source"), instant)
        code = read_code(table, done + read_delay, vdd)
        item = {"sample_s": instant, "done_s": done, "vin": vin, "vref": vref, "code": code}
        if vcm is not None:
            item["vcm"] = value_at(time, vcm, instant)
        results.append(item)
    return results


def ideal_code(vin, vref, bits=8):
    levels = 1 << bits
    return min(max(math.floor(levels * vin / vref), 0), levels - 1)


def worst_error(results):
    if not results:
        raise MeasurementError("no conversion finished")
    return max(abs(item["code"] - ideal_code(item["vin"], item["vref"])) for item in results)


# FIGURES
def summary(results):
    """The worst code error, and each conversion's code with its ideal, in order."""
    printed = {"code_error_lsb": worst_error(results), "conversions": len(results)}
    for number, item in enumerate(results):
        printed[f"code_{number:02d}"] = item["code"]
        printed[f"ideal_{number:02d}"] = ideal_code(item["vin"], item["vref"])
    if all("vcm" in item for item in results):
        printed["vcm_sample_min_v"] = min(item["vcm"] for item in results)
        printed["vcm_sample_max_v"] = max(item["vcm"] for item in results)
    return printed


def figures(table, vdd, expected=None, wake=False):
    results = conversions(table, vdd)
    if expected is not None and len(results) != expected:
        raise MeasurementError(f"{len(results)} conversions finished, {expected} expected")
    printed = summary(results)
    if wake:
        vcm = optional_column(table, "vcm")
        time = column(table, "time")
        wakes = crossings(time, column(table, "en"), 0.5 * vdd, rising=True)
        if not wakes:
            raise MeasurementError("en never rises")
        printed["wake_us"] = max((item["done_s"] - max(w for w in wakes if w < item["done_s"])) * 1e6
                                 for item in results)
        if vcm is not None:
            printed["vcm_wake_max_v"] = max(value_at(time, vcm, instant) for instant in wakes)
    return printed


def main(arguments):
    if len(arguments) < 2:
        print("usage: conversions.py WAVEFORM [--expect N] [--wake]", file=sys.stderr)
        return 2
    path = arguments[1]
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    expected = None
    if "--expect" in arguments:
        expected = int(arguments[arguments.index("--expect") + 1])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        printed = figures(read_table(path), vdd, expected, wake="--wake" in arguments)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"conversions: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
