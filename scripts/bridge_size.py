"""Bridge capacitor size from an extracted DAC netlist.

Every bottom plate reaches top, ref and top_lsb through its units and its wiring. With top_lsb
loaded by Cq (its units and its own wiring) and a bridge Cb to top, a plate X moves top minus ref
in proportion to (Cq + Cb) (t - r) + Cb l, where t, r and l are its capacitances to top, ref and
top_lsb. The bridge is the Cb for which the four LSB plates weigh exactly 15/16 of an MSB unit.
"""
import argparse
import math
import re
import sys

AREA_FF = 1.5           # cap_cmim, fF per um2
PERIMETER_FF = 0.04     # fF per um of edge
GRID_UM = 0.005
LSB_PLATES = ("bl3", "bl2", "bl1", "bl0")
MSB_PLATES = {"bm3": 8, "bm2": 4, "bm1": 2, "bm0": 1}
PLATES = ("top", "ref", "top_lsb")


def mim(width, length=None):
    length = width if length is None else length
    return AREA_FF * width * length + PERIMETER_FF * 2 * (width + length)


def value_ff(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable value: {text}")
    return float(match.group(1)) * {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}[match.group(2)]


def size_um(fields, key):
    for field in fields:
        if field.startswith(key + "="):
            return float(re.sub(r"u$", "", field[len(key) + 1:]))
    raise ValueError(f"cap_cmim without {key}: {' '.join(fields)}")


def read(text):
    """Capacitance in fF from every net to top, ref and top_lsb, the bridge left out, and the wiring between top_lsb and top."""
    couplings = {}
    wiring_to_top = 0.0
    bridges = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper().startswith("C"):
            if len(fields) < 4:
                raise ValueError(f"unreadable capacitor: {line}")
            value = value_ff(fields[3])
        elif "cap_cmim" in fields:
            value = mim(size_um(fields, "w"), size_um(fields, "l"))
        else:
            continue
        first, second = fields[1:3]
        if {first, second} == {"top", "top_lsb"}:
            if fields[0].upper().startswith("C"):
                wiring_to_top += value
            else:
                bridges += 1
            continue
        for plate, other in ((first, second), (second, first)):
            if plate in PLATES and other != plate:
                couplings.setdefault(other, dict.fromkeys(PLATES, 0.0))[plate] += value
    if bridges > 1:
        raise ValueError(f"{bridges} capacitors between top_lsb and top")
    return couplings, wiring_to_top


def bridge(couplings, wiring_to_top):
    """Total capacitance wanted between top_lsb and top, and the part that the drawn bridge must give."""
    for net, plate in [(net, "top_lsb") for net in LSB_PLATES] + [(net, "top") for net in MSB_PLATES]:
        if couplings.get(net, {}).get(plate, 0.0) <= 0.0:
            raise ValueError(f"no capacitance from {net} to {plate}")
    load = sum(row["top_lsb"] for net, row in couplings.items() if net != "top")

    def total(nets, plate):
        return sum(couplings[net][plate] for net in nets)

    lsb_direct = total(LSB_PLATES, "top") - total(LSB_PLATES, "ref")
    lsb_through = total(LSB_PLATES, "top_lsb")
    units = sum(MSB_PLATES.values())
    msb_direct = (total(MSB_PLATES, "top") - total(MSB_PLATES, "ref")) / units
    msb_through = total(MSB_PLATES, "top_lsb") / units

    # 16 (Cq + Cb)(tL - rL) + 16 Cb lL = 15 (Cq + Cb)(tM - rM) + 15 Cb lM
    direct = 16 * lsb_direct - 15 * msb_direct
    through = 16 * lsb_through - 15 * msb_through
    wanted = -load * direct / (direct + through)
    return wanted, wanted - wiring_to_top, load


def rectangle(value):
    """Sides on the grid whose cap_cmim comes closest to value."""
    side = (-4 * PERIMETER_FF + math.sqrt((4 * PERIMETER_FF) ** 2 + 4 * AREA_FF * value)) / (2 * AREA_FF)
    base = round(side / GRID_UM) * GRID_UM
    choices = [(round(base + GRID_UM * a, 3), round(base + GRID_UM * b, 3)) for a in (-1, 0, 1) for b in (-1, 0, 1)]
    return min(choices, key=lambda pair: (abs(mim(*pair) - value), abs(pair[0] - pair[1])))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            couplings, wiring_to_top = read(handle.read())
        wanted, drawn, load = bridge(couplings, wiring_to_top)
    except (OSError, ValueError) as error:
        print(f"bridge_size: {error}", file=sys.stderr)
        return 2
    width, length = rectangle(drawn)
    print(f"top_lsb_load_ff = {load:.3f}")
    print(f"top_coupling_ff = {wiring_to_top:.3f}")
    print(f"bridge_total_ff = {wanted:.3f}")
    print(f"bridge_ff = {drawn:.3f}")
    print(f"bridge_w_um = {width:.3f}")
    print(f"bridge_l_um = {length:.3f}")
    print(f"bridge_drawn_ff = {mim(width, length):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
