#!/usr/bin/env python3
"""Write a plain box xschem symbol for a subcircuit from its port list."""
import sys


def symbol(name, ports):
    left = [port for port in ports if not port.startswith("+")]
    right = [port for port in ports if port.startswith("+")]
    height = 20 * (max(len(left), len(right)) + 1)
    top = -height // 2
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        'generator="scripts/symbol.py"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 -60 {top} 60 {-top} {{}}",
        f"T {{@symname}} -50 {top - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -50 {-top + 5} 0 0 0.2 0.2 {{}}",
    ]

    # PINS IN PORT ORDER
    for port in ports:
        side = 1 if port.startswith("+") else -1
        column = right if side > 0 else left
        y = top + 20 * (column.index(port) + 1)
        port = port.lstrip("+")
        x = 60 * side
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 4 {x} {y} {x + 20 * side} {y} {{}}")
        text_x = x - 5 if side > 0 else x + 5
        align = 1 if side > 0 else 0
        lines.append(f"T {{{port}}} {text_x} {y - 6} 0 {align} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    # usage: symbol.py NAME PORT... (a leading + puts the pin on the right)
    name, *ports = sys.argv[1:]
    with open(f"xschem/{name}.sym", "w") as out:
        out.write(symbol(name, ports))
