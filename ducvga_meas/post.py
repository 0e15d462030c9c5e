import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasError, codestep, noise, pick, report, sparams, twotone, wrdata

CODES = range(8)
STABILITY_SPAN = (10e6, 10e9)
CODE_FREQS = ((900e6, "900"), (1.9e9, "1900"))
EDGE_FREQS = ((729e6, "729"), (2170e6, "2170"))
BAND_FILES = ("low", "high")  # one sweep per band, in the order of pick.BANDS
IP3_LEVELS = ("hi", "lo")


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasError(f"environment variable {name} is not set")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def data_file(name):
    return run_folder() / name


def band_sweep(folder, stem, names, complex_values):
    """The bands' sweeps of one bench (stem_low.dat and stem_high.dat), joined in frequency order."""
    parts = [wrdata.load(Path(folder) / f"{stem}_{band}.dat", "frequency", names, complex_values)
             for band in BAND_FILES]
    columns = [np.concatenate(column) for column in zip(*parts)]
    if np.any(np.diff(columns[0]) <= 0):
        raise MeasError(f"{folder}: {stem}_{BAND_FILES[0]}.dat and {stem}_{BAND_FILES[1]}.dat overlap or are out of order")
    return columns


def temperature():
    value = environment("SIGNOFF_TEMP")
    try:
        return float(value)
    except ValueError:
        raise MeasError(f"SIGNOFF_TEMP is not a number: '{value}'") from None


# BENCHES

def ac(args):
    freq, vsrc, vin, vlna, vmix = band_sweep(run_folder(), "ac", ["vsrc", "vin", "vlna", "vmix"], complex_values=True)
    band = pick.band_mask(freq, edges=True)
    s11 = sparams.s11_from_zin(sparams.zin_from_port(vsrc[band], vin[band]))
    gain = sparams.db20(vmix[band] / vin[band])
    lna_gain = sparams.db20(vlna[band] / vin[band])
    figures = [
        ("gain_min_db", pick.worst_min(gain)),
        ("s11_max_db", pick.worst_max(sparams.db20(s11))),
        ("lna_gain_min_db", pick.worst_min(lna_gain)),
        ("lna_gain_max_db", pick.worst_max(lna_gain)),
    ]

    # Band edges: where the droop between the two bands shows
    edge = {}
    for target, label in EDGE_FREQS:
        index = pick.edge_index(freq, target)
        edge[label] = float(sparams.db20(vmix[index] / vin[index]))
        figures += [(f"lna_gain_{label}_db", float(sparams.db20(vlna[index] / vin[index]))),
                    (f"gain_{label}_db", edge[label])]
    figures.append(("droop_db", edge["729"] - edge["2170"]))
    return figures


def noise_figure(args):
    temp_c = temperature()
    freq, inoise = band_sweep(run_folder(), "noise", ["inoise_spectrum"], complex_values=False)
    band = pick.band_mask(freq, edges=True)
    return [("nf_max_db", pick.worst_max(noise.nf_db(inoise[band] ** 2, temp_c)))]


def codes(args):
    gains = {label: [] for _, label in CODE_FREQS}
    for code in CODES:
        freq, vin, vmix = wrdata.load(data_file(f"codes_{code}.dat"), "frequency", ["vin", "vmix"], complex_values=True)
        for target, label in CODE_FREQS:
            index = pick.nearest_index(freq, target)
            gains[label].append(float(sparams.db20(vmix[index] / vin[index])))

    steps = np.concatenate([np.diff(gains[label]) for _, label in CODE_FREQS])
    figures = [(f"range_{label}_db", gains[label][-1] - gains[label][0]) for _, label in CODE_FREQS]
    figures += [("step_min_db", pick.worst_min(steps)), ("step_max_db", pick.worst_max(steps))]
    for _, label in CODE_FREQS:
        figures += [(f"gain_{label}_db_c{code}", gains[label][code]) for code in CODES]
    return figures


def stability(args):
    names = ["v1", "i1", "v2", "i2"]
    freq_a, *first = wrdata.load(data_file("stab1.dat"), "frequency", names, complex_values=True)
    freq_b, *second = wrdata.load(data_file("stab2.dat"), "frequency", names, complex_values=True)
    if freq_a.shape != freq_b.shape or not np.allclose(freq_a, freq_b, rtol=1e-9, atol=0):
        raise MeasError("stab1.dat and stab2.dat hold different frequencies")
    low, high = STABILITY_SPAN
    if freq_a[0] > low * (1 + 1e-6) or freq_a[-1] < high * (1 - 1e-6):
        raise MeasError(f"sweep covers {freq_a[0]:g} to {freq_a[-1]:g} Hz, not {low:g} to {high:g} Hz")
    s = sparams.s_from_z(sparams.z_from_excitations(first, second))
    k, delta = sparams.rollett(s)
    return [("k_min", pick.worst_min(k)), ("delta_max", pick.worst_max(delta))]


