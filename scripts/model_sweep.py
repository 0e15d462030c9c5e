#!/usr/bin/env python3
"""P1dB and IIP3 of the Verilog-A chain for every code at every corner, from the model bench's cards."""
import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ducvga_meas import MeasError, model, modelfit, sparams, twotone, wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CODES = range(8)
F1, F2 = 900e6, 950e6
WINDOW = 40e-9
TWO_TONE_DBM = (-35.0, -45.0)  # the lower level gives the figure, the pair the IM3 slope
SINGLE_DBM = np.arange(-40.0, 0.5, 1.0)  # single tone at 900 MHz, for P1dB
RS = 50.0
SETTLE = 200e-9  # the ladder's vsteer and M1's gate bias settle over about 100 ns after the tones start


def emf(dbm):
    """Peak EMF of a tone of this available power from 50 ohm."""
    return float(np.sqrt(8 * RS * 1e-3 * 10 ** (dbm / 10)))


def vga_tones_deck():
    """The VGA alone at every code and at the model bench's two levels, with a long settling time.

    Rectified swing moves the slow bias nodes after the tones start, and the gain that drifts with
    them leaks into the bins beside the IM3 products. The short run of the model bench leaves the
    mid codes, whose IM3 is smallest, too close to that floor, so here the window opens late.
    """
    lines = ["* ducvga model sweep: the VGA alone two-tone at every code", ".include corner.spice",
             ".include source.spice", f".include {ROOT}/benches/fixture.inc", "Vdd vdd 0 {vdd}"]
    saves, writes = [], []
    for code in CODES:
        for level in ("high", "low"):
            name = f"{level}{code}"
            lines.append(f"x{name} in{name} mix{name} vdd 0 vga_tones tone={{vga_{level}}} code={code}")
            saves += [f"in{name}", f"mix{name}"]
            writes += [f"let vin = v(in{name})", f"let vmix = v(mix{name})", f"wrdata vga_{level}_{code}.dat vin vmix"]
    stop = SETTLE + WINDOW
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(saves),
              f"tran 10p {stop * 1e9:g}n {SETTLE * 1e9 - 1:g}n 10p"] + writes + [".endc", ".end", ""]
    return "\n".join(lines)


def card_value(cards, name):
    found = re.search(rf"\b{name}=(\S+)", cards)
    if not found:
        raise MeasError(f"model card has no {name}")
    return float(found.group(1))


def per_code_cubics(folder, cards):
    """a3 of the VGA at every code from the long two-tones, each with its slope check."""
    figures = {}
    for code in CODES:
        response = modelfit.Response(*(card_value(cards, f"{name}_{code}") for name in ("a1", "fh", "f0", "q")))
        records = [wrdata.load(folder / f"vga_{level}_{code}.dat", "time", ["vin", "vmix"], complex_values=False)
                   for level in ("high", "low")]
        try:
            figures[code] = model.block_cubic(*records, response)
        except MeasError as error:
            raise MeasError(f"VGA two-tone at code {code}: {error}") from None
    return figures


def with_cubics(cards, cubics):
    for code, (a3, _, _) in cubics.items():
        cards, count = re.subn(rf"\ba3_{code}=\S+", f"a3_{code}={a3:.6g}", cards)
        if count != 1:
            raise MeasError(f"model card holds a3_{code} {count} times")
    return cards


