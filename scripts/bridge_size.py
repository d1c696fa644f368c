"""Bridge capacitor side from an extracted DAC netlist, for Cb = (16 Cu + Cp)/15."""
import argparse
import math
import re
import sys

AREA_FF = 1.5           # cap_cmim, fF per um2
PERIMETER_FF = 0.04     # fF per um of edge
UNIT_UM = 5.5


def mim(side):
    return AREA_FF * side * side + PERIMETER_FF * 4 * side


def parasitics(text, node="top_lsb", other="top"):
    """Wiring capacitance on node, to the other plate of the bridge and to everything else, in fF."""
    coupling = rest = 0.0
    found = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or node not in fields[1:3]:
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor: {line}")
        value = float(re.sub(r"[fF]$", "e-15", fields[3])) * 1e15
        found = True
        if other in fields[1:3]:
            coupling += value
        else:
            rest += value
    if not found:
        raise ValueError(f"no wiring capacitance on {node}")
    return coupling, rest


def bridge_side(coupling, rest):
    """Side of a square cap_cmim whose value plus the plate-to-plate wiring gives the bridge."""
    wanted = (16 * mim(UNIT_UM) + rest) / 15 - coupling
    side = (-4 * PERIMETER_FF + math.sqrt((4 * PERIMETER_FF) ** 2 + 4 * AREA_FF * wanted)) / (2 * AREA_FF)
    return wanted, side


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            coupling, rest = parasitics(handle.read())
    except (OSError, ValueError) as error:
        print(f"bridge_size: {error}", file=sys.stderr)
        return 2
    wanted, side = bridge_side(coupling, rest)
    print(f"cp_ff = {rest:.3f}")
    print(f"top_coupling_ff = {coupling:.3f}")
    print(f"bridge_ff = {wanted:.3f}")
    print(f"bridge_side_um = {side:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
