import argparse
import json
import re
import sys
from pathlib import Path

PLATE = "ref_plate"
PLATES = {"bm3", "bm2", "bm1", "bm0", "bs", "bl3", "bl2", "bl1", "bl0"}


def node_net(net, name):
    return f"{net}_" + re.sub(r"\W+", "_", name).strip("_")


def bit(letter):
    return "cs" if letter == "s" else f"d{letter}"


def role(fields):
    """(net, node name, terminal positions) of a device line that moves, or None."""
    if len(fields) < 6 or not fields[0].upper().startswith(("X", "M")):
        return None
    drain, gate, source, body, model = fields[1:6]
    lengths = [field for field in fields[6:] if field.startswith("l=")]
    if model == "sg13_lv_pmos":
        match = re.fullmatch(r"xsw(\w)_up_b", gate)
        if match and {drain, source} & PLATES and "vref" in (drain, source):
            return "vref", f"{bit(match.group(1))} up", [1 if drain == "vref" else 3]
        if gate == "vss" and drain == source == body == "vref" and lengths == ["l=2u"]:
            return "vref", "decap", [1, 3, 4]
    if model == "sg13_lv_nmos":
        match = re.fullmatch(r"xsw(\w)_down", gate)
        if match and {drain, source} & PLATES and "vss" in (drain, source):
            return "vss", f"{bit(match.group(1))} down", [1 if drain == "vss" else 3]
        if gate == "vdd" and {drain, source} == {PLATE, "vss"}:
            return "vss", "plate", [1 if drain == "vss" else 3]
    return None


def rewrite(text, network):
    """A copy of a netlist whose extracted dac core has the drawn vref and vss networks added as resistors.

    The network comes from `layout/dac.py --network FILE`, reduced to the port and one node for each
    driver and decoupling device. Each device of the flat extraction is moved onto its node: an
    up-driver by its gate xswN_up_b and a down-driver by its gate xswN_down, each with the other end on a plate line, a reference-plate driver by
    its gate on vdd and its drain on ref_plate, and the decoupling fingers, which are identical, in
    the order of the extraction, as many to each node as the drawing puts there.
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+dac\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits named dac in the netlist")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("the dac subcircuit has no .ends")

    # nodes waiting for devices
    decaps = [(name, count) for name, count in network["vref"]["fingers"].items()]
    plates = [name for name in network["vss"]["nodes"] if re.search(r"plate\d+$", name)]
    found = {}
    for k in range(start + 1, end):
        fields = lines[k].split()
        moved = role(fields)
        if moved is None:
            continue
        net, name, positions = moved
        if name == "decap":
            while decaps and found.get(decaps[0][0], 0) >= decaps[0][1]:
                decaps.pop(0)
            if not decaps:
                raise ValueError("more decoupling fingers in the netlist than in the drawing")
            name = decaps[0][0]
        elif name == "plate":
            taken = sum(found.get(plate, 0) for plate in plates)
            if taken >= len(plates):
                raise ValueError("more reference-plate drivers in the netlist than in the drawing")
            name = plates[taken]
        if name not in network[net]["nodes"]:
            raise ValueError(f"{fields[0]}: no {net} node {name} in the drawn network")
        for position in positions:
            fields[position] = node_net(net, name)
        found[name] = found.get(name, 0) + 1
        lines[k] = " ".join(fields)

    # every node of the drawing has its devices
    for net in ("vref", "vss"):
        fingers = network[net]["fingers"]
        for name in network[net]["nodes"]:
            if name == network[net]["port"]:
                continue
            wanted = fingers.get(name, 1)
            if found.get(name, 0) != wanted:
                raise ValueError(f"{net} node {name}: {found.get(name, 0)} devices in the netlist, {wanted} drawn")

    added = [f"* DRAWN VREF AND VSS NETWORKS, {network['values']}-end resistances (layout/dac.py --network)"]
    for net in ("vref", "vss"):
        port = network[net]["port"]
        for number, (first, second, ohm) in enumerate(network[net]["resistors"]):
            ends = [net if name == port else node_net(net, name) for name in (first, second)]
            added.append(f"rpath_{net}_{number + 1} {ends[0]} {ends[1]} {ohm:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("network")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        network = json.loads(Path(args.network).read_text())
        Path(args.out).write_text(rewrite(Path(args.netlist).read_text(), network))
    except (OSError, ValueError, KeyError) as error:
        print(f"path_netlist: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
