import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasError

RTL = "rtl/code_decoder.sv"
NETLIST = "build/decoder/code_decoder.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


class Bench:
    def __init__(self, source, result, counted, expected, report):
        self.source = source
        self.name = Path(source).stem
        self.result = re.compile(rf"^{self.name}: {result}=(\d+) {counted}=(\d+)$")
        self.counted = counted
        self.expected = expected
        self.report = re.compile(rf"^{report}: ")


# The check counts are fixed by the benches, so a run that stopped early or skipped a loop
# is refused rather than read as clean.
FUNCTION = Bench("benches/code_decoder_tb.sv", "checks", "failures", 136, "mismatch")
RESET = Bench("benches/code_decoder_reset_tb.sv", "checked", "unknown_outputs", 64, "unknown")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse(text, bench):
    """Count of a bench's log, checked against its result line, its reports and its check count."""
    results = []
    reports = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        match = bench.result.match(line)
        if match:
            results.append((int(match.group(1)), int(match.group(2))))
        elif bench.report.match(line):
            reports += 1
        else:
            raise MeasError(f"{bench.name}: line {number} not understood: '{line}'")
    if len(results) != 1:
        raise MeasError(f"{bench.name}: {len(results)} result lines, expected one")
    checks, count = results[0]
    if checks != bench.expected:
        raise MeasError(f"{bench.name}: {checks} checks, expected {bench.expected}")
    if count != reports:
        raise MeasError(f"{bench.name}: {bench.counted}={count} but {reports} lines report one")
    return count


def run(command, log):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasError(f"{' '.join(command)} exited {status} (see {log})")


def simulate(bench, view, sources, folder):
    image = folder / f"{bench.name}_{view}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), bench.source, *sources],
        folder / f"{bench.name}_{view}.compile.log")
    log = folder / f"{bench.name}_{view}.log"
    run(["vvp", "-n", str(image)], log)
    return parse(log.read_text(), bench)


def views(kit):
    models = Path(kit) / "libs.ref" / "sg13g2_stdcell" / "verilog"
    for path in [Path(RTL), Path(NETLIST), *(models / name for name in CELL_MODELS)]:
        if not path.is_file():
            raise MeasError(f"missing {path}")
    return {"rtl": [RTL], "gates": [NETLIST, *(str(models / name) for name in CELL_MODELS)]}


def main(argv=None):
    top = argparse.ArgumentParser(prog="ducvga_meas.logic")
    top.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    top.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/logic")
    args = top.parse_args(argv)

    # Both benches on both views, every count checked before anything is printed
    try:
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        totals = {FUNCTION.counted: 0, RESET.counted: 0}
        for view, sources in views(args.kit).items():
            for bench in (FUNCTION, RESET):
                count = simulate(bench, view, sources, folder)
                totals[bench.counted] += count
                print(f"{bench.name} on {view}: {bench.counted} {count}", file=sys.stderr)
    except (MeasError, OSError) as error:
        print(f"ducvga_meas.logic: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
