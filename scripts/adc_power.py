import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from conversions import MeasurementError, column, crossings, read_code, read_table, value_at
from ngspice_run import run_deck
from write_adc_decks import COSIM_MODEL, TABLE_DIGITS, cosim_include

CODE = 136  # near mid-scale, one of the adc_dc inputs
WAKE = 2e-6
FIRST_SAMPLE = 11e-6
PERIOD = 10e-6
MEASURED = 2  # conversions after the settling one
STOP = FIRST_SAMPLE + 8.5e-6 + 20.5e-6
CMP_EDGE = 100e-12
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Each setting is written after the header, whose own options line it overrides.
# The logic decks clock with 0.5 ns edges. With the bench's 2 ns edges the loaded gate-level
# logic stopped at a clock edge under gear and under trap (design notes, "Gate-level logic
# and slow clock edges").
# Under trap the longer maximum step halves the run time and moved the figure by 0.6%. Under gear
# it stopped the run at a clock edge.
LOGIC_SETTINGS = {
    "trap": (".options method=trap reltol=1e-4", "5n"),
    "gear": (".options method=gear reltol=1e-4", "5n"),
}
CLOCK_EDGE = {"core": 2e-9, "logic": 0.5e-9}



# STIMULUS AND LOADS
SOURCES = """
* SUPPLY, CLOCK AND ENABLE
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} DELAY EDGE EDGE HIGH 1u)
rclk clk_source clk 100
ven en_source 0 pwl(0 0 WAKE 0 WAKE_END {vdd})
ren en_source en 100
"""

OUTPUT_LOADS = "".join(f"cdout{bit} dout{bit} 0 10f\n" for bit in range(7, -1, -1)) + "cdone done 0 10f\n"
LOGIC_PORTS = ("clk en cmp sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0\n"
               "+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done")
DOUT = " ".join(f"v(dout{bit})" for bit in range(8))


def level(code):
    return f"{{{code + 0.5}*vref/256}}"


def sources(edge):
    text = SOURCES.replace("WAKE_END", f"{WAKE + 2e-9:.9g}").replace("WAKE", f"{WAKE:.9g}")
    # Clock edges of either rate cross vdd/2 at the same instants.
    delay = 0.5e-6 + (CLOCK_EDGE["core"] - edge) / 2
    text = text.replace("DELAY", f"{delay:.12g}").replace("HIGH", f"{0.5e-6 - edge:.9g}")
    return text.replace("EDGE", f"{edge:.9g}")


# METERED CORE
def metered_core(text):
    """kolsar_core with each block's vdd and vref on ports of their own, and the ports' names."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt kolsar_core ") or lines[-1].lower() != ".ends":
        raise MeasurementError("kolsar_core.spice holds no kolsar_core subcircuit")
    ports = [port for port in lines[0].split()[2:] if port not in ("vdd", "vref")]
    meters, body = [], []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            raise MeasurementError(f"kolsar_core holds more than block instances: {line}")
        block = fields[0][1:]
        for supply in ("vdd", "vref"):
            if supply in fields[1:-1]:
                meters.append(f"{supply}_{block}")
                fields = [f"{supply}_{block}" if field == supply else field for field in fields]
        body.append(" ".join(fields))
    if not any(meter.startswith("vdd_") for meter in meters):
        raise MeasurementError("no block of kolsar_core draws from vdd")
    header = ".subckt kolsar_core_metered " + " ".join(ports + meters)
    return "\n".join([header] + body + [".ends"]) + "\n", ports, meters


def core_deck(header, kit_cells, netlist, root, code=CODE):
    core, ports, meters = metered_core((root / "circuits/kolsar_core.spice").read_text())
    wiring = {"vin": "vin", "vss": "0"}
    instance = " ".join(wiring.get(port, port) for port in ports) + " " + " ".join(meters)
    ammeters = "".join(f"vmeter_{meter} {meter.split('_')[0]} {meter} 0\n" for meter in meters)
    currents = " ".join(f"i(vmeter_{meter})" for meter in meters)
    columns = " ".join(f"current_{meter}" for meter in meters)
    lets = "".join(f"let current_{meter} = i(vmeter_{meter})\n" for meter in meters)
    return f"""KOLSAR adc_power core: converter with co-simulated logic behind kit buffers
.include "{header}"
.include "{kit_cells}"
.include "{netlist}"
{core}.include "sar_logic_cosim.spice"
{sources(CLOCK_EDGE["core"])}
* CONVERTER
vref_source vref_source 0 {{vref}}
rref vref_source vref 100

