#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ducvga_meas import MeasError, codestep, noise, pick, post, sparams, wrdata  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
CODES = range(8)
CODE_FREQS = post.CODE_FREQS
AC_VECTORS = ["vsrc", "vin", "vlna", "vmix"]
MODEL_SWEEP_HEADER = ["corner", "code", "gain_900_db", "p1db_dbm", "iip3_dbm"]
AUX_SWEEP_HEADER = ["corner", "drive", "gate_v", "aux_current_ua", "aux_gm_ms", "iip3_dbm", "change_db"]
AUX_OFF_V = 1e-3  # the operating point leaves nanovolts on a gate driven to 0 V
POST_TOLERANCE_DB = 1e-3  # post.log prints six significant digits
CORNER_COLORS = ["black", "tab:red", "tab:blue", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
SIZE_INCHES, DPI = (6.4, 4.0), 100
FOOTER_CHARACTERS = 125


# PROJECT FILES

def corners(root=ROOT):
    """Corner name to temperature in C, in the order of the locked limits."""
    limits = tomllib.loads(read_text(root / "signoff" / "ducvga.limits.toml"))
    return {entry["name"]: float(entry["temp"]) for entry in limits.get("corner", [])}


def spec_rows(root=ROOT):
    limits = tomllib.loads(read_text(root / "signoff" / "ducvga.limits.toml"))
    return {entry["name"]: entry for entry in limits.get("spec", [])}


def spec_limit(rows, name, bound):
    if name not in rows or bound not in rows[name]:
        raise MeasError(f"signoff/ducvga.limits.toml: row {name} has no {bound} limit")
    return float(rows[name][bound])


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None


# RUN RECORDS

def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasError(f"{folder}: no such run folder (bench {bench} not run at {corner})")
    return folder


def post_figures(path):
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasError(f"{path}: line {number} is not 'name = value': '{line.strip()}'") from None
    if not figures:
        raise MeasError(f"{path}: no figures")
    return figures


def agree_with_post(folder, expected):
    """Each figure recomputed here must match what the bench's post printed for the same files."""
    printed = post_figures(Path(folder) / "post.log")
    for name, value in expected.items():
        if name not in printed:
            raise MeasError(f"{folder}/post.log: no figure {name}")
        if abs(printed[name] - value) > POST_TOLERANCE_DB:
            raise MeasError(f"{folder}: {name} is {value:.6g} from the data files but {printed[name]:.6g} "
                            "in post.log (data files and figures come from different runs)")


def gap_between_bands(freq, *curves):
    """The curves with a NaN point between the bands, so that no line is drawn across the gap."""
    (_, top), (bottom, _) = pick.BANDS
    if np.any((freq > top) & (freq < bottom)):
        return (freq, *curves)
    split = int(np.searchsorted(freq, top, side="right"))
    return (np.insert(freq, split, (top + bottom) / 2), *[np.insert(curve, split, np.nan) for curve in curves])


def ac_curves(folder):
    """Frequency, gain (dB, vmix over vin) and S11 (dB) of one ac bench's band sweeps."""
    freq, vsrc, vin, _, vmix = post.band_sweep(folder, "ac", AC_VECTORS, complex_values=True)
    band = pick.band_mask(freq, edges=True)
    gain = sparams.db20(vmix / vin)
    s11 = sparams.db20(sparams.s11_from_zin(sparams.zin_from_port(vsrc, vin)))
    agree_with_post(folder, {"gain_min_db": pick.worst_min(gain[band]), "s11_max_db": pick.worst_max(s11[band])})
    return gap_between_bands(freq, gain, s11)


def nf_curve(folder, temp_c):
    freq, inoise = post.band_sweep(folder, "noise", ["inoise_spectrum"], complex_values=False)
    band = pick.band_mask(freq, edges=True)
    nf = noise.nf_db(inoise ** 2, temp_c)
    agree_with_post(folder, {"nf_max_db": pick.worst_max(nf[band])})
    return gap_between_bands(freq, nf)


def code_gains(folder):
    """Gain (dB) of codes 0 to 7 at each of the codes bench's two frequencies, keyed by its label."""
    gains = {label: np.empty(len(CODES)) for _, label in CODE_FREQS}
    for code in CODES:
        freq, vin, vmix = wrdata.load(Path(folder) / f"codes_{code}.dat", "frequency", ["vin", "vmix"],
                                      complex_values=True)
        for target, label in CODE_FREQS:
            index = pick.nearest_index(freq, target)
            gains[label][code] = float(sparams.db20(vmix[index] / vin[index]))
    agree_with_post(folder, {f"gain_{label}_db_c{code}": gains[label][code]
                             for _, label in CODE_FREQS for code in CODES})
    return gains


def model_gains(folder):
    """Frequency and gain (dB, codes by row) from the model bench's chain_ac_N.dat files."""
    sweep, gains = None, []
    for code in CODES:
        path = Path(folder) / f"chain_ac_{code}.dat"
        freq, _, vin, _, vmix = wrdata.load(path, "frequency", AC_VECTORS, complex_values=True)
        if sweep is None:
            pick.band_mask(freq)
            sweep = freq
        elif freq.shape != sweep.shape or not np.allclose(freq, sweep, rtol=1e-9, atol=0):
            raise MeasError(f"{path}: frequencies differ from those of chain_ac_0.dat")
        gains.append(sparams.db20(vmix / vin))
    return sweep, np.array(gains)


def code_sequence():
    """Codes, change times, stop time and tone of the code_change bench, as its post takes them."""
    defaults = post.parser().parse_args(["code_change"])
    codes = [int(code) for code in defaults.codes.split(",")]
    times = [float(value) for value in defaults.times.split(",")]
    return codes, times, defaults.stop, defaults.freq


def code_change_envelope(folder):
    _, _, stop, freq = code_sequence()
    time, vin, vmix = wrdata.load(Path(folder) / "code_change.dat", "time", ["vin", "vmix"], complex_values=False)
    centre, gain = codestep.gain_envelope(time, vin, vmix, freq)
    agree_with_post(folder, {"gain_final_db": codestep.final_gain(centre, gain, stop)})
    return centre, gain


# SWEEP RECORDS

def read_csv(path, header):
    """Rows of a CSV file as dicts, after any leading comment lines, with its header checked."""
    lines = read_text(path).splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    rows = list(csv.reader(lines[skipped:]))
    if not rows or rows[0] != header:
        found = ",".join(rows[0]) if rows else "nothing"
        raise MeasError(f"{path}: header must be {','.join(header)}, found {found}")
    records = []
    for number, row in enumerate(rows[1:], start=skipped + 2):
        if not row:
            continue
        if len(row) != len(header):
            raise MeasError(f"{path}: line {number} has {len(row)} fields, the header names {len(header)}")
        records.append((number, dict(zip(header, row))))
    if not records:
        raise MeasError(f"{path}: no data rows")
    return records


def number(path, line, row, field):
    try:
        value = float(row[field])
    except ValueError:
        raise MeasError(f"{path}: line {line}: {field} '{row[field]}' is not a number") from None
    if not np.isfinite(value):
        raise MeasError(f"{path}: line {line}: {field} is not finite")
    return value


def model_sweep(path, corner_names):
    """Corner to {figure: values over codes 0 to 7} from doc/model_sweep.csv."""
    figures = MODEL_SWEEP_HEADER[2:]
    table = {corner: {figure: np.full(len(CODES), np.nan) for figure in figures} for corner in corner_names}
    for line, row in read_csv(path, MODEL_SWEEP_HEADER):
        corner = row["corner"]
        if corner not in table:
            raise MeasError(f"{path}: line {line}: corner '{corner}' is not one of {', '.join(corner_names)}")
        try:
            code = int(row["code"])
        except ValueError:
            code = -1
        if code not in CODES:
            raise MeasError(f"{path}: line {line}: code '{row['code']}' is not 0 to 7")
        if not np.isnan(table[corner][figures[0]][code]):
            raise MeasError(f"{path}: line {line}: {corner} code {code} appears twice")
        for figure in figures:
            table[corner][figure][code] = number(path, line, row, figure)
    missing = [f"{corner} code {code}" for corner in table for code in CODES
               if np.isnan(table[corner][figures[0]][code])]
    if missing:
        raise MeasError(f"{path}: no row for {', '.join(missing)}")
    return table


def aux_sweep(path):
    """Corner, swept gate voltages and IIP3, the replica point, and the IIP3 with the aux off (0 V)."""
    swept, replica, corner_names = [], [], set()
    for line, row in read_csv(path, AUX_SWEEP_HEADER):
        corner_names.add(row["corner"])
        point = (number(path, line, row, "gate_v"), number(path, line, row, "iip3_dbm"))
        if row["drive"] == "swept":
            swept.append(point)
        elif row["drive"] == "replica":
            replica.append(point)
        else:
            raise MeasError(f"{path}: line {line}: drive '{row['drive']}' is neither swept nor replica")
    if len(corner_names) != 1:
        raise MeasError(f"{path}: rows from {len(corner_names)} corners ({', '.join(sorted(corner_names))}), one expected")
    if len(swept) < 2 or len(replica) != 1:
        raise MeasError(f"{path}: {len(swept)} swept points and {len(replica)} replica points, "
                        "at least 2 and exactly 1 needed")
    gate, iip3 = np.array(swept).T
    if np.any(np.diff(gate) <= 0):
        raise MeasError(f"{path}: swept gate voltages do not increase")
    if abs(gate[0]) > AUX_OFF_V:
        raise MeasError(f"{path}: the sweep does not start with the aux off (gate within 1 mV of 0 V)")
    return corner_names.pop(), gate, iip3, replica[0], float(iip3[0])


# IDENTITY

def git(project, *args, binary=False):
    try:
        result = subprocess.run(["git", "-C", str(project), *args], capture_output=True, text=not binary)
    except OSError:
        return None
    return result.stdout if result.returncode == 0 else None


def tree_blobs(project, commit, paths):
    listing = git(project, "ls-tree", "-r", commit, "--", *paths) or ""
    blobs = {}
    for line in listing.splitlines():
        fields, _, path = line.partition("\t")
        blobs[path] = fields.split()[2]
    return blobs


def inputs_commit(project, inputs):
    """The newest commit whose tracked files match the run's input hashes (SHA-256), as a phrase."""
    head = git(project, "rev-parse", "--short", "HEAD")
    if head is None:
        return "project commit unknown (git cannot read the project)"
    head = head.strip()
    paths = sorted(inputs)
    if not paths:
        return "the run lists no inputs"
    tracked = set(tree_blobs(project, "HEAD", paths))
    if not tracked:
        return f"no run input is tracked at commit {head}"

    # Blobs are hashed once, since most files stay the same over many commits.
    digests = {}
    for commit in (git(project, "rev-list", "HEAD") or "").split():
        blobs = tree_blobs(project, commit, paths)
        if set(blobs) != tracked:
            continue
        for blob in blobs.values():
            if blob not in digests:
                digests[blob] = hashlib.sha256(git(project, "cat-file", "blob", blob, binary=True) or b"").hexdigest()
        if all(digests[blob] == inputs[path] for path, blob in blobs.items()):
            return f"run inputs as at commit {commit[:len(head)]}"
    return f"run inputs match no commit up to {head}"


def netlist_views(run):
    """Which cells the run simulated from their extracted layout, told by its netlists' names."""
    folder = Path(run) / "netlists"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise MeasError(f"{folder}: no netlists, so the views of the run are unknown")
    schematic = [path.name for path in files if path.name.endswith(".schematic.spice")]
    extracted = [path.name.removesuffix(".spice") for path in files if path.name not in schematic]
    if not extracted:
        return "every cell schematic"
    if not schematic:
        return f"{', '.join(extracted)} extracted"
    return f"{', '.join(extracted)} extracted, the rest schematic"


def run_identity(run, project=ROOT):
    path = Path(run) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    missing = [key for key in ("name", "version", "verdict", "inputs") if key not in report]
    if missing or not isinstance(report.get("inputs"), dict):
        raise MeasError(f"{path}: no {', '.join(missing) or 'input table'}")
    config = f"signoff/{report['name']}.toml"
    if not (Path(project) / config).is_file():
        config = report["name"]
    return (f"signoff run of {config} (signoff {report['version']}, verdict {report['verdict']}, "
            f"{inputs_commit(project, report['inputs'])})", netlist_views(run))


def file_identity(project, path):
    path = Path(path).resolve()
    try:
        relative = str(path.relative_to(Path(project).resolve()))
    except ValueError:
        return f"{path}, outside the project"
    commit = (git(project, "log", "-1", "--format=%h", "--", relative) or "").strip()
    changed = (git(project, "status", "--porcelain", "--", relative) or "").strip()
    if not commit:
        return f"{relative}, not committed"
    if changed:
        return f"{relative}, changed since commit {commit}"
    return f"{relative} as at commit {commit}"


# DRAWING

def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SystemExit(f"{GENERATOR}: matplotlib is not installed (python3 -m pip install matplotlib)") from None
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 7.5,
                         "axes.grid": True, "grid.alpha": 0.35})
    return plt