def deck(osdi):
    lines = ["* ducvga model sweep: gain, two tones and a single-tone power sweep per code",
             ".include model.spice",
             ".option reltol=1e-6 vntol=1e-12 abstol=1e-15",
             "Vport src 0 dc 0 ac 1", "Rport src in 50", "Nlna in lo lna_fit"]
    saves, writes = [], []
    for code in CODES:
        lines.append(f"Nvga{code} lo out{code} vga_fit code={code}")
        for index, dbm in enumerate(TWO_TONE_DBM):
            name = f"t{code}_{index}"
            lines += [f"Va{name} a{name} 0 dc 0 sin(0 {emf(dbm):.6g} {F1:g} 0 0 0)",
                      f"Vb{name} s{name} a{name} dc 0 sin(0 {emf(dbm):.6g} {F2:g} 0 0 0)",
                      f"R{name} s{name} i{name} 50", f"Nl{name} i{name} l{name} lna_fit",
                      f"Nv{name} l{name} o{name} vga_fit code={code}"]
            saves += [f"s{name}", f"o{name}"]
            writes += [f"let vsrc = v(s{name})", f"let vout = v(o{name})", f"wrdata tones_{code}_{index}.dat vsrc vout"]
        for index, dbm in enumerate(SINGLE_DBM):
            name = f"p{code}_{index}"
            lines += [f"V{name} s{name} 0 dc 0 sin(0 {emf(dbm):.6g} {F1:g} 0 0 0)",
                      f"R{name} s{name} i{name} 50", f"Nl{name} i{name} l{name} lna_fit",
                      f"Nv{name} l{name} o{name} vga_fit code={code}"]
            saves += [f"s{name}", f"o{name}"]
            writes += [f"let vsrc = v(s{name})", f"let vout = v(o{name})", f"wrdata single_{code}_{index}.dat vsrc vout"]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "ac lin 3 0.85e9 0.95e9", "let vin = v(in)"]
    lines += [item for code in CODES for item in (f"let vout = v(out{code})", f"wrdata ac_{code}.dat vin vout")]
    lines += ["save " + " ".join(saves), "tran 2p 100n 59n 2p"] + writes + [".endc", ".end", ""]
    return "\n".join(lines)


def p1db_dbm(levels_dbm, gains_db):
    """Input power where the gain has fallen 1 dB below its value at the lowest level."""
    compression = gains_db[0] - np.asarray(gains_db)
    beyond = np.nonzero(compression >= 1.0)[0]
    if len(beyond) == 0:
        raise MeasError(f"gain falls only {compression.max():.2f} dB up to {levels_dbm[-1]:g} dBm: no P1dB in the sweep")
    upper = int(beyond[0])
    if upper == 0:
        raise MeasError("gain is already 1 dB down at the lowest level")
    lower = upper - 1
    share = (1.0 - compression[lower]) / (compression[upper] - compression[lower])
    return float(levels_dbm[lower] + share * (levels_dbm[upper] - levels_dbm[lower]))


def corner_figures(folder):
    rows = []
    for code in CODES:
        freq, vin, vout = wrdata.load(folder / f"ac_{code}.dat", "frequency", ["vin", "vout"], complex_values=True)
        gain = float(sparams.db20(vout[1] / vin[1]))
        tones = [wrdata.load(folder / f"tones_{code}_{index}.dat", "time", ["vsrc", "vout"], complex_values=False)
                 for index in range(len(TWO_TONE_DBM))]
        _, iip3, _ = twotone.two_level_iip3(tones[0], tones[1], F1, F2, WINDOW)
        gains = []
        for index in range(len(SINGLE_DBM)):
            time, vsrc, vout = wrdata.load(folder / f"single_{code}_{index}.dat", "time", ["vsrc", "vout"],
                                           complex_values=False)
            (source,), (output,) = twotone.tone_amplitudes(time, [vsrc, vout], [F1], WINDOW, F1)
            gains.append(20 * np.log10(output / source))
        rows.append({"code": code, "gain_900_db": gain, "p1db_dbm": p1db_dbm(SINGLE_DBM, gains), "iip3_dbm": iip3})
    return rows


