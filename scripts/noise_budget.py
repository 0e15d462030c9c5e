#!/usr/bin/env python3
"""Per-device noise summary of the noise bench's circuit at one corner and frequency."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_deck  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0

# Groups in table order: the first pattern that matches a device's path wins.
GROUPS = [
    ("Capacitor series resistance", r"\.xc\w*\.r1\.$"),
    ("RF", r"xdut\.xlna\.xcore\.xrf\."),
    ("RISO", r"xdut\.xlna\.xcore\.xriso\."),
    ("LNA NMOS (MN)", r"xdut\.xlna\.xcore\.xmn\."),
    ("LNA PMOS (MP)", r"xdut\.xlna\.xcore\.xmp\."),
    ("Aux NMOS (MA)", r"xdut\.xlna\.xcore\.xma\."),
    ("LNA load RL", r"xdut\.xlna\.xrl\."),
    ("LNA gate resistances (RGN, RGP, RGA)", r"xdut\.xlna\.rg[npa]\.$"),
    ("LNA bias resistors and replicas", r"xdut\.xlna\.x(rbn|rba|mnr|mar)\."),
    ("VGA", r"xdut\.xvga\."),
    ("RF pad and its diodes", r"xdut\.xpad\."),
    ("Mixer load", r"xload\."),
    ("Reference", r"xdut\.xref\."),
    ("Ladder and decoder", r"xdut\.x(lad|dec)\."),
    ("Source (50 ohm port)", r"^rport\.$"),
]


def device_totals(vectors):
    """One density per device: the vector without a generator suffix."""
    totals = {}
    for name, values in vectors.items():
        match = re.match(r"onoise_(?:[nr]\.)?(.+)$", name)
        if not match or name == "onoise_spectrum":
            continue
        path = match.group(1)
        if re.search(r"(nsg13_lv_[np]mos|\.nr1)_", path) or re.search(r"_(1overf|thermal)$", path) or " " in path:
            continue
        totals[re.sub(r"\.(nsg13_lv_[np]mos|nr1)$", "", path)] = values[0] ** 2
    return totals


def extracted_core(path):
    """The extracted lna_core subcircuit, and the group of each of its devices by model and terminals."""
    text = Path(path).read_text()
    labels = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        device = f"xdut.xlna.xcore.{fields[0].lower()}"
        if "sg13_lv_pmos" in fields:
            labels[device] = "LNA PMOS (MP)"
        elif "sg13_lv_nmos" in fields:
            labels[device] = "Aux NMOS (MA)" if fields[2] == "ga" else "LNA NMOS (MN)"
        elif "rppd" in fields:
            labels[device] = "RF" if "g" in fields[1:3] else "RISO"
    return text, labels


def core_in_place(netlist, core):
    """The chain netlist with its schematic lna_core replaced by the extracted one."""
    text = Path(netlist).read_text()
    start = text.index(".subckt lna_core ")
    end = text.index(".ends", start)
    end = text.index("\n", end) + 1
    return text[:start] + core.strip() + "\n" + text[end:]


EXTRACTED = {}


def group_of(path):
    if path in EXTRACTED:
        return EXTRACTED[path]
    for label, pattern in GROUPS:
        if re.search(pattern, path + "."):
            return label
    return "Other"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--freq", type=float, default=2.17e9)
    parser.add_argument("--out", default="doc/noise_budget.md")
    parser.add_argument("--work", default="build/noise_budget")
    parser.add_argument("--extracted", help="lna_core from signoff extract, put in place of the schematic core")
    args = parser.parse_args()

    # DECK
    control = f"""
.control
set num_threads=1
set filetype=ascii
noise v(mix) Vport lin 1 {args.freq:g} {args.freq:g} 1
setplot noise1
write devices.raw all
.endc
.end
"""
    include = f".include {kit_deck.ROOT}/build/netlist/code_decoder.spice\n"
    circuit = kit_deck.bench_circuit("noise.sp")
    source = "schematic"
    if args.extracted:
        core, labels = extracted_core(args.extracted)
        EXTRACTED.update(labels)
        Path(args.work).mkdir(parents=True, exist_ok=True)
        chain = Path(args.work) / "ducvga.spice"
        chain.write_text(core_in_place(kit_deck.ROOT / "build" / "netlist" / "ducvga.spice", core))
        circuit = circuit.replace(f"{kit_deck.ROOT}/build/netlist/ducvga.spice", str(chain.resolve()))
        source = "lna_core extracted (capacitance), the rest schematic"
    deck = kit_deck.header(args.corner) + include + circuit + control
    kit_deck.run(deck, args.work)
    vectors = kit_deck.read_ascii_raw(Path(args.work) / "devices.raw")

    # SUMMARY
    total = vectors["onoise_spectrum"][0] ** 2
    input_density = vectors["inoise_spectrum"][0] ** 2
    temp = kit_deck.corner(args.corner)["temp"] + 273.15
    excess = input_density / (4 * BOLTZMANN * T0 * RS)
    factor = 1 + (input_density - 4 * BOLTZMANN * temp * RS) / (4 * BOLTZMANN * T0 * RS)
    groups, devices = {}, device_totals(vectors)
    for path, power in devices.items():
        label = group_of(path)
        groups[label] = groups.get(label, 0.0) + power
    covered = sum(devices.values()) / total

    order = [label for label, _ in GROUPS[1:]] + [GROUPS[0][0], "Other"]
    rows = [(label, groups[label]) for label in order if groups.get(label, 0.0) >= 5e-5 * total]
    top = sorted(((power, path) for path, power in devices.items() if group_of(path) != "Source (50 ohm port)"),
                 reverse=True)[:8]

    generator = "scripts/noise_budget.py"
    lines = [
        f"<!-- Generated by {generator} (make noise-budget). Do not edit by hand. -->",
        "# LNA noise budget",
        "",
        f"The noise bench's circuit at {args.corner} and {args.freq / 1e9:g} GHz, code 7, {source}, "
        "from ngspice's own per-device noise output (one `.noise` point).",
        f"The noise figure there is {10 * math.log10(factor):.2f} dB. A device's term in F - 1 is its share of the "
        f"output noise times Sin/(4kT0Rs) = {excess:.3f}, and the source's own term is the rest of F.",
        "",
        "| Device or group | Share of output noise | Term in F - 1 |",
        "|---|---|---|",
    ]
    for label, power in rows:
        term = power / total * excess
        lines.append(f"| {label} | {100 * power / total:.2f} % | {'-' if label.startswith('Source') else f'{term:.3f}'} |")
    lines += [
        "",
        f"The listed devices hold {100 * covered:.1f} % of the total output noise.",
        "",
        "## Largest single devices",
        "",
        "| Device | Share of output noise |",
        "|---|---|",
    ]
    lines += [f"| {path} | {100 * power / total:.1f} % |" for power, path in top]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"{args.out}: NF {10 * math.log10(factor):.2f} dB at {args.corner}, {args.freq / 1e9:g} GHz")


if __name__ == "__main__":
    main()