def corner_color(index):
    return CORNER_COLORS[index % len(CORNER_COLORS)]


def shade_bands(axis):
    for low, high in pick.BANDS:
        axis.axvspan(low / 1e9, high / 1e9, color="0.88", zorder=0, lw=0)


def band_limit(axis, value, label, style="--", color="tab:red"):
    for index, (low, high) in enumerate(pick.BANDS):
        axis.hlines(value, low / 1e9, high / 1e9, colors=color, linestyles=style, lw=1.4,
                    label=label if index == 0 else None, zorder=3)


def finish(plt, figure, footer, path):
    text = textwrap.fill(footer, FOOTER_CHARACTERS)
    lines = text.count("\n") + 1
    figure.tight_layout(rect=(0, 0.028 * lines + 0.01, 1, 1))
    figure.text(0.01, 0.008, text, fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.savefig(path, metadata={"Comment": footer, "Software": GENERATOR})
    plt.close(figure)


def footer_run(context, what):
    source, views = context.run_identity()
    return f"Generated by {GENERATOR} from the {what} of the {source}. Transistors, {views}."


# PLOTS
# Each plot reads every record it needs in load() and draws only in draw(), so that all records
# are checked before the first PNG is written.

class Context:
    def __init__(self, args):
        self.run = Path(args.run)
        self.model_sweep = Path(args.model_sweep)
        self.aux_sweep = Path(args.aux_sweep)
        self.corners = corners()
        self.rows = spec_rows()
        self._identity = None

    def run_identity(self):
        if self._identity is None:
            self._identity = run_identity(self.run)
        return self._identity


class GainCodes:
    name = "gain_codes"
    from_run = True

    def load(self, context):
        curves = {corner: model_gains(bench_folder(context.run, "model", corner)) for corner in context.corners}
        sweeps = [freq for freq, _ in curves.values()]
        if any(freq.shape != sweeps[0].shape or not np.allclose(freq, sweeps[0], rtol=1e-9) for freq in sweeps):
            raise MeasError(f"{context.run}/spec/model: the corners' chain_ac sweeps differ in frequency")
        return curves, spec_limit(context.rows, "gain", "min")

    def draw(self, plt, data, context, path):
        curves, gain_min = data
        names = list(context.corners)
        typical = "tt" if "tt" in names else names[0]
        others = [corner for corner in names if corner != typical]
        freq = curves[typical][0] / 1e9
        spread = np.array([curves[corner][1] for corner in others])
        colors = plt.cm.viridis(np.linspace(0.0, 0.9, len(CODES)))
        figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
        shade_bands(axis)
        for code in reversed(CODES):
            axis.fill_between(freq, spread[:, code].min(axis=0), spread[:, code].max(axis=0),
                              color=colors[code], alpha=0.25, lw=0)
            axis.plot(freq, curves[typical][1][code], color=colors[code], lw=1.5, label=f"code {code}")
        band_limit(axis, gain_min, f"code {CODES[-1]} limit {gain_min:g} dB")
        axis.set_xlim(freq[0], freq[-1])
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("gain, input port to mixer load (dB)")
        axis.set_title(f"Chain gain per code, {typical} as lines, the other corners shaded")
        axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5))
        finish(plt, figure, footer_run(context, "model bench"), path)


