import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from linearity import code_density, coherent_cycles, enob, read_record, sndr
from ngspice_run import MeasurementError, needed, printed_values, run_deck

BOLTZMANN = 1.380649e-23
BITS = 8
PERIOD = 10e-6
HITS_PER_CODE = 70      # ramp samples per LSB, for at least 64 hits a code after gain error
NOMINAL_HITS = 700      # for the noiseless nominal run, to read the static DNL within 0.0015 LSB
RAMP_MARGIN = 2         # LSB beyond each end of the transfer
SINE_SAMPLES = 4096
SINE_CYCLES = 401
SINE_LEVEL_DB = -0.3

# The kit's capacitor mismatch library, subcircuit cap_cmim: each instance is scaled by
# agauss(1, 0.01) over the square root of its area in um2, so 1% / sqrt(area).
MISMATCH = 0.01

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

FLOATING = ("top", "top_lsb", "ref")
PLATES = ("bm3", "bm2", "bm1", "bm0", "bs", "bl3", "bl2", "bl1", "bl0")
SHORT = {"top": "top", "top_lsb": "lsb", "ref": "ref"}
OWN_PLATES = {**{("top", plate): f"c_{plate}" for plate in PLATES[:5]},
              **{("top_lsb", plate): f"c_{plate}" for plate in PLATES[5:]}}
COUPLINGS = {frozenset(("top", "top_lsb")): "c_bridge", frozenset(("top", "ref")): "c_top_ref",
             frozenset(("top_lsb", "ref")): "c_lsb_ref"}
GROUNDS = {"top": "c_top", "top_lsb": "c_top_lsb", "ref": "c_ref_par"}
UNITS = {**{frozenset(pair): name for pair, name in OWN_PLATES.items()},
         frozenset(("top_lsb", "vss")): "c_term", frozenset(("top", "top_lsb")): "c_bridge",
         frozenset(("ref", "ref_plate")): "c_ref"}
CODE_NETS = re.compile(r"^(d[0-7]|xsw[0-7s]_\w+)$")


def plate_name(node, plate):
    return OWN_PLATES.get((node, plate), f"c_{SHORT[node]}_{plate}")


def capacitance_names():
    names = {plate_name(node, plate) for node in FLOATING for plate in PLATES}
    return sorted(names | set(COUPLINGS.values()) | set(GROUNDS.values()) | {"c_term", "c_ref"})


# SPICE NUMBERS AND NETLISTS
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not found:
        raise MeasurementError(f"{text} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Body lines of one subcircuit, and the index range that they take in lines."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    stop = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends", lines[index], re.I)), None)
    if stop is None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return lines[start + 1:stop], (start + 1, stop)


def instance_parameters(fields):
    return {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}


# KIT CAPACITOR LAW
def kit_law(pdk_root, setting):
    """cap_cmim at a corner's cap setting, from the kit's cornerCAP.lib and capacitors_mod.lib."""
    models = Path(pdk_root, MODELS)
    try:
        corner = (models / "cornerCAP.lib").read_text()
        devices = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the kit's capacitor models: {error}")
    section = re.search(rf"^\.lib\s+cap_{setting}\s*$(.*?)^\.endl", corner, re.I | re.M | re.S)
    area = section and re.search(r"\.param\s+cap_carea\s*=\s*([-+0-9.eE*\s]+?)\s*$", section.group(1), re.I | re.M)
    if not area:
        raise MeasurementError(f"cornerCAP.lib sets no cap_carea for cap_{setting}")
    factors = [spice_number(factor.strip()) for factor in area.group(1).split("*")]
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", devices, re.I)
    if not core:
        raise MeasurementError("capacitors_mod.lib has no cmim_core model")
    values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s)]+)", core.group(1))}
    try:
        law = {key: spice_number(values[key]) for key in ("tc1", "tc2", "tnom", "cjsw")}
    except KeyError as error:
        raise MeasurementError(f"cmim_core has no {error}")
    law["cj"] = math.prod(factors)
    return law


def mim(law, width_um, length_um, temperature_c):
    """ngspice's semiconductor capacitor as cmim_core uses it, with w and l in um."""
    base = law["cj"] * width_um * length_um + 2 * law["cjsw"] * (width_um + length_um)
    shift = temperature_c - law["tnom"]
    return base * (1 + law["tc1"] * shift + law["tc2"] * shift * shift)


