import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model
import write_adc_decks
from conversions import conversions, ideal_code, summary
from ngspice_run import MeasurementError, needed, printed_values


def transistors(settings, root):
    """The 16 DC inputs converted by the transistor core with co-simulated logic, in four decks side by side."""
    parts = write_adc_decks.adc_dc_parts()
    decks = [(f"adc_dc_{number + 1}", write_adc_decks.adc_dc(codes, f"adc_dc_{number + 1}.txt"))
             for number, codes in enumerate(parts)]
    results, lows, highs = [], [], []
    for codes, (name, _), (table, log) in zip(parts, decks, write_adc_decks.convert(settings, root, decks)):
        part = conversions(table, settings["vdd"])
        if len(part) != len(codes):
            raise MeasurementError(f"{name}: {len(part)} conversions finished, {len(codes)} expected")
        low, high = needed(printed_values(log), ["top_lsb_min_v", "top_lsb_max_v"], name)
        results += part
        lows.append(low)
        highs.append(high)

    printed = summary(results)
    printed.update(top_lsb_min_v=min(lows), top_lsb_max_v=max(highs))
    return printed, [item["vin"] for item in results]


def model_setup(settings):
    """The nominal model's values at the corner, with the comparator's threshold in the core."""
    threshold = model.core_threshold(settings["folder"], settings["header"], settings["netlist"])
    return model.model_parameters(settings, mismatch=False, threshold=threshold)


def model_codes(root, folder, values, inputs):
    """The same inputs converted by the nominal model."""
    _, codes = model.run_model(folder, root, values, inputs)
    return [int(code) for code in codes]


# CODE TABLE
def code_table(text):
    """Every input's ideal code beside the transistors' and the model's, from the bench's printed lines."""
    values = printed_values(text)
    names = [(f"ideal_{number:02d}", f"code_{number:02d}", f"model_code_{number:02d}")
             for number in range(len(write_adc_decks.CODES))]
    missing = [name for row in names for name in row if name not in values]
    if missing:
        raise MeasurementError(f"the log has no {', '.join(missing)}")
    lines = [f"{'input (LSB)':>12} {'ideal':>6} {'transistors':>12} {'model':>6}"]
    for code, row in zip(write_adc_decks.CODES, names):
        ideal, transistor, modelled = (int(values[name]) for name in row)
        lines.append(f"{code + 0.5:>12} {ideal:>6} {transistor:>12} {modelled:>6}")
    return lines


def print_codes(path):
    try:
        lines = code_table(Path(path).read_text())
    except (MeasurementError, OSError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(arguments=()):
    if arguments:
        if len(arguments) != 2 or arguments[0] != "--codes":
            print("usage: adc_dc.py [--codes COMMAND_LOG]", file=sys.stderr)
            return 2
        return print_codes(arguments[1])
    root = Path.cwd()
    try:
        settings = model.environment()

        # TRANSISTORS
        # The model's own runs go beside the four decks, since adc_dc is CI's longest bench.
        with ThreadPoolExecutor(1) as pool:
            setup = pool.submit(model_setup, settings)
            printed, sampled = transistors(settings, root)
            values, parameters = setup.result()
        vref = settings["vref"]
        inputs = [(code + 0.5) * vref / 256 for code in write_adc_decks.CODES]
        for level, wanted in zip(sampled, inputs):
            if abs(level - wanted) > 1e-9:
                raise MeasurementError(f"the transistors sampled {level:.6g} V where the model takes {wanted:.6g} V")

        # MODEL
        codes = model_codes(root, settings["folder"], values, inputs)
    except (MeasurementError, OSError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1

    transistor = [printed[f"code_{number:02d}"] for number in range(len(inputs))]
    printed["code_diff_lsb"] = max(abs(a - b) for a, b in zip(transistor, codes))
    printed["model_error_lsb"] = max(abs(code - ideal_code(level, vref)) for code, level in zip(codes, inputs))
    printed.update({f"model_code_{number:02d}": code for number, code in enumerate(codes)})
    for name in ("cmp_offset_mv", "model_threshold_mv", "cmp_delay_ns", "cmp_noise_uv", "ktc_uv", "attenuation",
                 "input_drop_uv"):
        printed[name] = parameters[name]

    for name, value in printed.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"adc_dc: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