class NoiseFigure:
    name = "nf"
    from_run = True

    def load(self, context):
        curves = {corner: nf_curve(bench_folder(context.run, "noise", corner), temp)
                  for corner, temp in context.corners.items()}
        return curves, spec_limit(context.rows, "nf", "max")

    def draw(self, plt, data, context, path):
        curves, nf_max = data
        figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
        shade_bands(axis)
        for index, (corner, (freq, nf)) in enumerate(curves.items()):
            axis.plot(freq / 1e9, nf, color=corner_color(index), lw=1.4, label=corner)
        band_limit(axis, nf_max, f"limit {nf_max:g} dB")
        lowest = min(float(np.nanmin(nf)) for _, nf in curves.values())
        axis.set_ylim(np.floor(lowest) - 1, nf_max + 0.5)
        axis.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("noise figure (dB)")
        axis.set_title("Noise figure at code 7, from .noise")
        axis.legend(loc="lower right", ncol=3)
        finish(plt, figure, footer_run(context, "noise bench"), path)


class InputMatch:
    name = "s11"
    from_run = True

    def load(self, context):
        curves = {corner: ac_curves(bench_folder(context.run, "ac", corner)) for corner in context.corners}
        return curves, spec_limit(context.rows, "s11", "max"), spec_limit(context.rows, "s11_stretch", "max")

    def draw(self, plt, data, context, path):
        curves, s11_max, stretch_max = data
        figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
        shade_bands(axis)
        for index, (corner, (freq, _, s11)) in enumerate(curves.items()):
            axis.plot(freq / 1e9, s11, color=corner_color(index), lw=1.4, label=corner)
        band_limit(axis, s11_max, f"limit {s11_max:g} dB")
        band_limit(axis, stretch_max, f"stretch {stretch_max:g} dB", style=":")
        axis.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        lowest = min(float(np.nanmin(s11)) for _, _, s11 in curves.values())
        axis.set_ylim(np.floor(lowest) - 1, s11_max + 3)
        axis.set_ylabel("S11 (dB)")
        axis.set_title("Input match at code 7")
        axis.legend(loc="upper center", ncol=4)
        finish(plt, figure, footer_run(context, "ac bench"), path)


