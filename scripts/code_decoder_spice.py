#!/usr/bin/env python3
import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "code_decoder"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def read_cell_library(path):
    """Return the port list and the full text of every .subckt in the kit file."""
    ports = {}
    blocks = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = words[2:]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return ports, blocks


def port_nets(module):
    """Map each port bit to its net name, in declaration order (MSB first for [N:0])."""
    names = {}
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        width = len(bits)
        offset = port.get("offset", 0)
        upto = port.get("upto", 0)
        for position in reversed(range(width)):
            index = offset + (width - 1 - position if upto else position)
            net = f"{name}[{index}]" if width > 1 else name
            names[bits[position]] = net
            order.append(net)
    return names, order


def fail(message):
    sys.exit(f"code_decoder_spice: {message}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mapped", type=Path, help="Yosys JSON netlist")
    parser.add_argument("cells", type=Path, help="kit standard-cell SPICE")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    design = json.loads(args.mapped.read_text())
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"no module {TOP} in {args.mapped}")
    kit_ports, kit_blocks = read_cell_library(args.cells)

    nets, port_order = port_nets(module)
    for name, net in module["netnames"].items():
        if len(net["bits"]) == 1 and not net["hide_name"]:
            nets.setdefault(net["bits"][0], name)

    def net_of(bit):
        if isinstance(bit, str):
            fail(f"constant '{bit}' on a cell pin, map it to a tie cell")
        if bit not in nets:
            nets[bit] = f"net{bit}"
        return nets[bit]

    def natural(name):
        return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]

    # INSTANCES
    lines = []
    used = Counter()
    for name in sorted(module["cells"], key=natural):
        cell = module["cells"][name]
        kind = cell["type"]
        if kind not in kit_ports:
            fail(f"cell {name} is {kind}, which has no .subckt in {args.cells}")
        pins = cell["connections"]
        nodes = []
        for port in kit_ports[kind]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            if port not in pins or len(pins[port]) != 1:
                fail(f"pin {port} of {name} ({kind}) is not connected to one net")
            nodes.append(net_of(pins[port][0]))
        extra = set(pins) - set(kit_ports[kind])
        if extra:
            fail(f"{name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        lines.append(" ".join([instance, *nodes, kind]))
        used[kind] += 1

    # OUTPUT
    text = [f".subckt {TOP} {' '.join(port_order)} vdd vss", *lines, ".ends", ""]
    for kind in sorted(used):
        text.extend(kit_blocks[kind])
        text.append("")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text))

    count = ", ".join(f"{kind} {used[kind]}" for kind in sorted(used))
    print(f"{args.output}: {len(lines)} cells ({count})")


if __name__ == "__main__":
    main()