def cards_identity(cards):
    """The run that made the cards: a whole run's report names its inputs, a sim is taken at HEAD."""
    import datasheet_plots

    report = ROOT / cards / "report.json"
    if report.is_file():
        identity, views = datasheet_plots.run_identity(report.parent)
        return f"{identity}, {views}"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (f"`signoff sim signoff/ducvga.toml model` on commit {head.stdout.strip()}"
            + (" with uncommitted changes" if dirty else "") + ", lna_core extracted, the rest schematic")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cards", default="build/model_sweep/signoff",
                        help="signoff output folder of the model bench, holding spec/model/CORNER/model.spice")
    parser.add_argument("--work", default="build/model_sweep/runs")
    parser.add_argument("--csv", default="doc/model_sweep.csv")
    parser.add_argument("--out", default="doc/model_sweep.md")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args()
    corners = args.corners.split(",")

    identity = cards_identity(args.cards)
    osdi = model.OSDI
    if not osdi.is_file():
        raise SystemExit(f"{osdi} is missing (make model)")
    def ngspice(folder, name):
        try:
            model.simulate(folder, name)
        except MeasError as error:
            raise SystemExit(str(error)) from None

    # VGA TWO-TONES PER CODE
    folders = {}
    for corner in corners:
        bench = ROOT / args.cards / "spec" / "model" / corner
        for name in ("model.spice", "corner.spice", "source.spice", ".spiceinit"):
            if not (bench / name).is_file():
                raise SystemExit(f"{bench / name} is missing: run the model bench at {corner} first")
        folder = ROOT / args.work / corner
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("corner.spice", "source.spice", ".spiceinit"):
            (folder / name).write_text((bench / name).read_text())
        (folder / "vga_tones.sp").write_text(vga_tones_deck())
        folders[corner] = folder
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda corner: ngspice(folders[corner], "vga_tones"), corners))

    # MODEL RUNS
    cubics = {}
    for corner in corners:
        folder = folders[corner]
        cards = (ROOT / args.cards / "spec" / "model" / corner / "model.spice").read_text()
        try:
            cubics[corner] = per_code_cubics(folder, cards)
            (folder / "model.spice").write_text(with_cubics(cards, cubics[corner]))
        except MeasError as error:
            raise SystemExit(f"{corner}: {error}") from None
        (folder / "sweep.sp").write_text(deck(osdi))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda corner: ngspice(folders[corner], "sweep"), corners))
    results = {}
    for corner in corners:
        try:
            results[corner] = corner_figures(folders[corner])
        except MeasError as error:
            raise SystemExit(f"{corner}: {error}") from None

    # RECORDS
    with open(ROOT / args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "gain_900_db", "p1db_dbm", "iip3_dbm"])
        for corner in corners:
            for row in results[corner]:
                writer.writerow([corner, row["code"], f"{row['gain_900_db']:.3f}", f"{row['p1db_dbm']:.2f}",
                                 f"{row['iip3_dbm']:.2f}"])

    lines = [
        "# Model sweep",
        "",
        "Generated by scripts/model_sweep.py (`make model-sweep`); the same figures are in doc/model_sweep.csv.",
        f"The model cards come from the model bench at each corner in the {identity}. Every figure below is from "
        "the Verilog-A model, except the VGA's input IIP3, which is from transistors.",
        "",
        f"IIP3 is taken from two tones at 900 and 950 MHz at {TWO_TONE_DBM[1]:g} dBm per tone, with the IM3 slope checked "
        f"to {TWO_TONE_DBM[0]:g} dBm. P1dB is the input power at which the 900 MHz gain has fallen 1 dB below its value "
        f"at {SINGLE_DBM[0]:g} dBm, in 1 dB steps. Powers are available from 50 ohm. The model has only a third-order "
        "term in each block, so its P1dB follows from the same coefficients as its IIP3. The model leaves out the VGA's "
        "output clipping. At code 7 the transistors compress at a lower input power than the model's P1dB.",
        "",
    ]
    for key, title in (("iip3_dbm", "IIP3 (dBm)"), ("p1db_dbm", "P1dB (dBm)"), ("gain_900_db", "Gain at 900 MHz (dB)")):
        lines += [f"## {title}", "", "| Code | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for code in CODES:
            lines.append(f"| {code} | " + " | ".join(f"{results[corner][code][key]:.2f}" for corner in corners) + " |")
        lines.append("")
    lines += ["## VGA input IIP3 per code (mV peak per tone)", "",
              f"From the VGA alone on transistors at each code, the window opening {SETTLE * 1e9:g} ns after the "
              "tones start. These set the model's a3 at each code; the IM3 slope between the two levels is in brackets.",
              "", "| Code | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for code in CODES:
        cells = []
        for corner in corners:
            a3, _, slope = cubics[corner][code]
            a1 = card_value((folders[corner] / "model.spice").read_text(), f"a1_{code}")
            cells.append(f"{1e3 * modelfit.iip3_amplitude(a1, a3):.0f} ({slope:.2f})")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines.append("")
    worst = min((results[corner][code]["iip3_dbm"], corner, code) for corner in corners for code in CODES)
    lines += [f"The lowest IIP3 is {worst[0]:.1f} dBm, at code {worst[2]} and {worst[1]}.", ""]
    (ROOT / args.out).write_text("\n".join(lines))
    print(f"wrote {args.csv} and {args.out}; lowest IIP3 {worst[0]:.2f} dBm at code {worst[2]}, {worst[1]}")


if __name__ == "__main__":
    main()
