"""Wiring capacitance from every net of an extracted DAC core to top, ref and top_lsb."""
import argparse
import re
import sys

PLATES = ("top", "ref", "top_lsb")
STILL = {"top", "ref", "top_lsb", "vss", "ref_plate"}
BOTTOM = re.compile(r"^(bm[0-3]|bl[0-3]|bs)$")
# The reset stacks are mirror images: each moves with rst, one on top and one on ref.
MIRRORS = {"xreset_top_stack": "xreset_ref_stack"}


def femtofarads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable value: {text}")
    scale = {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}[match.group(2)]
    return float(match.group(1)) * scale


def table(text):
    """{net: {plate: fF}} summed over the Cw elements between each net and each plate."""
    rows = {}
    found = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("Cw"):
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor: {line}")
        value = femtofarads(fields[3])
        found = True
        first, second = fields[1:3]
        for plate, other in ((first, second), (second, first)):
            if plate in PLATES and other != plate:
                rows.setdefault(other, dict.fromkeys(PLATES, 0.0))[plate] += value
    if not found:
        raise ValueError("no Cw wiring capacitance in the netlist")
    return rows


def switching(net):
    """Nets whose steps reach top minus ref; bottom plates reach top through their units."""
    return net not in STILL and not BOTTOM.match(net)


def imbalance(rows):
    """top minus ref for every switching net, mirror pairs taken together."""
    result = {net: row["top"] - row["ref"] for net, row in rows.items() if switching(net)}
    for first, second in MIRRORS.items():
        if first in result and second in result:
            result[f"{first}+{second}"] = result.pop(first) + result.pop(second)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, help="fail when a switching net's top minus ref exceeds this, fF")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            rows = table(handle.read())
    except (OSError, ValueError) as error:
        print(f"coupling_table: {error}", file=sys.stderr)
        return 2

    print(f"{'net':<22}{'top':>9}{'ref':>9}{'top_lsb':>9}{'top-ref':>9}")
    for net in sorted(rows, key=lambda name: (not switching(name), name)):
        row = rows[net]
        print(f"{net:<22}{row['top']:9.3f}{row['ref']:9.3f}{row['top_lsb']:9.3f}{row['top'] - row['ref']:+9.3f}")

    worst_net, worst = max(imbalance(rows).items(), key=lambda item: abs(item[1]))
    print(f"worst_switching_net = {worst_net}")
    print(f"worst_imbalance_ff = {worst:+.3f}")
    if args.limit is not None:
        over = [net for net, value in imbalance(rows).items() if abs(value) > args.limit]
        if over:
            print(f"coupling_table: over {args.limit} fF: {' '.join(sorted(over))}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