def frequency_title(label):
    return f"{float(label) / 1000:g} GHz" if float(label) >= 1000 else f"{label} MHz"


class CodeGain:
    name = "code_gain"
    from_run = True

    def load(self, context):
        gains = {corner: code_gains(bench_folder(context.run, "codes", corner)) for corner in context.corners}
        return gains, spec_limit(context.rows, "gain", "min")

    def draw(self, plt, data, context, path):
        gains, gain_min = data
        top = CODES[-1]
        figure, axes = plt.subplots(1, len(CODE_FREQS), figsize=SIZE_INCHES, dpi=DPI, sharey=True)
        for axis, (_, label) in zip(axes, CODE_FREQS):
            for index, (corner, corner_gains) in enumerate(gains.items()):
                axis.plot(CODES, corner_gains[label], "o-", ms=3.5, color=corner_color(index), lw=1.2, label=corner)
            axis.hlines(gain_min, top - 0.4, top + 0.4, colors="tab:red", lw=2, label=f"code {top} limit {gain_min:g} dB")
            axis.set_xticks(list(CODES))
            axis.set_xlabel("code")
            axis.set_title(f"Gain per code at {frequency_title(label)}")
        axes[0].set_ylabel("gain, input port to mixer load (dB)")
        axes[0].legend(loc="upper left")
        finish(plt, figure, footer_run(context, "codes bench"), path)


