import math
import sys
from pathlib import Path

import model
import write_adc_decks
from conversions import figures
from ngspice_run import MeasurementError, needed, printed_values


def main():
    root = Path.cwd()
    try:
        settings = model.environment()

        # One deck a code, each woken from sleep, side by side
        decks = [(f"adc_wake_{code}", write_adc_decks.adc_wake(code, f"adc_wake_{code}.txt"))
                 for code in write_adc_decks.WAKE_CODES]
        parts = []
        for (name, _), (table, log) in zip(decks, write_adc_decks.convert(settings, root, decks)):
            part = figures(table, settings["vdd"], expected=1, wake=True)
            part["top_lsb_min_v"], part["top_lsb_max_v"] = needed(printed_values(log), ["top_lsb_min_v", "top_lsb_max_v"], name)
            parts.append(part)
    except (MeasurementError, OSError) as error:
        print(f"adc_wake: {error}", file=sys.stderr)
        return 1

    printed = {"code_error_lsb": max(part["code_error_lsb"] for part in parts), "conversions": len(parts)}
    for number, part in enumerate(parts):
        printed[f"code_{number:02d}"] = part["code_00"]
        printed[f"ideal_{number:02d}"] = part["ideal_00"]
    for name, pick in (("wake_us", max), ("vcm_sample_min_v", min), ("vcm_sample_max_v", max),
                       ("vcm_wake_max_v", max), ("top_lsb_min_v", min), ("top_lsb_max_v", max)):
        printed[name] = pick(part[name] for part in parts)

    for name, value in printed.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"adc_wake: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
