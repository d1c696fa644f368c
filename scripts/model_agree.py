import math
import subprocess
import sys
from pathlib import Path

import model
import write_adc_decks
from adc_power import cosim_include
from conversions import MeasurementError as ConversionError, conversions, ideal_code, read_table
from linearity import MeasurementError

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def transistor_deck(header, kit_cells, netlist, root):
    """benches/adc_dc.sp as its generator writes it, with the run's header and cells."""
    deck = write_adc_decks.adc_dc(write_adc_decks.WAKE + write_adc_decks.SAMPLE_DELAY)
    includes = {
        ".include $ROOT/circuits/kolsar_core.spice":
            f'.include "{header}"\n.include "{kit_cells}"\n.include "{netlist}"\n'
            f'.include "{root}/circuits/kolsar_core.spice"',
        ".include $ROOT/benches/sar_logic_cosim.spice": '.include "sar_logic_cosim.spice"',
    }
    for line, replacement in includes.items():
        if deck.count(line) != 1:
            raise MeasurementError(f"the adc_dc deck has no single line {line}")
        deck = deck.replace(line, replacement)
    return deck


def transistor_codes(settings, root):
    folder = settings["folder"]
    kit_cells = Path(settings["pdk_root"], KIT_CELLS)
    for path in (root / "build/rtl/sar_logic.vvp", kit_cells):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    try:
        cosim_include(root, folder)
    except ConversionError as error:
        raise MeasurementError(str(error))
    deck = transistor_deck(settings["header"], kit_cells, settings["netlist"], root)
    (folder / "adc_dc.sp").write_text(deck)
    with open(folder / "adc_dc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "adc_dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "adc_dc.log").read_text(errors="replace")
    found = model.FAILURES.search(text)
    if found or done.returncode:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise MeasurementError(f"ngspice run adc_dc failed ({reason}), see {folder / 'adc_dc.log'}")
    try:
        results = conversions(read_table(folder / "adc_dc.txt"), settings["vdd"])
    except ConversionError as error:
        raise MeasurementError(str(error))
    if len(results) != len(write_adc_decks.CODES):
        raise MeasurementError(f"{len(results)} conversions finished, {len(write_adc_decks.CODES)} expected")
    return results


def main():
    root = Path.cwd()
    try:
        settings = model.environment()

        # MODEL
        # The row has no samples, so no mismatch is drawn.
        values, figures = model.model_parameters(settings, mismatch=False)
        vref = settings["vref"]
        inputs = [(code + 0.5) * vref / 256 for code in write_adc_decks.CODES]
        _, model_codes = model.run_model(settings["folder"], root, values, inputs)

        # TRANSISTORS
        results = transistor_codes(settings, root)
        for item, level in zip(results, inputs):
            if abs(item["vin"] - level) > 1e-9:
                raise MeasurementError(f"the transistor run sampled {item['vin']:.6g} V where the model took {level:.6g} V")
    except (MeasurementError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    printed = {"code_diff_lsb": max(abs(item["code"] - int(code)) for item, code in zip(results, model_codes))}
    printed["transistor_error_lsb"] = max(abs(item["code"] - ideal_code(item["vin"], item["vref"])) for item in results)
    printed["model_error_lsb"] = max(abs(int(code) - ideal_code(level, vref)) for code, level in zip(model_codes, inputs))
    for number, (item, code) in enumerate(zip(results, model_codes)):
        printed[f"code_transistor_{number:02d}"] = item["code"]
        printed[f"code_model_{number:02d}"] = int(code)
    for name in ("cmp_offset_mv", "cmp_delay_ns", "cmp_noise_uv", "ktc_uv", "attenuation"):
        printed[name] = figures[name]
    for name, value in printed.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"model_agree: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