class CodeSteps:
    name = "code_steps"
    from_run = True

    def load(self, context):
        gains = {corner: code_gains(bench_folder(context.run, "codes", corner)) for corner in context.corners}
        steps = {corner: {label: np.diff(values) for label, values in corner_gains.items()}
                 for corner, corner_gains in gains.items()}
        return steps, spec_limit(context.rows, "step_min", "min"), spec_limit(context.rows, "step_max", "max")

    def draw(self, plt, data, context, path):
        steps, step_min, step_max = data
        positions = list(CODES)[1:]
        figure, axes = plt.subplots(1, len(CODE_FREQS), figsize=SIZE_INCHES, dpi=DPI, sharey=True)
        for axis, (_, label) in zip(axes, CODE_FREQS):
            for index, (corner, corner_steps) in enumerate(steps.items()):
                axis.plot(positions, corner_steps[label], "o-", ms=3.5, color=corner_color(index), lw=1.2, label=corner)
            axis.axhline(step_min, color="tab:red", ls="--", lw=1.2, label=f"limits {step_min:g} and {step_max:g} dB")
            axis.axhline(step_max, color="tab:red", ls="--", lw=1.2)
            axis.set_xticks(positions, [f"{code - 1}-{code}" for code in positions])
            axis.set_ylim(0, step_max + 1)
            axis.set_xlabel("code step")
            axis.set_title(f"Gain steps at {frequency_title(label)}")
        axes[0].set_ylabel("gain step (dB)")
        axes[0].legend(loc="lower left", ncol=2)
        finish(plt, figure, footer_run(context, "codes bench"), path)