* The logic's output buffers have their own supply. They stand in for the gate-level
* logic's output stages, whose power the logic deck measures.
vbuffers vdd_buffers 0 {{vdd}}
vin vin_source 0 {level(code)}
rin vin_source vin 1k
* Each block draws its supplies through a zero-volt ammeter.
{ammeters}xcore {instance} kolsar_core_metered
xlogic {LOGIC_PORTS} vdd_buffers 0 sar_logic_cosim
{OUTPUT_LOADS}
.tran 5n {STOP:.9g}
.control
save v(vdd) v(vref_source) v(clk) v(en) v(cmp) v(done) {DOUT} i(vdd) i(vref_source) i(vbuffers) {currents}
run
set wr_singlescale
set wr_vecnames
{TABLE_DIGITS}
let vdd_current = -i(vdd)
let vref_current = -i(vref_source)
let buffer_current = -i(vbuffers)
{lets}wrdata core.txt v(vdd) v(vref_source) v(clk) v(en) v(cmp) v(done) {DOUT} vdd_current vref_current buffer_current {columns}
.endc
.end
"""


def logic_deck(header, kit_cells, netlist, root, cmp_pwl, setting):
    return f"""KOLSAR adc_power logic: gate-level logic on kit cells, {setting}
.include "{header}"
{LOGIC_SETTINGS[setting][0]}
.include "{kit_cells}"
.include "{netlist}"
.include "{root}/benches/sar_logic_load.spice"
{sources(CLOCK_EDGE["logic"])}
* COMPARATOR DECISIONS
* The comparator output of the core run, replayed with {CMP_EDGE * 1e12:.0f} ps edges
vcmp cmp_source 0 {cmp_pwl}
rcmp cmp_source cmp 100