def function(args):
    time, vin, vmix = wrdata.load(data_file("function.dat"), "time", ["vin", "vmix"], complex_values=False)
    try:
        (amp_in,), (amp_mix,) = twotone.tone_amplitudes(time, [vin, vmix], [args.freq], args.window, args.freq)
    except MeasError as error:
        raise MeasError(f"function.dat: {error}") from None
    return [("gain_db", float(sparams.db20(amp_mix / amp_in))), ("in_mv", amp_in * 1e3)]


def two_level(names, args):
    """Two-tone IIP3 at the higher and the lower level and the IM3 slope, from two record files."""
    records = [wrdata.load(data_file(name), "time", ["vsrc", "vout"], complex_values=False) for name in names]
    return twotone.two_level_iip3(records[0], records[1], args.f1, args.f2, args.window)


def lna_ip3(args):
    figures = {}
    for state in ("on", "off"):
        try:
            _, figures[state], figures[f"slope_{state}"] = two_level(
                [f"ip3_{state}_{level}.dat" for level in IP3_LEVELS], args)
        except MeasError as error:
            raise MeasError(f"ip3_{state}: {error}") from None
    return [("iip3_on_dbm", figures["on"]), ("iip3_off_dbm", figures["off"]),
            ("aux_gain_db", figures["on"] - figures["off"]),
            ("slope_on", figures["slope_on"]), ("slope_off", figures["slope_off"])]


def envelope(name, freq):
    time, vin, vmix = wrdata.load(data_file(name), "time", ["vin", "vmix"], complex_values=False)
    try:
        return codestep.gain_envelope(time, vin, vmix, freq)
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None


def code_change(args):
    try:
        codes = [int(code) for code in args.codes.split(",")]
        times = [float(value) for value in args.times.split(",")]
    except ValueError:
        raise MeasError(f"--codes and --times must be lists separated by commas: '{args.codes}', '{args.times}'") from None
    if len(codes) < 2 or any(not 0 <= code <= 7 for code in codes):
        raise MeasError(f"--codes needs a starting code and at least one change, each 0 to 7: '{args.codes}'")
    if len(times) != len(codes) - 1 or any(later <= earlier for earlier, later in zip(times, times[1:] + [args.stop])):
        raise MeasError(f"--times needs one rising time for each code change, all before --stop {args.stop:g}")

    # Static references, one run for each code visited
    static = {}
    for code in dict.fromkeys(codes):
        name = f"code_change_static_{code}.dat"
        static_centre, static_values = envelope(name, args.freq)
        try:
            static[code] = codestep.static_gain(static_centre, static_values)
        except MeasError as error:
            raise MeasError(f"{name}: {error}") from None

    centre, gain = envelope("code_change.dat", args.freq)
    start_residual = codestep.final_gain(centre, gain, times[0]) - static[codes[0]]
    figures, settles, excursions, residuals = [("residual_start_db", start_residual)], [], [], [start_residual]
    for (old, new), start, stop in zip(zip(codes, codes[1:]), times, times[1:] + [args.stop]):
        settle, excursion, residual = codestep.code_change(centre, gain, start, stop, static[old], static[new])
        figures += [(f"settle_{old}to{new}_ns", settle * 1e9), (f"excursion_{old}to{new}_db", excursion),
                    (f"residual_{old}to{new}_db", residual)]
        settles.append(settle)
        excursions.append(excursion)
        residuals.append(residual)
    figures += [("settle_max_ns", max(settles) * 1e9), ("excursion_max_db", max(excursions)),
                ("residual_max_db", max(abs(value) for value in residuals)),
                ("gain_final_db", codestep.final_gain(centre, gain, args.stop))]
    figures += [(f"gain_static_db_c{code}", value) for code, value in sorted(static.items())]
    return figures

# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="python3 -m ducvga_meas.post",
                                  description="Figures of one ducvga bench from the data in $SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True)
    benches.add_parser("ac").set_defaults(run=ac)
    benches.add_parser("noise").set_defaults(run=noise_figure)
    benches.add_parser("codes").set_defaults(run=codes)
    benches.add_parser("stability").set_defaults(run=stability)
    tone = benches.add_parser("function")
    tone.add_argument("--freq", type=float, default=900e6)
    tone.add_argument("--window", type=float, default=20e-9)
    tone.set_defaults(run=function)
    two = benches.add_parser("lna_ip3")
    two.add_argument("--f1", type=float, default=900e6)
    two.add_argument("--f2", type=float, default=950e6)
    two.add_argument("--window", type=float, default=40e-9)
    two.set_defaults(run=lna_ip3)
    change = benches.add_parser("code_change")
    change.add_argument("--freq", type=float, default=900e6)
    change.add_argument("--codes", default="7,0,7,3,4,3")
    change.add_argument("--times", default="0.3e-6,1.4e-6,1.9e-6,3.0e-6,3.6e-6")
    change.add_argument("--stop", type=float, default=4.2e-6)
    change.set_defaults(run=code_change)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return report(f"ducvga_meas.post {args.bench}", lambda: args.run(args))


if __name__ == "__main__":
    sys.exit(main())