class ModelLinearity:
    name = "model_linearity"
    from_run = False

    def load(self, context):
        return model_sweep(context.model_sweep, list(context.corners)), spec_limit(context.rows, "iip3", "min")

    def draw(self, plt, data, context, path):
        table, iip3_min = data
        top = CODES[-1]
        figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI, sharex=True)
        for axis, figure_name, title in zip(axes, ("iip3_dbm", "p1db_dbm"), ("Input IIP3", "Input P1dB")):
            for index, (corner, figures) in enumerate(table.items()):
                axis.plot(CODES, figures[figure_name], "o-", ms=3.5, color=corner_color(index), lw=1.2, label=corner)
            axis.set_xticks(list(CODES))
            axis.set_xlabel("code")
            axis.set_ylabel(f"{title.split()[1]} (dBm)")
            axis.set_title(f"{title} per code, model")
        axes[0].hlines(iip3_min, top - 0.4, top + 0.4, colors="tab:red", lw=2, label=f"code {top} limit {iip3_min:g} dBm")
        axes[0].legend(loc="lower left")
        source = file_identity(ROOT, context.model_sweep)
        finish(plt, figure, f"Generated by {GENERATOR} from {source} (make model-sweep). Verilog-A model, "
                            "input-referred, power available from a 50 ohm source. The model leaves out the VGA's output "
                            "clipping. At code 7 the transistors compress at a lower input power than the model's P1dB.",
               path)