# EXTRACTED ARRAY
def array_capacitance(text, law, temperature_c, generator=None):
    """The model's capacitances from the dac in the netlist, in F.

    Every cap_cmim between two nets the model knows adds to that parameter, with its own
    mismatch draw when a generator is given. The extracted wiring from top, top_lsb and ref
    adds to the coupling or plate parameter of its two nets. Wiring to any other net goes to
    that node's ground parameter, since those nets hold still while the converter holds. The
    bit lines and the switches' inner nets are the exception, and their share is returned
    so that it can be printed. The wiring is plain capacitance in the netlist, so it takes
    no corner factor, as in the transistor benches.
    """
    body, _ = subcircuit(logical_lines(text), "dac")
    values = {name: 0.0 for name in capacitance_names()}
    units = code_lines = 0
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "xX" and "cap_cmim" in (field.lower() for field in fields):
            nets = fields[1:3]
            if nets == ["vss", "vss"]:
                continue
            name = UNITS.get(frozenset(nets))
            if name is None:
                raise MeasurementError(f"cap_cmim {fields[0]} on {nets[0]} and {nets[1]} is no part of the model")
            size = instance_parameters(fields[3:])
            try:
                width, length = spice_number(size["w"]) * 1e6, spice_number(size["l"]) * 1e6
            except KeyError:
                raise MeasurementError(f"cap_cmim {fields[0]} has no w or l")
            value = mim(law, width, length, temperature_c)
            if generator is not None:
                value *= 1 + MISMATCH * generator.standard_normal() / math.sqrt(width * length)
            values[name] += value
            units += 1
        elif fields[0][0] in "cC":
            if len(fields) < 4:
                raise MeasurementError(f"unreadable capacitor: {line}")
            a, b, value = fields[1], fields[2], spice_number(fields[3])
            if a in FLOATING and b in FLOATING:
                values[COUPLINGS[frozenset((a, b))]] += value
                continue
            for node, other in ((a, b), (b, a)):
                if node not in FLOATING:
                    continue
                if other in PLATES:
                    values[plate_name(node, other)] += value
                else:
                    values[GROUNDS[node]] += value
                    code_lines += value if CODE_NETS.match(other) else 0.0
    if units == 0:
        raise MeasurementError("the dac holds no cap_cmim on top, top_lsb or ref")
    for name in list(OWN_PLATES.values()) + ["c_bridge", "c_ref", "c_term"]:
        if values[name] <= 0:
            raise MeasurementError(f"the dac gives no {name}")
    return values, code_lines


def devices_only(text):
    """The netlist with the dac's capacitors taken out, so that only its devices load its nodes."""
    lines = logical_lines(text)
    body, (start, stop) = subcircuit(lines, "dac")
    kept = [line for line in body
            if not (line[:1] in "cC" or line[:1] in "xX" and "cap_cmim" in line.lower().split())]
    return "\n".join(lines[:start] + kept + lines[stop:]) + "\n"


# NGSPICE
def simulate(deck, folder, name):
    """Run one deck and return what it printed as 'name = value'."""
    return printed_values(run_deck(deck, folder, name))


DEVICE_DECK = """KOLSAR model: device capacitance on top, top_lsb and ref while the converter holds
.include "{header}"
.include "{netlist}"

* HOLD STATE
* Trial code 1000 0000, sample and rst low. en low holds the comparator in reset with its
* latch cleared, so that the operating point has one solution.
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm vcm 0 {{vref/2}}
vs vs 0 {{vref/2}}
vsample sample 0 0
vrst rst 0 0
vd7 d7 0 {{vdd}}
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vclk clk 0 0
ven en 0 0

* NODES UNDER TEST
vtop top 0 dc {{vref/2}} ac 1
vlsb xdac.top_lsb 0 dc {{vref/2}} ac 0
vref_node ref 0 dc {{vref/2}} ac 0
vsense_p top cmp_p 0
vsense_n ref cmp_n 0

xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xcmp cmp_p cmp_n clk en out vdd 0 comparator
cload out 0 10f

* The nodes between off devices have no other path. Without it the operating point at
* slow_cold fell back to a transient and took 9 s.
.option rshunt=1e12

.control
let omega = 2*pi*1e6
ac lin 1 1meg 1meg
let device_top = -imag(i(vtop))/omega
let comparator_top = imag(i(vsense_p))/omega
print device_top comparator_top
alter vtop acmag = 0
alter vlsb acmag = 1
ac lin 1 1meg 1meg
let device_lsb = -imag(i(vlsb))/omega
print device_lsb
alter vlsb acmag = 0
alter vref_node acmag = 1
ac lin 1 1meg 1meg
let device_ref = -imag(i(vref_node))/omega
let comparator_ref = imag(i(vsense_n))/omega
print device_ref comparator_ref
.endc
.end
"""


