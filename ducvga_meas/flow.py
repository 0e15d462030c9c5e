import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import MeasError

SLACKS = (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws"))
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
CORNER_READ = re.compile(r"^read_liberty -corner (\S+) ")
DERATE = re.compile(r"^set_timing_derate -(early|late) ([0-9.]+)\s*$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None


def slacks(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise MeasError(f"{path}: not a table of metrics")
    figures = []
    for name, key in SLACKS:
        if key not in metrics:
            raise MeasError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasError(f"{path}: {key} is {value!r}, not a finite number")
        figures.append((name, float(value)))
    return figures


def route_violations(path):
    """The count of the detailed router's last iteration."""
    count = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.match(line.strip())
        if not match:
            raise MeasError(f"{path}: line {number} not understood: '{line.strip()}'")
        count = int(match.group(1))
    if count is None:
        raise MeasError(f"{path}: no 'Number of violations' line")
    return count


def corners_read(path):
    corners = set()
    for line in read_text(path).splitlines():
        match = CORNER_READ.match(line.strip())
        if match:
            corners.add(match.group(1))
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise MeasError(f"{path}: no Liberty read for corner {', '.join(missing)}")


def derates_kept(path):
    """The derate must survive every write_sdc of the flow up to the final constraints."""
    found = {}
    for line in read_text(path).splitlines():
        match = DERATE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for side, factor in DERATES.items():
        if side not in found:
            raise MeasError(f"{path}: no {side} derate")
        if abs(found[side] - factor) > 1e-6:
            raise MeasError(f"{path}: {side} derate is {found[side]}, expected {factor}")


def figures(work, platform, design, variant):
    logs = Path(work) / "logs" / platform / design / variant
    results = Path(work) / "results" / platform / design / variant
    corners_read(logs / "6_report.log")
    derates_kept(results / "6_final.sdc")
    return [*slacks(logs / "6_report.json"), ("route_violations", route_violations(logs / "5_2_route.log"))]


def main(argv=None):
    top = argparse.ArgumentParser(prog="ducvga_meas.flow")
    top.add_argument("work", help="the flow's WORK_HOME")
    top.add_argument("--platform", default="ihp-sg13g2")
    top.add_argument("--design", default="code_decoder")
    top.add_argument("--variant", default="base")
    args = top.parse_args(argv)
    try:
        values = figures(args.work, args.platform, args.design, args.variant)
    except MeasError as error:
        print(f"ducvga_meas.flow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