class AuxSweep:
    name = "aux_sweep"
    from_run = False

    def load(self, context):
        return aux_sweep(context.aux_sweep), spec_limit(context.rows, "aux_ip3", "min")

    def draw(self, plt, data, context, path):
        (corner, gate, iip3, replica, off), gain_min = data
        figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
        axis.plot(gate, iip3, "o-", ms=4, lw=1.4, color="tab:blue", label="swept aux gate voltage")
        axis.plot([replica[0]], [replica[1]], "s", ms=7, color="tab:orange", label="replica bias")
        axis.axhline(off + gain_min, color="tab:red", ls=":", lw=1.4,
                     label=f"stretch, aux off + {gain_min:g} dB")
        change = iip3 - off
        axis.text(gate[0], off + 0.5, f"largest change from aux off {change[np.argmax(np.abs(change))]:+.3f} dB",
                  fontsize=8)
        axis.set_ylim(off - 2, off + gain_min + 1)
        axis.set_xlabel("aux gate voltage (V)")
        axis.set_ylabel("LNA IIP3 (dBm)")
        axis.set_title(f"LNA IIP3 against aux gate bias, {corner}")
        axis.legend(loc="center right")
        source = file_identity(ROOT, context.aux_sweep)
        finish(plt, figure, f"Generated by {GENERATOR} from {source} (make aux-sweep). Schematic LNA at {corner}.", path)


class CodeChange:
    name = "code_change"
    from_run = True

    def load(self, context):
        return {corner: code_change_envelope(bench_folder(context.run, "code_change", corner))
                for corner in context.corners}

    def draw(self, plt, envelopes, context, path):
        codes, times, stop, freq = code_sequence()
        figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
        for index, (corner, (centre, gain)) in enumerate(envelopes.items()):
            axis.plot(centre * 1e6, gain, color=corner_color(index), lw=1.0, label=corner)
        edges = [0.0] + times + [stop]
        for start in times:
            axis.axvline(start * 1e6, color="0.5", ls=":", lw=1)
        top = max(float(np.max(gain)) for _, gain in envelopes.values())
        for code, start, end in zip(codes, edges, edges[1:]):
            axis.text((start + end) / 2 * 1e6, top + 1.0, f"code {code}", ha="center", fontsize=8)
        axis.set_ylim(top - 20, top + 3)
        axis.set_xlim(0, stop * 1e6)
        axis.set_xlabel("time (us)")
        axis.set_ylabel("gain at the tone (dB)")
        axis.set_title(f"Gain envelope through code changes, {freq / 1e6:g} MHz tone")
        axis.legend(loc="lower right", ncol=3)
        finish(plt, figure, footer_run(context, "code_change bench"), path)


PLOTS = [GainCodes(), NoiseFigure(), InputMatch(), CodeGain(), CodeSteps(), ModelLinearity(), AuxSweep(), CodeChange()]


# COMMAND LINE

def main(argv=None):
    names = [plot.name for plot in PLOTS]
    parser = argparse.ArgumentParser(description="Datasheet PNGs from a signoff run of the chain, "
                                                 "the model sweep and the aux sweep.")
    parser.add_argument("run", nargs="?", default="build/signoff/ducvga")
    parser.add_argument("--model-sweep", default="doc/model_sweep.csv")
    parser.add_argument("--aux-sweep", default="doc/aux_sweep.csv")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--plots", nargs="+", choices=names, default=names, metavar="PLOT",
                        help=f"plots to make, of {', '.join(names)} (default every one)")
    args = parser.parse_args(argv)

    try:
        context = Context(args)
        chosen = [plot for plot in PLOTS if plot.name in args.plots]
        if any(plot.from_run for plot in chosen):
            if not context.run.is_dir():
                raise MeasError(f"{context.run}: no signoff run folder (signoff run signoff/ducvga.toml)")
            context.run_identity()
        loaded = []
        for plot in chosen:
            with np.errstate(all="ignore"):
                loaded.append((plot, plot.load(context)))
    except MeasError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    plt = pyplot()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for plot, data in loaded:
        path = out / f"{plot.name}.png"
        plot.draw(plt, data, context, path)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