def device_capacitance(folder, header, netlist):
    """Capacitance of the devices on top, top_lsb and ref, and the comparator's part of it, in F."""
    path = folder / "devices.spice"
    path.write_text(devices_only(netlist))
    printed = simulate(DEVICE_DECK.format(header=header, netlist=path), folder, "devices")
    names = ["device_top", "device_lsb", "device_ref", "comparator_top", "comparator_ref"]
    values = dict(zip(names, needed(printed, names, "devices")))
    if min(values.values()) <= 0 or values["device_top"] > 1e-12:
        raise MeasurementError(f"device capacitances out of range: {values}")
    return values


# BISECTION
# ngspice control lines that bisect vfirst between {low} and {high} in {steps} runs, on the
# decision read by the probe. The braces are left for the deck's own format().
BISECTION = """set low = {low}
set high = {high}
repeat {steps}
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam vfirst = $middle
  reset
  run
  meas tran DECISION find PROBE > /dev/null
  if DECISION gt $trip
    set high = $middle
  else
    set low = $middle
  end
end
"""


def bisection(decision, probe):
    return BISECTION.replace("DECISION", decision).replace("PROBE", probe)


# COMPARATOR
# One deck for the three figures, so that they come from one mismatch draw. The inputs load
# the comparator as top and ref do. They are set through a switch that opens before the clock
# edge, so they float through the decision as in the converter. The switch is a bench part.
# benches/cmp_noise.sp is this deck with nominal devices, written by scripts/write_cmp_noise.py,
# so that the model and the comparator's noise row share one estimate.
COMPARATOR_DECK = """KOLSAR comparator: offset, decision time and noise estimate
{includes}.param vcmin={vcm}
.param vfirst=0
.param vsecond=0
.param hold_start=1
.param clk_start=0
.param en_start=0
.param rbias=1e12
.param rhold=1e12
.param rlatch=1e12
.param fn_level={{0.75*vdd}}
.param latch_level=0
.csparam supply={{vdd}}

* SUPPLY
vdd vdd 0 {{vdd}}

* INPUTS
* The source levels change while the switch is closed between the two clock pulses.
vinp src_p 0 pwl(0 {{vcmin+vfirst/2}} 10.5n {{vcmin+vfirst/2}} 10.6n {{vcmin+vsecond/2}})
vinn src_n 0 pwl(0 {{vcmin-vfirst/2}} 10.5n {{vcmin-vfirst/2}} 10.6n {{vcmin-vsecond/2}})
vhold hold 0 pwl(0 {{hold_start}} 2.5n {{hold_start}} 2.6n 0 10.5n 0 10.6n 1 13.5n 1 13.6n 0)
sinp src_p pin_p hold 0 release
sinn src_n inn hold 0 release
.model release sw vt=0.5 vh=0 ron=1k roff=1e15
rbias_p src_p pin_p {{rbias}} noisy=0
rbias_n src_n inn {{rbias}} noisy=0
cinp pin_p 0 {pin_p}
cinn inn 0 {pin_n}
vnoise inp pin_p dc 0 ac 1

* CLOCK AND ENABLE
vclk clk_src 0 pwl(0 {{clk_start}} 3n {{clk_start}} 3.1n {{vdd}} 10n {{vdd}} 10.1n 0 14n 0 14.1n {{vdd}})
ven en_src 0 pwl(0 {{en_start}} 0.5n {{en_start}} 0.6n {{vdd}})
rclk clk_src clk 100
ren en_src en 100

* COMPARATOR AND LOAD
xdut inp inn clk en out vdd 0 comparator
cload out 0 10f

* OPERATING POINT HOLD
* Open during the transients. For .noise, noiseless resistors hold the intermediate nodes
* with clk high and done_b high, so that both stages stay in their integration phase. vhold_fp
* also drives fn_p when the second stage's noise is referred to the gate of xrel_p.
vhold_fp hold_fp 0 {{fn_level}} ac 0
vhold_fn hold_fn 0 {{fn_level}}
vhold_g hold_g 0 {{0.25*vdd}}
vhold_l hold_l 0 {{latch_level}}
rhold_fp hold_fp xdut.fn_p {{rhold}} noisy=0
rhold_fn hold_fn xdut.fn_n {{rhold}} noisy=0
rhold_gp hold_g xdut.gp_p {{rhold}} noisy=0
rhold_gn hold_g xdut.gp_n {{rhold}} noisy=0
rhold_lp hold_l xdut.latch_p {{rlatch}} noisy=0
rhold_ln hold_l xdut.latch_n {{rlatch}} noisy=0
vhold_done hold_done 0 {{vdd}}
rhold_done hold_done xdut.done_b {{rhold}} noisy=0

* The inner nodes hold under 1 fC, below the default chgtol, so truncation control hardly
* watches them and the step is capped instead. The decks run 8 and 21 ns, so the cap holds
* through every decision.
.tran {step} 8n

.control
save v(out) v(clk) v(xdut.fn_p) v(xdut.fn_n) v(xdut.gp_p) v(xdut.gp_n) v(xdut.latch_p) v(xdut.latch_n)
let trip = supply/2
set trip = $&trip

* OFFSET
* Bisection over the first decision. A high decision at vfirst puts the threshold below it.
""" + bisection("v_end", "v(out) at=7.9n") + """let threshold_low = $low
let threshold_high = $high
print threshold_low threshold_high
let threshold = ($low + $high)/2
set threshold = $&threshold

* DECISION TIME
* A quarter LSB above the threshold, then a quarter LSB below it
let first = $threshold + {quarter}
let second = $threshold - {quarter}
set first = $&first
set second = $&second
alterparam vfirst = $first
alterparam vsecond = $second
reset
tran {step} 21n
meas tran t_rise trig v(clk) val=$trip rise=1 targ v(out) val=$trip rise=1 > /dev/null
meas tran t_fall trig v(clk) val=$trip rise=2 targ v(out) val=$trip fall=1 > /dev/null
let decide_rise_ns = t_rise*1e9
let decide_fall_ns = t_fall*1e9
print decide_rise_ns decide_fall_ns

* INTEGRATION TIME
* From the clk edge to each pair's intermediate nodes at mid-supply, wherever they get there in
* the clk-high window (3 to 10 ns), after the decision too (the PMOS pair at slow_cold). A pair
* whose nodes do not reach mid-supply in the window integrates until the decision.
let t_fp = t_rise
let t_fn = t_rise
let t_gp = t_rise
let t_gn = t_rise
meas tran fn_p_low min v(xdut.fn_p) from=3n to=10n > /dev/null
meas tran fn_n_low min v(xdut.fn_n) from=3n to=10n > /dev/null
meas tran gp_p_high max v(xdut.gp_p) from=3n to=10n > /dev/null
meas tran gp_n_high max v(xdut.gp_n) from=3n to=10n > /dev/null
if fn_p_low lt $trip
  meas tran t_fp trig v(clk) val=$trip rise=1 targ v(xdut.fn_p) val=$trip fall=1 > /dev/null
end
if fn_n_low lt $trip
  meas tran t_fn trig v(clk) val=$trip rise=1 targ v(xdut.fn_n) val=$trip fall=1 > /dev/null
end
if gp_p_high gt $trip
  meas tran t_gp trig v(clk) val=$trip rise=1 targ v(xdut.gp_p) val=$trip rise=1 > /dev/null
end
if gp_n_high gt $trip
  meas tran t_gn trig v(clk) val=$trip rise=1 targ v(xdut.gp_n) val=$trip rise=1 > /dev/null
end
let f_nmos = 1/(t_fp + t_fn)
let f_pmos = 1/(t_gp + t_gn)
set f_nmos = $&f_nmos
set f_pmos = $&f_pmos
print f_nmos f_pmos

* RELEASE POINT
* The first stage hands over to the second where the mean of fn_p and fn_n passes mid-supply.
* The split of fn there, over the two decisions, is the first stage's gain to the release
* devices, and its inverse weighs the second stage at the input (a 10 mV source in series with
* the gate of xrel_p moved the nominal threshold by 0.171 of it at typical, and this gain gave
* 0.196). The second stage integrates from there until the mean of latch_p and latch_n passes
* mid-supply.
let fn_mean = (v(xdut.fn_p) + v(xdut.fn_n))/2
let fn_split = v(xdut.fn_n) - v(xdut.fn_p)
let latch_mean = (v(xdut.latch_p) + v(xdut.latch_n))/2
meas tran t_release_first when fn_mean=$trip fall=1 > /dev/null
meas tran t_release_second when fn_mean=$trip fall=1 td=10n > /dev/null
meas tran t_latch_first when latch_mean=$trip rise=1 > /dev/null
meas tran t_latch_second when latch_mean=$trip rise=1 td=10n > /dev/null
meas tran split_first find fn_split at=$&t_release_first > /dev/null
meas tran split_second find fn_split at=$&t_release_second > /dev/null
meas tran latch_first find latch_mean at=$&t_release_first > /dev/null
meas tran latch_second find latch_mean at=$&t_release_second > /dev/null
let second_stage_gain = (split_first - split_second)/($first - $second)
let second_stage_weight = 1/second_stage_gain
let latch_ns = (t_latch_first - t_release_first + t_latch_second - t_release_second)*0.5e9
let f_latch = 1/(2*latch_ns*1e-9)
set f_latch = $&f_latch
let latch_release = (latch_first + latch_second)/2
set latch_release = $&latch_release
set weight = $&second_stage_weight
print second_stage_weight latch_ns latch_release

* NOISE
* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is
* an estimate from .noise with the stages frozen at chosen points. A boxcar integration over T
* has a noise bandwidth of 1/(2T). Each input pair's density referred to the inp pin is
* integrated from the conversion rate up to that bandwidth, and the worse pair is taken. The
* second stage is frozen at the release point with fn_p and fn_n held at mid-supply and the
* latch nodes at their level then. Its density referred to the gate of xrel_p is integrated up
* to the bandwidth of its own integration, and the weight above refers it to the input. The two
* stages add in power. The estimate ignores the change of gm during each swing.
alterparam clk_start = $&supply
alterparam en_start = $&supply
alterparam hold_start = 0
alterparam rbias = 1k
alterparam rhold = 100
reset
noise v(xdut.fn_p, xdut.fn_n) vnoise dec 50 100k $f_nmos
let noise_uv_nmos = inoise_total*1e6
print noise_uv_nmos
set nmos = $&noise_uv_nmos
noise v(xdut.gp_n, xdut.gp_p) vnoise dec 50 100k $f_pmos
let noise_uv_pmos = inoise_total*1e6
print noise_uv_pmos
set pmos = $&noise_uv_pmos
alterparam fn_level = $trip
alterparam latch_level = $latch_release
alterparam rlatch = 100
reset
alter vhold_fp acmag = 1
noise v(xdut.latch_n, xdut.latch_p) vhold_fp dec 50 100k $f_latch
let noise_uv_gate = inoise_total*1e6
let noise_uv_second = noise_uv_gate*$weight
let noise_uv_first = ($nmos gt $pmos) ? $nmos : $pmos
print noise_uv_gate noise_uv_second noise_uv_first
if $weight gt 0
  let noise_uv = sqrt(noise_uv_first^2 + noise_uv_second^2)
  print noise_uv
end
.endc
.end
"""

