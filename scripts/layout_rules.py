"""Latch-up tie distance (LU.b) and wide-line metal spacing of a GDS, measured on its top cell."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as kdb

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float  # a line wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float


WIDE_RULES = (
    WideRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    WideRule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class LayoutError(Exception):
    """A GDS that cannot be judged: missing, unreadable or without one top cell."""


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: kdb.DBox
    text: str

    def __str__(self):
        return (f"{self.rule} {self.layer}: {self.text} at ({self.box.left:.3f}, {self.box.bottom:.3f}) "
                f"to ({self.box.right:.3f}, {self.box.top:.3f}) um")


def load(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


# LU.B

def tie_distance(layout, top):
    """Every part of N+ active outside NWell lies within 20 um of a p+ substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = activ.extents().sized(int(round(2 * TIE_DISTANCE_UM / dbu))) - region(layout, top, NWELL)
    n_active = (activ - psd) & pwell
    ties = (activ & psd) & pwell

    # A disc of 20 um about every tie, as a 64-gon inscribed in the circle, so that no far point passes.
    radius = TIE_DISTANCE_UM / dbu
    disc = kdb.Polygon([kdb.Point(int(radius * math.cos(2 * math.pi * k / 64)),
                                  int(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = kdb.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    found = []
    for polygon in (n_active - reach).each():
        found.append(Violation("LU.b", "Activ", polygon.bbox().to_dtype(dbu),
                               f"N+ active farther than {TIE_DISTANCE_UM:g} um from a substrate tie"))
    return found


# WIDE-LINE SPACING

def wide_part(metal, width, dbu):
    """The parts of metal wider than width, by an opening just over half of it."""
    half = int(round(width / dbu / 2)) + 1
    return metal.sized(-half).sized(half) & metal


def wide_spacing(layout, top, rule):
    dbu = layout.dbu
    found = []
    for name in rule.layers:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        wide = wide_part(metal, rule.width_um, dbu)
        if wide.is_empty():
            continue
        on_wide = wide.sized(2)
        space = int(round(rule.space_um / dbu))
        run = int(round(rule.run_um / dbu))
        pairs = metal.space_check(space, False, kdb.Metrics.Projection, None, run + 1, None)
        for pair in pairs.each():
            # The run counts only where one side of the gap is a wide line.
            lengths = [kdb.Edges([edge]).inside_part(on_wide).length() for edge in (pair.first, pair.second)]
            if max(lengths) > run:
                found.append(Violation(rule.name, name, pair.bbox().to_dtype(dbu),
                                       f"space {pair.distance() * dbu:.3f} um under {rule.space_um:g} um beside a line "
                                       f"wider than {rule.width_um:g} um over {max(lengths) * dbu:.2f} um"))
    return found


def check(path):
    layout, top = load(path)
    found = tie_distance(layout, top)
    for rule in WIDE_RULES:
        found += wide_spacing(layout, top, rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line metal spacing of a GDS.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    total = 0
    for path in args.gds:
        try:
            found = check(path)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 2
        for violation in found:
            print(f"{path}: {violation}")
        print(f"{path}: {len(found)} violations of LU.b and the wide-line spacing rules")
        total += len(found)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
