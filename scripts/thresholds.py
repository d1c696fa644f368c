import math
import re

import numpy as np

from ngspice_run import MeasurementError

BITS = 8
CYCLE = 1e-6
EDGE = 2e-9
CLK_EDGE = 0.1e-9         # clk_cmp's edge from the logic's output buffer
TRACK = 1e-6            # rst high before the sampling instant
HOLD = 0.5e-6           # sampling instant to the first trial, when sample falls
WINDOW = 5e-9           # fine-step window around each deciding clk_cmp edge
LEAD = 0.5e-9           # of which before the edge
READ_LEVEL = 0.5        # first stage's common mode, as a fraction of vdd, where its differential is read
STATES = (16, 128, 240, 254)   # the code states whose thresholds kick_spread compares
OFFSETS = (-0.25, 0.0, 0.25, 0.5)    # LSB from the trial level
LONGEST_STEP = 20e-9
WALK_STEP = 100e-12     # breakpoint spacing at the edges of a walk
TOLERANCE = 30e-6       # V at the top plate, about 0.01 LSB
LINES = ("sample", "rst", "clk", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0")
TRACKING = ("sample", "rst")    # the lines high at the operating point
DECISION = re.compile(r"^decision\s+(.*)$", re.M)
FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b|failed!|fatal", re.I | re.M)
FIELDS = ("state", "vin", "residue", "decided", "differential")



def walk(trial):
    """Trial codes of a conversion up to and including the given trial, with every decision towards it."""
    if not 0 < trial < 1 << BITS:
        raise MeasurementError(f"{trial} is no trial code")
    lowest = (trial & -trial).bit_length() - 1
    codes = []
    for position in range(BITS - 1, lowest - 1, -1):
        above = trial & ~((1 << (position + 1)) - 1)
        codes.append(above | 1 << position)
    return codes


# DECK
def schedule(states, offsets):
    """Conversions in time order, each with its state, input in LSB, start and clk_cmp edges.

    The first conversion only warms up. The comparator's first decision after the operating
    point read about 0.7 mV off the later ones at fast_hot, so it is not measured.
    """
    conversions = []
    start = 0.5e-6
    plan = [(states[0], offsets[0], True)] + [(state, offset, False) for state in states for offset in offsets]
    for state, offset, warming in plan:
        codes = walk(state)
        first = start + TRACK + HOLD
        edges = [first + CYCLE / 2 + index * CYCLE for index in range(len(codes))]
        conversions.append({"state": state, "lsb": state + offset, "start": start, "first": first,
                            "codes": codes, "edges": edges, "warming": warming})
        start = edges[-1] + CYCLE
    return conversions, start


def levels(conversions):
    """Each control line as a list of (time, high) changes."""
    changes = {line: [] for line in LINES}
    for item in conversions:
        start, first = item["start"], item["first"]
        changes["sample"] += [(start, 1), (first, 0)]
        changes["rst"] += [(start, 1), (start + TRACK, 0)]
        for index, (code, edge) in enumerate(zip(item["codes"], item["edges"])):
            changes["clk"] += [(edge, 1), (edge + CYCLE / 2, 0)]
            changed = first + index * CYCLE
            for position in range(BITS):
                changes[f"d{position}"].append((changed, code >> position & 1))
        for position in range(BITS):
            changes[f"d{position}"].append((item["edges"][-1] + CYCLE / 2, 0))
    return changes


def pwl(changes, high, low="0", edge=EDGE, initial=0):
    """A PWL text with ramps of the given edge, leaving out changes to the level already held."""
    points = [f"0 {high if initial else low}"]
    held = initial
    for time, level in changes:
        if level == held:
            continue
        before, after = (low, high) if level else (high, low)
        points += [f"{time * 1e6:.5f}u {before}", f"{(time + edge) * 1e6:.5f}u {after}"]
        held = level
    if len(points) == 1:
        points.append(f"1u {low}")
    return points


def wrapped(name, nodes, points, width=6):
    rows = [" ".join(points[index:index + width]) for index in range(0, len(points), width)]
    return f"{name} {nodes} pwl(" + "\n+ ".join(rows) + ")"


def deck(title, states, offsets=OFFSETS, includes=(), walk_step=WALK_STEP):
    conversions, stop = schedule(states, offsets)
    changes = levels(conversions)
    lines = [title, ""]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["", "* SUPPLIES AND REFERENCE", "vdd vdd 0 {vdd}", "vref_source vref_source 0 {vref}",
              "rref vref_source vref 100", "", "* CONTROL",
              "* Typed out by scripts/thresholds.py. Each conversion tracks for 1 us, samples when rst falls and walks",
              "* its trial codes at 1 us cycles, every earlier decision set towards the state that it decides.",
              "* The lines start in the tracking state, so that vs follows vin and top, ref and top_lsb are held at",
              "* the operating point. With sample low there, vs floated behind the off switches, and 5 of 765 starts",
              "* at fast_hot stopped on a singular matrix. rst high alone did not help."]
    for line in LINES:
        edge = CLK_EDGE if line == "clk" else EDGE
        initial = int(line in TRACKING)
        lines.append(wrapped(f"v{line}", f"{line}_source 0", pwl(changes[line], "{vdd}", edge=edge, initial=initial)))
    lines += ["ven en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})",
              "rsample sample_source sample 100", "rrst rst_source rst 100", "rclk clk_source clk_cmp 100",
              "ren en_source cmp_en 100"]
    lines += [f"rd{position} d{position}_source d{position} 100" for position in range(BITS - 1, -1, -1)]
    lines += ["vlow low_source 0 0", "rfast low_source vcm_fast 100", "vhigh high_source 0 {vdd}",
              "rvcm_en high_source vcm_en 100", ""]

    lines += ["* INPUT", "* A staircase of levels around each state's trial level, one a conversion, changed as tracking starts."]
    points = [f"0 {{{conversions[0]['lsb']}*vref/256}}"]
    for before, after in zip(conversions, conversions[1:]):
        points += [f"{after['start'] * 1e6:.4f}u {{{before['lsb']}*vref/256}}",
                   f"{(after['start'] + EDGE) * 1e6:.4f}u {{{after['lsb']}*vref/256}}"]
    lines += [wrapped("vin", "vin_source 0", points, 4), "rin vin_source vin 1k", ""]

    lines += ["* CORE WITHOUT THE LOGIC",
              "xsample vin vs sample vdd 0 sample_switch",
              "xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac",
              "xvcm vref vcm vcm_en vcm_fast vdd 0 vcm_gen",
              "xcmp top ref clk_cmp cmp_en cmp vdd 0 comparator",
              "ccmp cmp 0 5f", ""]

    deciding = [item["edges"][-1] for item in conversions if not item["warming"]]
    walking = [edge for item in conversions for edge in item["edges"] if item["warming"] or edge != item["edges"][-1]]
    lines += ["* STEP CONTROL",
              "* The comparator's inner nodes hold less charge than the default chgtol, so truncation control",
              "* hardly sees them. Each source puts a breakpoint every break_step through the window around one",
              "* deciding clk_cmp edge, which holds the step there to break_step while it stays long elsewhere.",
              "* The edges of the walks get coarser breakpoints, every walk_step. Without them a 20 ns step ran",
              "* into a walk edge and stopped with a time step too small at node vref.",
              f".param break_step=20p", f".param walk_step={walk_step * 1e12:g}p", f".param window={WINDOW * 1e9:g}n"]
    for index, edge in enumerate(deciding):
        lines.append(f"vbreak{index:03d} break{index:03d} 0 pulse(0 1 {(edge - LEAD) * 1e9:.3f}n {{break_step}} "
                     "{break_step} {break_step} {4*break_step} {window/(4*break_step)})")
    for index, edge in enumerate(walking):
        lines.append(f"vwalk{index:03d} walk{index:03d} 0 pulse(0 1 {(edge - LEAD) * 1e9:.3f}n {{walk_step}} "
                     "{walk_step} {walk_step} {4*walk_step} {window/(4*walk_step)})")
    lines.append("")

    decided = [(item, item["edges"][-1]) for item in conversions if not item["warming"]]
    lines += [f".tran 1n {stop * 1e6:.4f}u 0 {LONGEST_STEP * 1e9:g}n", ".control",
              "save v(clk_cmp) v(cmp) v(top) v(ref) v(vdd) v(vin_source) v(xcmp.fn_p) v(xcmp.fn_n)", "run",
              "meas tran supply find v(vdd) at=0.1u", "let trip = supply/2", "set trip = $&trip",
              f"let level = {READ_LEVEL}*supply", "set level = $&level",
              "let common = (v(xcmp.fn_p) + v(xcmp.fn_n))/2", "",
              "* DECISIONS",
              "* For the last trial of each conversion: top minus ref 1 ns before clk_cmp starts to rise, the",
              "* decision 0.4 us after it (1 when top is above the threshold), and fn_n minus fn_p when the first",
              "* stage's common mode has fallen to the read level, which is linear in the residue near the threshold.",
              "compose states values " + " ".join(str(item["state"]) for item, _ in decided),
              "compose inputs values " + " ".join(f"{item['lsb']:g}" for item, _ in decided),
              "compose edges values " + " ".join(f"{edge * 1e6:.4f}u" for _, edge in decided),
              "let index = 0",
              f"while index < {len(decided)}",
              "  let before = edges[index] - 1n",
              "  let read_at = edges[index] + 0.4u",
              "  let from = edges[index] - 1n",
              "  meas tran top_before find v(top) at=$&before > /dev/null",
              "  meas tran ref_before find v(ref) at=$&before > /dev/null",
              "  meas tran vin_before find v(vin_source) at=$&before > /dev/null",
              "  meas tran out find v(cmp) at=$&read_at > /dev/null",
              "  meas tran released when common=$level fall=1 from=$&from > /dev/null",
              "  meas tran fn_p find v(xcmp.fn_p) at=released > /dev/null",
              "  meas tran fn_n find v(xcmp.fn_n) at=released > /dev/null",
              "  let residue = top_before - ref_before",
              "  let decided = out gt trip",
              "  let differential = fn_n - fn_p",
              "  let state = states[index]",
              "  echo decision $&state $&vin_before $&residue $&decided $&differential",
              "  let index = index + 1",
              "end",
              "echo decisions done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def read_decisions(text):
    # A failed measure keeps its old value, so an aborted run still prints whole decision lines.
    found = FAILURES.search(text)
    if found:
        raise MeasurementError(f"the run failed ({found.group(0).strip()})")
    rows = []
    for match in DECISION.finditer(text):
        fields = match.group(1).split()
        if len(fields) != len(FIELDS):
            raise MeasurementError(f"unreadable decision line: {match.group(0)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"unreadable decision line: {match.group(0)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"decision line with no number: {match.group(0)}")
        row = dict(zip(FIELDS, values))
        row["state"] = int(row["state"])
        row["decided"] = int(row["decided"])
        rows.append(row)
    if not re.search(r"^decisions done\s*$", text, re.M):
        raise MeasurementError("the run did not finish its decisions")
    return rows


def threshold(rows):
    """In-core threshold (V, top minus ref), attenuation and transition level (V) of one state.

    The threshold is where the first stage's differential, interpolated between the two residues
    on either side of its sign change, is zero. The transition level is the input at which the
    residue, on its line against the input, reaches the threshold.
    """
    state = rows[0]["state"] if rows else "?"
    if len(rows) < 3:
        raise MeasurementError(f"state {state} has {len(rows)} decisions, 3 needed")
    rows = sorted(rows, key=lambda row: row["residue"])
    residue = np.array([row["residue"] for row in rows])
    differential = np.array([row["differential"] for row in rows])
    vin = np.array([row["vin"] for row in rows])
    decided = np.array([row["decided"] for row in rows])
    if np.min(np.diff(residue)) <= 0 or np.ptp(vin) <= 0:
        raise MeasurementError(f"state {state} has no spread of residues")
    if np.any(np.diff(differential) <= 0):
        raise MeasurementError(f"state {state}: the first stage's differential does not rise with the residue")

    above = np.nonzero(differential > 0)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"state {state}: the residues from {residue[0] * 1e3:.3f} to {residue[-1] * 1e3:.3f} mV "
                               "do not bracket the threshold")
    upper = above[0]
    lower = upper - 1
    theta = residue[lower] - differential[lower] * (residue[upper] - residue[lower]) / (
        differential[upper] - differential[lower])

    slope, _ = np.polyfit(vin, residue, 1)
    attenuation = -slope
    if attenuation <= 0:
        raise MeasurementError(f"state {state}: the residue rises with the input")

    # The comparator's own decisions bound the threshold. The differential is read before the latch
    # decides, so a residue within TOLERANCE of the threshold can fall on the other side of it. The
    # threshold is then moved to that residue, and further out it counts as a conflict.
    ones = residue[decided == 1]
    zeros = residue[decided == 0]
    floor = zeros.max() if zeros.size else -math.inf
    ceiling = ones.min() if ones.size else math.inf
    if floor >= ceiling:
        raise MeasurementError(f"state {state}: a residue decided as 0 lies above one decided as 1")
    conflicts = int(theta < floor - TOLERANCE) + int(theta > ceiling + TOLERANCE)
    theta = min(max(theta, floor), ceiling)
    transition = vin[lower] + (residue[lower] - theta) / attenuation
    return {"theta": theta, "attenuation": attenuation, "conflicts": conflicts, "transition": transition}


def by_state(rows):
    states = {}
    for row in rows:
        states.setdefault(row["state"], []).append(row)
    return {state: threshold(items) for state, items in sorted(states.items())}


def spread(results, vref, expected):
    missing = [state for state in expected if state not in results]
    if missing:
        raise MeasurementError(f"no decisions at state {missing}")
    bad = [state for state in expected if results[state]["conflicts"]]
    if bad:
        raise MeasurementError(f"decisions at state {bad} disagree with the threshold from the differential")
    thetas = [results[state]["theta"] for state in expected]
    attenuation = np.mean([results[state]["attenuation"] for state in expected])
    lsb = vref / (1 << BITS) * attenuation
    return (max(thetas) - min(thetas)) / lsb


def kick_spread(results, vref):
    """Each spread state's threshold in mV, their mean attenuation and the spread in LSB."""
    figure = spread(results, vref, STATES)
    printed = {f"theta_{state}_mv": results[state]["theta"] * 1e3 for state in STATES}
    printed["attenuation"] = float(np.mean([results[state]["attenuation"] for state in STATES]))
    printed["spread_lsb"] = figure
    return printed