OFFSET_RANGE = 0.04     # V either side of zero
OFFSET_STEPS = 12       # 20 uV
COMPARATOR_STEP = "0.02n"


def comparator_figures(folder, header, netlist, vcm, pin_p, pin_n, quarter, step=COMPARATOR_STEP):
    """Threshold (V, top against ref), decision time (s) and noise (V rms) of the comparator."""
    includes = f'.include "{header}"\n.include "{netlist}"\n'
    deck = COMPARATOR_DECK.format(includes=includes, vcm=f"{vcm:.6g}", pin_p=f"{pin_p:.6g}",
                                  pin_n=f"{pin_n:.6g}", quarter=f"{quarter:.6g}", low=-OFFSET_RANGE,
                                  high=OFFSET_RANGE, steps=OFFSET_STEPS, step=step)
    printed = simulate(deck, folder, "comparator")
    low, high, rise, fall, weight, noise_uv = needed(
        printed, ["threshold_low", "threshold_high", "decide_rise_ns", "decide_fall_ns", "second_stage_weight",
                  "noise_uv"], "comparator")
    if low <= -OFFSET_RANGE * (1 - 1e-9) or high >= OFFSET_RANGE * (1 - 1e-9):
        raise MeasurementError(f"the comparator threshold lies beyond {OFFSET_RANGE * 1e3:g} mV")
    if min(rise, fall) <= 0:
        raise MeasurementError(f"decision times {rise:g} and {fall:g} ns are not positive")
    if not 0 < weight < 1 or noise_uv <= 0:
        raise MeasurementError(f"second stage weight {weight:g} or noise {noise_uv:g} uV out of range")
    return {"threshold": (low + high) / 2, "delay": max(rise, fall) * 1e-9, "noise": noise_uv * 1e-6}


