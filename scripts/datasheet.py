import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from linearity import MeasurementError, code_density, read_record  # noqa: E402
from model import BITS, SINE_SAMPLES  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
WIDTH = 6.4  # in
DPI = 110

# Power parts as adc_power prints them, in the order of the bar chart
POWER_PARTS = {
    "power_logic_uw": "logic (kit cells)",
    "power_vref_vcm_uw": "vcm_gen from vref",
    "power_vdd_cmp_uw": "comparator",
    "power_vdd_dac_uw": "plate drivers from vdd",
    "power_vref_dac_uw": "array from vref",
    "power_vdd_sample_uw": "sample switch",
    "power_vdd_vcm_uw": "vcm_gen from vdd",
}


# RUN OUTPUTS
def read_figures(path):
    """The "name = number" lines of a bench log, each name once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise MeasurementError(f"{path} prints {name} twice")
        figures[name] = value
    if not figures:
        raise MeasurementError(f"{path} prints no figures")
    return figures


def model_sample(folder):
    """Figures and record of one model run: the ramp's linearity and the sine's codes."""
    figures = read_figures(folder / "command.log")
    for name in ("dnl_lsb", "inl_lsb", "sndr_db", "hits_per_code", "sine_cycles"):
        if name not in figures:
            raise MeasurementError(f"{folder / 'command.log'} has no {name}")
    try:
        levels = np.loadtxt(folder / "model_inputs.txt", ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the inputs of {folder}: {error}")
    count = levels.size - SINE_SAMPLES
    if count <= 0:
        raise MeasurementError(f"{folder} holds no ramp before its sine")
    _, codes = read_record(folder / "model_codes.txt", levels.size)
    step = levels[1] - levels[0]
    linearity = code_density(codes[:count], levels[0], step, BITS, 1.0)
    for name in ("dnl_lsb", "inl_lsb"):
        if not math.isclose(linearity[name], figures[name], rel_tol=1e-4, abs_tol=1e-5):
            raise MeasurementError(f"{folder}: {name} {linearity[name]:.6g} against {figures[name]:.6g} printed")
    return {"figures": figures, "linearity": linearity, "sine": codes[count:], "name": folder.name}


def model_samples(run, corner="typical"):
    """The mismatch samples of a model run at one corner. The nominal run of dnl_nominal is no sample."""
    folders = sorted({path.parent for path in Path(run).rglob("model_codes.txt")
                      if path.parent.name.startswith(f"{corner}_sample_")})
    if not folders:
        raise MeasurementError(f"{run} holds no model run at {corner}")
    return [model_sample(folder) for folder in folders]


# PLOTS
def linearity_plot(samples, png):
    worst = max(samples, key=lambda sample: sample["figures"]["dnl_lsb"])
    codes = np.arange(1, (1 << BITS) - 1)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, 4.2))
    for sample in samples:
        upper.plot(codes, sample["linearity"]["dnl"], color="0.8", linewidth=0.6)
        lower.plot(np.arange(1, (1 << BITS)), sample["linearity"]["inl"], color="0.8", linewidth=0.6)
    upper.plot(codes, worst["linearity"]["dnl"], color="C0", linewidth=0.9)
    lower.plot(np.arange(1, (1 << BITS)), worst["linearity"]["inl"], color="C0", linewidth=0.9)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis, limit in ((upper, 0.5), (lower, 1.0)):
        axis.axhline(limit, color="C3", linewidth=0.6, linestyle="--")
        axis.axhline(-limit, color="C3", linewidth=0.6, linestyle="--")
        axis.grid(linewidth=0.3)
    upper.set_title(f"Model at typical, {len(samples)} mismatch samples, worst DNL in colour "
                    f"({worst['figures']['dnl_lsb']:.2f} LSB)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return worst


def spectrum_plot(samples, png):
    lowest = min(samples, key=lambda sample: sample["figures"]["sndr_db"])
    median = sorted(samples, key=lambda sample: sample["figures"]["sndr_db"])[len(samples) // 2]
    figure, axis = plt.subplots(figsize=(WIDTH, 3.2))
    for sample, colour, label in ((lowest, "C3", "lowest"), (median, "C0", "median")):
        codes = np.asarray(sample["sine"], dtype=float)
        window = codes - codes.mean()
        power = np.abs(np.fft.rfft(window)) ** 2
        power /= power.max()
        frequency = np.arange(power.size) * 100.0 / codes.size
        axis.plot(frequency, 10 * np.log10(np.maximum(power, 1e-15)), color=colour, linewidth=0.6,
                  label=f"{label} of {len(samples)}: SNDR {sample['figures']['sndr_db']:.1f} dB")
    axis.set_xlim(0, 50)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz), 100 kS/s")
    axis.set_ylabel("dB to the tone")
    axis.set_title(f"Model at typical, {int(lowest['figures']['sine_cycles'])} cycles in {SINE_SAMPLES} samples, "
                   "-0.3 dBFS", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return lowest


def power_plot(figures, png):
    missing = [name for name in (*POWER_PARTS, "power_uw") if name not in figures]
    if missing:
        raise MeasurementError(f"the power run prints no {', '.join(missing)}")
    parts = [figures[name] for name in POWER_PARTS]
    if abs(sum(parts) - figures["power_uw"]) > 0.01 * figures["power_uw"]:
        raise MeasurementError(f"the parts add up to {sum(parts):.4g} uW, the total is {figures['power_uw']:.4g} uW")
    figure, axis = plt.subplots(figsize=(WIDTH, 2.8))
    labels = list(POWER_PARTS.values())
    axis.barh(labels[::-1], parts[::-1], color="C0")
    for index, value in enumerate(parts[::-1]):
        axis.text(value, index, f" {value:.3f}", va="center", fontsize=8)
    axis.set_xlabel("uW")
    axis.set_xlim(0, max(parts) * 1.25)
    axis.set_title(f"Power at typical, 100 kS/s, transistors: {figures['power_uw']:.2f} uW in all", fontsize=9)
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="signoff sim folder of the model bench")
    parser.add_argument("--power", required=True, help="log of the adc_power bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        samples = model_samples(args.model)
        worst = linearity_plot(samples, out / "datasheet_linearity.png")
        lowest = spectrum_plot(samples, out / "datasheet_spectrum.png")
        power = read_figures(args.power)
        power_plot(power, out / "datasheet_power.png")
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"model samples = {len(samples)}")
    print(f"worst dnl_lsb = {worst['figures']['dnl_lsb']:.3f} ({worst['name']})")
    print(f"worst inl_lsb = {max(sample['figures']['inl_lsb'] for sample in samples):.3f}")
    print(f"lowest sndr_db = {lowest['figures']['sndr_db']:.2f} ({lowest['name']})")
    print(f"power_uw = {power['power_uw']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
