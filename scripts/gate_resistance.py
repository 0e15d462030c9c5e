"""Effective gate resistance of MN, MP and MA, estimated from the sizes in layout/lna_core.tcl."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# KIT VALUES
# From "SG13G2 Process Specification" Rev. 1.2. Values hold at 27 C (section 1.2), and a temperature
# coefficient applies as R(T) = R(27 C) (1 + TC1 dT + TC2 dT^2) (attachment A, A.af).
# The PMOS gate is p+ poly, but its silicide sets the sheet, so Rsil stands for both gates. Section 2.14
# gives contacts and vias no temperature coefficient, so they are held at their 27 C value.
POLY = (7.0, 3100e-6, 0.3e-6)  # section 2.7, Rsil: ohm/sq, TC1, TC2
METAL1 = (0.110, 3400e-6, 0.0)  # section 2.13, RSMET1 and TC1RSMET1
METAL2 = (0.088, 3500e-6, 0.0)  # section 2.13, RSMET2 and TC1RSMET2
POLY_CONTACT = 15.0  # section 2.14, RCM1NPLY, ohm per contact
VIA1 = 9.0  # section 2.14, RVIA1, ohm per via
T_REF = 27.0

SIZES = ("ln", "wn", "n_main", "n_aux", "lp", "wp", "n_p", "strip_space", "gate_m1", "gate_m2", "feed_w", "feed_l")
COUNTS = ("n_main", "n_aux", "n_p")

SET_LINE = re.compile(r"^\s*set\s+(\w+)\s+(.*?)\s*(;#.*)?$")


class SizeError(Exception):
    """A size that the script needs is missing, repeated or not a plain positive number."""


def read_sizes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = SET_LINE.match(line)
        if not match or match.group(1) not in SIZES:
            continue
        name, value = match.group(1), match.group(2)
        if name in found:
            raise SizeError(f"{path}:{number}: {name} is set twice")
        kind = "whole number" if name in COUNTS else "plain number"
        try:
            found[name] = int(value) if name in COUNTS else float(value)
        except ValueError:
            raise SizeError(f"{path}:{number}: {name} is '{value}', not a {kind}") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise SizeError(f"{path}:{number}: {name} is {value}, not a positive {kind}")
    missing = [name for name in SIZES if name not in found]
    if missing:
        raise SizeError(f"{path}: no set line for {', '.join(missing)}")
    return found


# DISTRIBUTED FORMS

def scale(coefficients, temp):
    _, tc1, tc2 = coefficients
    delta = temp - T_REF
    return 1 + tc1 * delta + tc2 * delta ** 2


def sheet(coefficients, temp):
    return coefficients[0] * scale(coefficients, temp)


def finger_poly(width, length, fingers, ends, temp):
    """Rsh W/(3 L) per finger fed at one end, Rsh W/(12 L) at both, all fingers in parallel."""
    divisor = {1: 3, 2: 12}[ends]
    return sheet(POLY, temp) * width / (divisor * length) / fingers


def contacts(fingers, ends):
    return POLY_CONTACT / (fingers * ends)


def vias(fingers):
    return VIA1 / fingers


def strap(length, metals, feed, temp):
    """Metals (kit values, width) in parallel over the tapped length: a third of the end-to-end
    resistance fed at one end, a twelfth fed at the centre."""
    conductance = sum(width / sheet(metal, temp) for metal, width in metals)
    divisor = {"end": 3, "centre": 12}[feed]
    return length / conductance / divisor


def tab(length, width, temp):
    return sheet(METAL2, temp) * length / width


# DRAWN ROWS

@dataclass(frozen=True)
class Row:
    name: str
    width: float  # finger width, um
    length: float
    fingers: int
    pitch: float
    feed: str  # where the strap is fed: "centre" or "end"
    metals: tuple  # ((kit values, width), ...) of the strap
    fed_on_metal2: bool  # then every finger's current passes a via
    tab: tuple  # (length, width) of the Metal2 tab to the pin, or ()


def drawn_rows(sizes):
    """MN and MP are fed on Metal2 at the middle of their outer gate rows through a tab. MA's pin is its
    Metal1 bar, so it is taken as fed at one end over Metal1 alone, which errs high."""
    strap_metals = ((METAL1, sizes["gate_m1"]), (METAL2, sizes["gate_m2"]))
    pitch_n = sizes["ln"] + sizes["strip_space"]
    pitch_p = sizes["lp"] + sizes["strip_space"]
    feed_tab = (sizes["feed_l"], sizes["feed_w"])
    return [
        Row("MN", sizes["wn"], sizes["ln"], sizes["n_main"], pitch_n, "centre", strap_metals, True, feed_tab),
        Row("MP", sizes["wp"], sizes["lp"], sizes["n_p"], pitch_p, "centre", strap_metals, True, feed_tab),
        Row("MA", sizes["wn"], sizes["ln"], sizes["n_aux"], pitch_n, "end", ((METAL1, sizes["gate_m1"]),), False, ()),
    ]


@dataclass(frozen=True)
class Term:
    name: str
    form: str
    ohms: tuple  # one value per temperature


def estimate(row, temps):
    """The inner gate row's Metal1 joins the far finger ends but is not fed, so every finger counts as
    fed from one end."""
    n = row.fingers
    length = n * row.pitch
    metals = " + ".join(f"{'Metal1' if metal is METAL1 else 'Metal2'} {width:g}" for metal, width in row.metals)
    terms = [
        Term("finger poly", f"one end, Rsh W/(3 L) per finger, / {n}",
             tuple(finger_poly(row.width, row.length, n, 1, temp) for temp in temps)),
        Term("poly contacts", f"one per finger, {POLY_CONTACT:g} ohm / {n}", (contacts(n, 1),) * len(temps)),
    ]
    if row.fed_on_metal2:
        terms.append(Term("vias", f"one Via1 per finger, {VIA1:g} ohm / {n}", (vias(n),) * len(temps)))
    share = {"end": "end feed, R/3", "centre": "centre feed, R/12"}[row.feed]
    terms.append(Term("strap", f"{metals} um over {length:.2f} um, {share}",
                      tuple(strap(length, row.metals, row.feed, temp) for temp in temps)))
    if row.tab:
        tab_length, tab_width = row.tab
        terms.append(Term("feed", f"Metal2 tab, {tab_length:g} um long, {tab_width:g} um wide",
                          tuple(tab(tab_length, tab_width, temp) for temp in temps)))
    return terms


def total(terms):
    return tuple(sum(values) for values in zip(*(term.ohms for term in terms)))


def report(rows, temps):
    estimates = [(row, estimate(row, temps)) for row in rows]
    column = max(len(term.form) for _, terms in estimates for term in terms) + 2
    heads = "".join(f"{f'{temp:g} C':>9}" for temp in temps)
    lines = []
    for row, terms in estimates:
        lines.append(f"{row.name}: {row.fingers} fingers of {row.width:g}u/{row.length:g}u, strap fed at "
                     f"{'the centre' if row.feed == 'centre' else 'one end'}")
        lines.append(f"  {'term':<14}{'form':<{column}}{heads}")
        for term in terms:
            lines.append(f"  {term.name:<14}{term.form:<{column}}" + "".join(f"{value:9.3f}" for value in term.ohms))
        lines.append(f"  {'total (ohm)':<{14 + column}}" + "".join(f"{value:9.3f}" for value in total(terms)))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("script", nargs="?", default=str(ROOT / "layout" / "lna_core.tcl"))
    parser.add_argument("--temps", type=float, nargs="+", default=[27.0, 85.0])
    args = parser.parse_args(argv)
    try:
        sizes = read_sizes(args.script)
    except SizeError as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        return 2
    print(report(drawn_rows(sizes), args.temps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