# INPUT PATH WHILE TRACKING
# The off drivers of the five plates on vs leak at fast_hot, so the plates track a few tens of uV
# away from the source. The deck holds the tracking state at each input level, and the model takes
# the plates' level below the source, weighed by their capacitance, as a cubic in vin.
SOURCE_RESISTANCE = 1e3     # input source of the transistor benches
TRACK_LEVELS = 9            # input levels from vss to vref
SAMPLED = ("bm3", "bm2", "bm1", "bm0", "bs")

TRACKING_DECK = """KOLSAR model: input current and plate levels while tracking
.include "{header}"
.include "{netlist}"

* TRACKING STATE
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm vcm 0 {{vref/2}}
vsample sample 0 {{vdd}}
vrst rst 0 {{vdd}}
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* INPUT PATH
vin_source vin_source 0 0
rin vin_source vin {resistance:g}
xsample vin vs sample vdd 0 sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac

* The nodes between off devices have no other path.
.option rshunt=1e12

.control
{levels}
.endc
.end
"""


def tracking_deck(header, netlist, vref):
    # One sweep rather than an operating point a level, since each step starts from the last.
    lines = [f"dc vin_source 0 {vref:.6g} {vref / (TRACK_LEVELS - 1):.6g}"]
    for index in range(TRACK_LEVELS):
        lines += [f"let level_{index} = v(vin_source)[{index}]", f"let current_{index} = -i(vin_source)[{index}]"]
        lines += [f"let {plate}_{index} = v(xdac.{plate})[{index}]" for plate in SAMPLED]
        lines.append("print " + " ".join([f"level_{index}", f"current_{index}"] +
                                         [f"{plate}_{index}" for plate in SAMPLED]))
    return TRACKING_DECK.format(header=header, netlist=netlist, resistance=SOURCE_RESISTANCE, levels="\n".join(lines))