* LOGIC AND ITS LOADS
* The copies of the core's input stages have their own supply, since the core run counts them.
vload vdd_load 0 {{vdd}}
vbus bus_source 0 {{vref/2}}
rbus bus_source bus 1k
xlogic {LOGIC_PORTS} vdd 0 sar_logic_gates
xload sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0 bus vdd_load 0 sar_logic_load
{OUTPUT_LOADS}
.tran {LOGIC_SETTINGS[setting][1]} {STOP:.9g}
.control
save v(vdd) v(clk_source) v(cmp_source) v(done) {DOUT} i(vdd) i(vclk) i(vcmp)
run
set wr_singlescale
set wr_vecnames
{TABLE_DIGITS}
let logic_current = -i(vdd)
let input_power = -v(clk_source)*i(vclk) - v(cmp_source)*i(vcmp)
wrdata logic_{setting}.txt v(vdd) v(done) {DOUT} logic_current input_power
.endc
.end
"""


# WIRE LOADS
def with_wires(text, wire="2f"):
    """The gate-level subcircuit with a wire estimate on every net but the supplies."""
    lines = text.rstrip("\n").split("\n")
    if ".ends" not in lines:
        raise MeasurementError("the gate-level netlist has no .ends")
    nets = {}
    for line in lines:
        if line.lower().startswith("x"):
            for node in line.split()[1:-1]:
                if node not in ("vdd", "vss"):
                    nets.setdefault(node)
    if not nets:
        raise MeasurementError("the gate-level netlist holds no cells")
    end = lines.index(".ends")
    wires = [f"xwire_{net} {net} vss cparasitic c={wire}" for net in nets]
    return "\n".join(lines[:end] + wires + lines[end:]) + "\n"


# MEASUREMENT
def average(time, values, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal between samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def window(table, vdd, measured=MEASURED, period=PERIOD):
    """The measured conversions, from the first done (the settling conversion) on."""
    dones = crossings(column(table, "time"), column(table, "done"), 0.5 * vdd)
    if len(dones) < measured + 1:
        raise MeasurementError(f"{len(dones)} conversions finished, {measured + 1} needed")
    start = dones[0]
    for later, expected in zip(dones[1:], range(1, measured + 1)):
        if abs(later - start - expected * period) > 0.01 * period:
            raise MeasurementError(f"done rose at {later:g} s, not one conversion period after the last")
    return start, start + measured * period


def edges(table, vdd, name="cmp"):
    """Every crossing of vdd/2 as (time, rising), in time order."""
    time, values = column(table, "time"), column(table, name)
    found = [(t, True) for t in crossings(time, values, 0.5 * vdd, rising=True)]
    found += [(t, False) for t in crossings(time, values, 0.5 * vdd, rising=False)]
    return sorted(found)


def replay(changes, start_high, edge=CMP_EDGE):
    """A PWL source through the given edges, each ramp centred on its crossing."""
    high = "{vdd}"
    state = high if start_high else "0"
    points = [f"0 {state}"]
    last = 0.0
    for when, rising in changes:
        if rising == (state == high):
            raise MeasurementError(f"two edges in the same direction at {when:g} s")
        begin = when - edge / 2
        if begin <= last:
            raise MeasurementError(f"edges closer than {edge:g} s at {when:g} s")
        state = high if rising else "0"
        points.append(f"{begin:.12g} {'0' if rising else high} {begin + edge:.12g} {state}")
        last = begin + edge
    return "pwl(" + " ".join(points) + ")"


def supply_check(table, vdd):
    supply = column(table, "vdd")
    if abs(supply[-1] - vdd) > 0.01 * vdd:
        raise MeasurementError(f"the table's supply is {supply[-1]:g} V, the corner's {vdd:g} V")
    return supply[-1]


def core_figures(table, vdd):
    time = column(table, "time")
    start, stop = window(table, vdd)
    reference = column(table, "vref_source")[-1]
    printed = {
        "power_core_uw": 1e6 * vdd * average(time, column(table, "vdd_current"), start, stop),
        "power_vref_uw": 1e6 * reference * average(time, column(table, "vref_current"), start, stop),
        "power_buffers_uw": 1e6 * vdd * average(time, column(table, "buffer_current"), start, stop),
        "code": read_code(table, stop + 100e-9, vdd),
    }

    # SPLIT BY BLOCK
    # The ammeters carry every block current, so their sum must give the supply's total.
    for supply, level, total in (("vdd", vdd, "power_core_uw"), ("vref", reference, "power_vref_uw")):
        names = [name for name in table if name.startswith(f"current_{supply}_")]
        if not names:
            raise MeasurementError(f"the table has no block currents from {supply}")
        parts = {name.removeprefix("current_"): 1e6 * level * average(time, column(table, name), start, stop)
                 for name in names}
        if abs(sum(parts.values()) - printed[total]) > 0.01 * abs(printed[total]) + 1e-4:
            raise MeasurementError(f"the blocks draw {sum(parts.values()):.4g} uW from {supply}, "
                                   f"the supply {printed[total]:.4g} uW")
        printed.update({f"power_{name}_uw": value for name, value in parts.items()})
    return printed, (start, stop)


def logic_power(table, vdd, start, stop):
    time = column(table, "time")
    return 1e6 * (vdd * average(time, column(table, "logic_current"), start, stop)
                  + average(time, column(table, "input_power"), start, stop))


# RUNS
def simulate(deck, folder, name, table_name, stop=STOP):
    run_deck(deck, folder, name)
    table = read_table(folder / table_name)
    if column(table, "time")[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"ngspice run {name} ended at {column(table, 'time')[-1]:g} s")
    return table


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        kit_cells = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    except (KeyError, ValueError) as error:
        print(f"adc_power: the environment lacks {error}", file=sys.stderr)
        return 1
    root = Path.cwd()

    try:
        for needed in (root / COSIM_MODEL, root / "build/rtl/sar_logic_gates.spice", kit_cells):
            if not needed.is_file():
                raise MeasurementError(f"{needed} is missing")

        # CONVERTER WITH CO-SIMULATED LOGIC
        cosim_include(root, folder)
        core = simulate(core_deck(header, kit_cells, netlist, root), folder, "core", "core.txt")
        supply_check(core, vdd)
        printed, (start, stop) = core_figures(core, vdd)
        if printed["code"] != CODE:
            raise MeasurementError(f"the core converted code {CODE} as {printed['code']}")
        changes = edges(core, vdd)
        cmp_pwl = replay(changes, column(core, "cmp")[0] > 0.5 * vdd)

        # GATE-LEVEL LOGIC UNDER TWO SETTINGS
        gates = folder / "sar_logic_gates.spice"
        gates.write_text(with_wires((root / "build/rtl/sar_logic_gates.spice").read_text()))
        # The two settings run side by side, one ngspice thread each.
        with ThreadPoolExecutor(len(LOGIC_SETTINGS)) as pool:
            runs = {setting: pool.submit(simulate, logic_deck(header, kit_cells, gates, root, cmp_pwl, setting),
                                         folder, f"logic_{setting}", f"logic_{setting}.txt")
                    for setting in LOGIC_SETTINGS}
        for setting, run in runs.items():
            logic = run.result()
            supply_check(logic, vdd)
            code = read_code(logic, stop + 100e-9, vdd)
            if code != printed["code"]:
                raise MeasurementError(f"the gate-level logic under {setting} gave code {code}, the core {printed['code']}")
            printed[f"power_logic_{setting}_uw"] = logic_power(logic, vdd, start, stop)
    except (MeasurementError, OSError) as error:
        print(f"adc_power: {error}", file=sys.stderr)
        return 1

    printed["power_logic_uw"] = max(printed[f"power_logic_{setting}_uw"] for setting in LOGIC_SETTINGS)
    printed["power_uw"] = printed["power_core_uw"] + printed["power_vref_uw"] + printed["power_logic_uw"]
    for name, value in printed.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"adc_power: {name} is not finite", file=sys.stderr)
            return 1
    printed["cmp_edges"] = len(changes)
    printed["window_start_us"] = start * 1e6
    for name in sorted(printed, key=lambda name: name != "power_uw"):
        value = printed[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
