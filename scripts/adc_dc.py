import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model
import write_adc_decks
from conversions import conversions, ideal_code, read_table, summary
from ngspice_run import MeasurementError, needed, printed_values, run_deck

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def transistors(settings, root):
    """The 16 DC inputs converted by the transistor core with co-simulated logic.

    The inputs run in four decks side by side, one ngspice thread each. Every deck but the
    first converts the input before its first one as a lead, so that each input follows
    the same conversion as in one deck of all 16.
    """
    folder = settings["folder"]
    kit_cells = Path(settings["pdk_root"], KIT_CELLS)
    for path in (root / write_adc_decks.COSIM_MODEL, kit_cells):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    write_adc_decks.cosim_include(root, folder)
    parts = write_adc_decks.adc_dc_parts()

    def convert(number):
        codes, lead = parts[number]
        name = f"adc_dc_{number + 1}"
        deck = write_adc_decks.adc_dc(codes, f"{name}.txt", lead)
        deck = write_adc_decks.with_run_files(deck, settings["header"], kit_cells, settings["netlist"], root)
        log = run_deck(deck, folder, name)
        results = conversions(read_table(folder / f"{name}.txt"), settings["vdd"])
        expected = len(codes) + (lead is not None)
        if len(results) != expected:
            raise MeasurementError(f"{name}: {len(results)} conversions finished, {expected} expected")
        extremes = needed(printed_values(log), ["top_lsb_min_v", "top_lsb_max_v"], name)
        return results[len(results) - len(codes):], extremes

    with ThreadPoolExecutor(len(parts)) as pool:
        runs = [pool.submit(convert, number) for number in range(len(parts))]
    results, lows, highs = [], [], []
    for run in runs:
        part, (low, high) = run.result()
        results += part
        lows.append(low)
        highs.append(high)

    printed = summary(results)
    printed.update(top_lsb_min_v=min(lows), top_lsb_max_v=max(highs))
    return printed, [item["vin"] for item in results]


def model_codes(settings, root, inputs):
    """The same inputs converted by the model at the corner, with nominal capacitors."""
    values, parameters = model.model_parameters(settings, mismatch=False)
    _, codes = model.run_model(settings["folder"], root, values, inputs)
    return [int(code) for code in codes], parameters


def main():
    root = Path.cwd()
    try:
        settings = model.environment()

        # TRANSISTORS
        printed, sampled = transistors(settings, root)
        vref = settings["vref"]
        inputs = [(code + 0.5) * vref / 256 for code in write_adc_decks.CODES]
        for level, wanted in zip(sampled, inputs):
            if abs(level - wanted) > 1e-9:
                raise MeasurementError(f"the transistors sampled {level:.6g} V where the model takes {wanted:.6g} V")

        # MODEL
        codes, parameters = model_codes(settings, root, inputs)
    except (MeasurementError, OSError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1

    transistor = [printed[f"code_{number:02d}"] for number in range(len(inputs))]
    printed["code_diff_lsb"] = max(abs(a - b) for a, b in zip(transistor, codes))
    printed["model_error_lsb"] = max(abs(code - ideal_code(level, vref)) for code, level in zip(codes, inputs))
    printed.update({f"model_code_{number:02d}": code for number, code in enumerate(codes)})
    for name in ("cmp_offset_mv", "cmp_delay_ns", "cmp_noise_uv", "ktc_uv", "attenuation"):
        printed[name] = parameters[name]

    for name, value in printed.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"adc_dc: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