def input_path(printed, weights):
    """Input current (A) and the plates' weighted level below the source (V) at each input level."""
    total = sum(weights.values())
    if total <= 0:
        raise MeasurementError("the sampled plates have no capacitance")
    levels, currents, drops = [], [], []
    for index in range(TRACK_LEVELS):
        names = [f"level_{index}", f"current_{index}"] + [f"{plate}_{index}" for plate in SAMPLED]
        level, current, *plates = needed(printed, names, "tracking")
        levels.append(level)
        currents.append(current)
        drops.append(level - sum(weights[plate] * value for plate, value in zip(SAMPLED, plates)) / total)
    levels = np.array(levels)
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the tracking run's input levels do not rise")
    if max(abs(value) for value in drops) > 1e-3:
        raise MeasurementError(f"the plates track {max(drops, key=abs) * 1e3:.3g} mV from the source")
    return levels, np.array(currents), np.array(drops)


def tracking_drop(folder, header, netlist, vref, weights):
    """The model's cubic for the plates' level below vin, and the input current's extremes (A)."""
    printed = simulate(tracking_deck(header, netlist, vref), folder, "tracking")
    levels, currents, drops = input_path(printed, weights)
    cubic = np.polyfit(levels, drops, 3)[::-1]
    return cubic, currents.min(), currents.max(), np.abs(drops).max()


# IN-CORE THRESHOLD
# The comparator on the extracted DAC core, held at one trial code, so that its kick leaves top
# through the plates, their drivers and the vref pin's 100 Ohm, and ref through Cr and its plate's
# drivers, as in a conversion. The residue is set through bench switches that open before the
# clk_cmp edge, and bisected to the decision's threshold.
CORE_CODE = 128         # halfway through the in-core thresholds of trials 16 to 254 at fast_hot
CORE_RANGE = 2e-3       # V either side of zero
CORE_STEPS = 9          # 8 uV

CORE_DECK = """KOLSAR model: comparator threshold in the DAC core
.include "{header}"
.include "{netlist}"
.param vfirst=0
.param vcmin={{vref/2}}
.csparam supply={{vdd}}

* SUPPLIES AND REFERENCE
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref 100
vcm vcm_source 0 {{vcmin}}
rvcm vcm_source vcm 100
vvs vs_source 0 {{vcmin}}
rvs vs_source vs 1k

* HOLD STATE
* rst resets top, top_lsb and ref, then falls while the bench switches still hold top and ref.
vsample sample_source 0 0
rsample sample_source sample 100
vrst rst_source 0 pwl(0 {{vdd}} 4n {{vdd}} 6n 0)
rrst rst_source rst 100
{bits}

* RESIDUE
vtop src_p 0 {{vcmin+vfirst/2}}
vref_node src_n 0 {{vcmin-vfirst/2}}
vhold hold 0 pwl(0 1 9n 1 9.1n 0)
stop src_p top hold 0 release
sref src_n ref hold 0 release
.model release sw vt=0.5 vh=0 ron=1k roff=1e15

* COMPARATOR
vclk clk_source 0 pwl(0 0 10n 0 10.1n {{vdd}})
rclk clk_source clk_cmp 100
ven en_source 0 pwl(0 0 1n 0 3n {{vdd}})
ren en_source cmp_en 100
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xcmp top ref clk_cmp cmp_en cmp vdd 0 comparator
ccmp cmp 0 5f

* The comparator's inner nodes hold under 1 fC, so the step is capped through the decision.
.tran 20p 16n 0 20p

.control
save v(cmp)
let trip = supply/2
set trip = $&trip
""" + bisection("decided", "v(cmp) at=15.9n") + """let core_low = $low
let core_high = $high
print core_low core_high
.endc
.end
"""


