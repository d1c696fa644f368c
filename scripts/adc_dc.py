import math
import sys
from pathlib import Path

import model
import write_adc_decks
from conversions import conversions, figures, ideal_code, read_table
from ngspice_run import MeasurementError, needed, printed_values, run_deck

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def transistors(settings, root):
    """The 16 DC inputs converted by the transistor core with co-simulated logic."""
    folder = settings["folder"]
    kit_cells = Path(settings["pdk_root"], KIT_CELLS)
    for path in (root / write_adc_decks.COSIM_MODEL, kit_cells):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    write_adc_decks.cosim_include(root, folder)
    deck = write_adc_decks.adc_dc(write_adc_decks.WAKE + write_adc_decks.SAMPLE_DELAY)
    deck = write_adc_decks.with_run_files(deck, settings["header"], kit_cells, settings["netlist"], root)
    log = run_deck(deck, folder, "adc_dc")

    table = read_table(folder / "adc_dc.txt")
    printed = figures(table, settings["vdd"], expected=len(write_adc_decks.CODES))
    extremes = needed(printed_values(log), ["top_lsb_min_v", "top_lsb_max_v"], "adc_dc")
    printed.update(top_lsb_min_v=extremes[0], top_lsb_max_v=extremes[1])
    return printed, [item["vin"] for item in conversions(table, settings["vdd"])]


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