def core_deck(header, netlist, code=CORE_CODE):
    if not 0 <= code < 1 << BITS:
        raise MeasurementError(f"{code} is no trial code")
    bits = []
    for position in range(BITS - 1, -1, -1):
        level = "{vdd}" if code >> position & 1 else "0"
        bits += [f"vd{position} d{position}_source 0 {level}", f"rd{position} d{position}_source d{position} 100"]
    return CORE_DECK.format(header=header, netlist=netlist, bits="\n".join(bits), low=-CORE_RANGE,
                            high=CORE_RANGE, steps=CORE_STEPS)


def core_threshold(folder, header, netlist, code=CORE_CODE):
    """The comparator's threshold in the DAC core at a trial code (V, top against ref)."""
    printed = simulate(core_deck(header, netlist, code), folder, "core_threshold")
    low, high = needed(printed, ["core_low", "core_high"], "core_threshold")
    if high <= low or low <= -CORE_RANGE * (1 - 1e-9) or high >= CORE_RANGE * (1 - 1e-9):
        raise MeasurementError(f"the threshold in the core lies beyond {CORE_RANGE * 1e3:g} mV")
    return (low + high) / 2


# ARRAY SOLUTION
def solve(values):
    """Top minus ref per volt of vin and its kT/C noise, from the same equations as the model."""
    plate = {node: {p: values[plate_name(node, p)] for p in PLATES} for node in FLOATING}
    couple = np.zeros((3, 3))
    for pair, name in COUPLINGS.items():
        a, b = (FLOATING.index(node) for node in pair)
        couple[a, b] = couple[b, a] = values[name]
    ground = np.array([values["c_top"], values["c_top_lsb"] + values["c_term"], values["c_ref"] + values["c_ref_par"]])
    total = ground + couple.sum(axis=1) + np.array([sum(plate[node].values()) for node in FLOATING])
    matrix = np.diag(total) - couple
    inverse = np.linalg.inv(matrix)
    difference = inverse[0] - inverse[2]
    sampled = np.array([sum(plate[node][p] for p in PLATES[:5]) for node in FLOATING])
    gain = difference @ sampled
    ktc = math.sqrt(BOLTZMANN * values["temperature"] * np.sum(difference ** 2 * total))
    return {"gain": gain, "ktc": ktc, "total": total}


# MODEL RUN
def run(command, folder, log):
    with open(folder / log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode or re.search(r"error|fatal", (folder / log).read_text(errors="replace"), re.I):
        raise MeasurementError(f"{command[0]} failed, see {folder / log}")


def run_model(folder, root, parameters, inputs):
    """Sampling instants and codes of the model for the given input levels, one a conversion."""
    with open(folder / "model.params", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")
    (folder / "model_inputs.txt").write_text("".join(f"{value:.12e}\n" for value in inputs))

    sources = [root / "model/kolsar_model_bench.sv", root / "model/kolsar_model.sv", root / "rtl/sar_logic.sv"]
    run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(path) for path in sources], folder, "iverilog.log")
    run(["vvp", "-n", "model.vvp", "+kolsar_params=model.params", "+inputs=model_inputs.txt",
         "+codes=model_codes.txt"], folder, "vvp.log")

    times, codes = read_record(folder / "model_codes.txt", len(inputs))
    if times.size > 1 and np.max(np.abs(np.diff(times) - PERIOD)) > 1e-12:
        raise MeasurementError("the sampling instants are not evenly spaced at 10 us")
    return times, codes


# PARAMETERS
def environment():
    try:
        settings = {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "cap": os.environ["SIGNOFF_CAP"],
            "pdk_root": os.environ["PDK_ROOT"],
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the environment lacks {error}")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    settings["seed"] = int(seed) if seed else None
    return settings


def model_parameters(settings, mismatch, threshold=None):
    """The parameter file's values at the run's corner, and the figures they came from.

    A threshold (V, top against ref) given from the comparator in the core replaces the
    comparator's own.
    """
    folder = settings["folder"]
    netlist = settings["netlist"].read_text()
    law = kit_law(settings["pdk_root"], settings["cap"])
    generator = np.random.default_rng(settings["seed"]) if mismatch else None
    values, code_lines = array_capacitance(netlist, law, settings["temp"], generator)

    devices = device_capacitance(folder, settings["header"], netlist)
    values["c_top"] += devices["device_top"]
    values["c_top_lsb"] += devices["device_lsb"]
    values["c_ref_par"] += devices["device_ref"]

    # vcm_gen is not simulated. The model is linear, so vcm only sets the common mode of top
    # and ref, and the comparator runs there too.
    vref = settings["vref"]
    values.update(vref=vref, vcm=vref / 2, temperature=settings["temp"] + 273.15)
    array = solve(values)
    lsb = vref / (1 << BITS) * array["gain"]
    pins = array["total"] - np.array([devices["comparator_top"], 0, devices["comparator_ref"]])
    comparator = comparator_figures(folder, settings["header"], settings["netlist"], vref / 2,
                                    pins[0], pins[2], lsb / 4)

    # The comparator's threshold is where top minus ref flips it, so the offset that the
    # model adds to top minus ref has the other sign.
    decided = comparator["threshold"] if threshold is None else threshold
    values.update(offset=-decided, noise=comparator["noise"], delay=comparator["delay"],
                  half_cycle=PERIOD / 20, seed=settings["seed"] or 1)

    # INPUT PATH
    weights = {plate: values[plate_name("top", plate)] for plate in SAMPLED}
    cubic, least, most, widest = tracking_drop(folder, settings["header"], settings["netlist"], vref, weights)
    values.update({f"drop{power}": coefficient for power, coefficient in enumerate(cubic)})

    # The transistors are noiseless in a transient, so a nominal run, which is compared with them
    # or held to the static solve of the array, carries neither comparator noise nor kT/C.
    if not mismatch:
        values.update(noise=0.0, temperature=0.0)
    figures = {
        "cmp_offset_mv": comparator["threshold"] * 1e3,
        "model_threshold_mv": decided * 1e3,
        "cmp_delay_ns": comparator["delay"] * 1e9,
        "cmp_noise_uv": comparator["noise"] * 1e6,
        "ktc_uv": array["ktc"] * 1e6,
        "attenuation": array["gain"],
        "c_top_ff": array["total"][0] * 1e15,
        "c_bridge_ff": values["c_bridge"] * 1e15,
        "c_top_lsb_ff": values["c_top_lsb"] * 1e15,
        "c_code_lines_af": code_lines * 1e18,
        "input_current_min_na": least * 1e9,
        "input_current_max_na": most * 1e9,
        "input_drop_uv": widest * 1e6,
    }
    return values, figures


def ramp(vref, offset_lsb, hits=HITS_PER_CODE):
    lsb = vref / (1 << BITS)
    margin = (RAMP_MARGIN + abs(offset_lsb)) * lsb
    samples = math.ceil(hits * (vref + 2 * margin) / lsb)
    return -margin, (vref + 2 * margin) / (samples - 1), samples


def main():
    began = time.monotonic()
    root = Path.cwd()
    try:
        settings = environment()
        # Without a seed the row has no samples (adc_dc, or a nominal run), and no
        # capacitor mismatch is drawn.
        sampled = settings["seed"] is not None
        values, figures = model_parameters(settings, mismatch=sampled)
        vref = values["vref"]
        offset_lsb = values["offset"] / figures["attenuation"] / (vref / (1 << BITS))
        start, step, count = ramp(vref, offset_lsb, HITS_PER_CODE if sampled else NOMINAL_HITS)
        levels = [start + step * index for index in range(count)]
        amplitude = vref / 2 * 10 ** (SINE_LEVEL_DB / 20)
        cycles = coherent_cycles(SINE_SAMPLES, SINE_CYCLES)
        levels += [vref / 2 + amplitude * math.sin(2 * math.pi * cycles * index / SINE_SAMPLES)
                   for index in range(SINE_SAMPLES)]
        _, codes = run_model(settings["folder"], root, values, levels)

        linearity = code_density(codes[:count], start, step, BITS, vref)
        sndr_db = sndr(codes[count:], cycles)
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    printed = {
        "dnl_lsb": linearity["dnl_lsb"],
        "inl_lsb": linearity["inl_lsb"],
        "sndr_db": sndr_db,
        "enob": enob(sndr_db),
        "offset_lsb": linearity["offset_lsb"],
        "gain_error_lsb": linearity["gain_error_lsb"],
        **figures,
        "hits_per_code": linearity["hits"],
        "sine_cycles": cycles,
        "run_s": time.monotonic() - began,
    }
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
