"""Model bench: block simulations at the corner, the block fits, and the Verilog-A model runs."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasError, modelfit, noise, pick, report, sparams, twotone, wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
WRAPPERS = ROOT / "build" / "netlist" / "ducvga.spice"
OSDI = ROOT / "build" / "model" / "ducvga.osdi"
CODES = range(8)
GAIN_FREQS = ((900e6, "900"), (1.9e9, "1900"))
F1, F2 = 900e6, 950e6
WINDOW = 40e-9
PORT_HIGH, PORT_LOW = 11.247e-3, 3.5566e-3  # EMF per tone for -35 and -45 dBm from 50 ohm
TONE_SPAN = (0.85e9, 1.0e9)  # the tones and their IM3 products, where the port is fitted
RS = 50.0


# RUN FOLDER

def subckt_blocks(text):
    """(name, text) of every .subckt in a netlist."""
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    bodies = re.findall(r"^\.subckt\s+\S+.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    return list(zip((name.lower() for name in blocks), bodies))


def prepare(folder, header, cells):
    """corner.spice: the corner's models, the cells as signoff gives them, and the wrappers."""
    cell_text = Path(cells).read_text()
    given = {name for name, _ in subckt_blocks(cell_text)}
    wrappers = [body for name, body in subckt_blocks(WRAPPERS.read_text()) if name not in given]
    if not wrappers:
        raise MeasError(f"{WRAPPERS} holds no subcircuit beyond the signoff cells")
    (folder / "corner.spice").write_text(
        f".include {header}\n.include {cells}\n" + "\n".join(wrappers) + "\n")

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")


def run(deck, folder, params=None):
    """Runs benches/model/DECK.sp in folder, with params written to the includes it names."""
    for name, values in (params or {}).items():
        (folder / name).write_text("".join(f".param {key}={value:.9g}\n" for key, value in values.items()))
    text = (DECKS / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT)).replace("$OSDI", str(OSDI))
    (folder / f"{deck}.sp").write_text(text)
    simulate(folder, deck)


def simulate(folder, deck):
    """Runs DECK.sp in folder with ngspice, failing on its exit status or any error in its log."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(log)
    failed = re.search(r"^(Error|.*\berror\b.*|.*[Tt]imestep too small.*|.*singular matrix.*)$", log, re.M)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise MeasError(f"ngspice {deck}.sp failed: {reason} (see {folder / (deck + '.log')})")


# RECORDS

def load_ac(folder, name, names):
    return wrdata.load(folder / name, "frequency", names, complex_values=True)


def load_tran(folder, name, names):
    return wrdata.load(folder / name, "time", names, complex_values=False)


def gains_at(freq, vin, vout):
    indices = {label: pick.nearest_index(freq, target) for target, label in GAIN_FREQS}
    return {label: float(sparams.db20(vout[index] / vin[index])) for label, index in indices.items()}


def tone_phasors(time, signals):
    """Phasors at f1, f2 and both IM3 products, with the window and bins of the two-tone benches.

    The record and its floor are checked as the two-tone benches check them. Returns the input
    phasors at f1 and f2, and the output phasors at f1, f2 and the two products.
    """
    _, _, im3, floor = twotone.two_tone_amplitudes(time, signals[0], signals[1], F1, F2, WINDOW)
    if np.min(im3) < twotone.FLOOR_MARGIN * floor:
        raise MeasError(f"IM3 product {np.min(im3):.3g} V is within {20 * np.log10(twotone.FLOOR_MARGIN):.0f} dB "
                        f"of the {floor:.3g} V in the empty bins beside it")
    phasors = twotone.tone_phasors(time, signals, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], WINDOW, F2 - F1)
    return phasors[0, :2], phasors[1]


def block_cubic(high, low, response):
    """a3 from the lower level and the IM3 slope to the higher one. high, low: (time, x, y).

    The slope is returned, not enforced, so that a circuit whose IM3 has left 3 dB/dB still gives
    its figures; the slope rows of the configuration judge it.
    """
    measured = [tone_phasors(record[0], record[1:]) for record in (high, low)]
    slope = twotone.im3_slope(np.abs(measured[0][0]), np.abs(measured[0][1][2:]),
                              np.abs(measured[1][0]), np.abs(measured[1][1][2:]))
    a3, phase = modelfit.cubic_from_tones(measured[1][0], measured[1][1], F1, F2, response)
    return a3, phase, slope


def chain_iip3(high, low):
    """Chain IIP3 from the lower level and the IM3 slope, from (time, vsrc, vout) records."""
    measured = [twotone.two_tone_amplitudes(*record, F1, F2, WINDOW) for record in (high, low)]
    slope = twotone.im3_slope(measured[0][0], measured[0][2], measured[1][0], measured[1][2])
    return twotone.iip3_dbm(*measured[1], RS), slope


# BLOCK FITS

def fit_lna(folder, temp_c):
    freq, vsrc, vin, vlna, zout = load_ac(folder, "chain_ac_7.dat", ["vsrc", "vin", "vlna", "zout"])
    band = pick.band_mask(freq)
    response = modelfit.fit_response(freq[band], vlna[band] / vin[band])

    span = (freq >= TONE_SPAN[0] * (1 - 1e-6)) & (freq <= TONE_SPAN[1] * (1 + 1e-6))
    rin, cin = modelfit.fit_rc(freq[span], sparams.zin_from_port(vsrc[span], vin[span]))
    rsrc, csrc = modelfit.fit_rc(freq[band], zout[band])

    # The LNA's excess noise at the source, put at the model's input through the model's own port
    nfreq, inoise = wrdata.load(folder / "lna_noise.dat", "frequency", ["inoise_spectrum"], complex_values=False)
    nband = pick.band_mask(nfreq)
    divider = modelfit.rc_impedance(rin, cin, nfreq[nband])
    divider = np.abs(divider / (divider + RS)) ** 2
    excess = modelfit.source_referred_excess(inoise[nband] ** 2, temp_c, RS) * divider
    en, fn = modelfit.fit_input_noise(nfreq[nband], excess)
    return {"response": response, "rin": rin, "cin": cin, "rsrc": rsrc, "csrc": csrc, "en": en, "fn": fn,
            "fit_error_db": fit_error_db(freq[band], vlna[band] / vin[band], response)}


def fit_vga(folder, rsrc, csrc):
    responses, errors = {}, []
    for code in CODES:
        freq, vsrc, vin, vmix = load_ac(folder, f"vga_ac_{code}.dat", ["vsrc", "vin", "vmix"])
        band = pick.band_mask(freq)
        responses[code] = modelfit.fit_response(freq[band], vmix[band] / vin[band])
        errors.append(fit_error_db(freq[band], vmix[band] / vin[band], responses[code]))
        if code == 7:
            seven = (freq, vsrc, vin, vmix, band)

    freq, vsrc, vin, vmix, band = seven
    source = modelfit.rc_impedance(rsrc, csrc, freq[band])
    rin, cin = modelfit.fit_rc(freq[band], vin[band] * source / (vsrc[band] - vin[band]))
    nfreq, onoise = wrdata.load(folder / "vga_noise.dat", "frequency", ["onoise_spectrum"], complex_values=False)
    nband = pick.band_mask(nfreq)
    if len(nfreq) != len(freq) or not np.allclose(nfreq, freq, rtol=1e-9):
        raise MeasError("vga_noise.dat and vga_ac_7.dat hold different frequencies")
    en, fn = modelfit.fit_input_noise(nfreq[nband], (onoise[nband] / np.abs(vmix[nband] / vin[nband])) ** 2)
    return {"responses": responses, "rin": rin, "cin": cin, "en": en, "fn": fn, "fit_error_db": max(errors)}


def fit_error_db(freq, h, response):
    return float(np.max(np.abs(sparams.db20(response(freq) / h))))


def vga_tone_levels(lna):
    """Source EMF per tone that gives the VGA the chain's swing at lna_out for each port level."""
    response = lna["response"]
    port = modelfit.rc_impedance(lna["rin"], lna["cin"], F1)
    at_lna = abs(port / (port + RS)) * abs(response(F1))
    return {"vga_high": PORT_HIGH * at_lna, "vga_low": PORT_LOW * at_lna}


# MODEL CARDS

def model_cards(lna, vga, lna_a3, vga_a3, temp_c=27.0):
    """The two .model cards, and the corner's temperature for the port resistor's noise."""
    response = lna["response"]
    lines = [
        f".temp {temp_c:g}",
        ".model lna_fit ducvga_lna",
        f"+ rin={lna['rin']:.6g} cin={lna['cin']:.6g} en={lna['en']:.6g} fn={lna['fn']:.6g}",
        f"+ a1={response.a1:.6g} a3={lna_a3:.6g} fh={response.fh:.6g} f0={response.f0:.6g} q={response.q:.6g}",
        ".model vga_fit ducvga_vga",
        f"+ rin={vga['rin']:.6g} cin={vga['cin']:.6g} en={vga['en']:.6g} fn={vga['fn']:.6g}",
    ]
    for code, fit in vga["responses"].items():
        lines.append(f"+ a1_{code}={fit.a1:.6g} a3_{code}={vga_a3[code]:.6g} fh_{code}={fit.fh:.6g} "
                     f"f0_{code}={fit.f0:.6g} q_{code}={fit.q:.6g}")
    return "\n".join(lines) + "\n"


# BENCH

def bench(folder, temp_c):
    figures = []

    # TRANSISTOR CHAIN AND LNA IN PLACE
    run("chain", folder)
    lna = fit_lna(folder, temp_c)
    source = {"rsrc": lna["rsrc"], "csrc": lna["csrc"]}

    # VGA ALONE
    run("vga", folder, {"source.spice": source})
    vga = fit_vga(folder, lna["rsrc"], lna["csrc"])
    run("vga_tones", folder, {"source.spice": {**source, **vga_tone_levels(lna)}})
    run("chain_tones", folder)

    chain = [load_tran(folder, f"chain_tones_{level}.dat", ["vsrc", "vin", "vlna", "vmix"]) for level in ("high", "low")]
    try:
        lna_a3, lna_phase, lna_slope = block_cubic(*[(t, vin, vlna) for t, _, vin, vlna, _ in chain], lna["response"])
    except MeasError as error:
        raise MeasError(f"LNA two-tone: {error}") from None
    # The short two-tone is taken at code 7 alone. The other codes take M1's cubic referred to the
    # VGA input, a3 a1[code] / a1[7], which the per-code two-tones of make model-sweep replace.
    records = [load_tran(folder, f"vga_tones_{level}_7.dat", ["vin", "vmix"]) for level in ("high", "low")]
    try:
        vga_a3_7, vga_phase, vga_slope = block_cubic(*records, vga["responses"][7])
    except MeasError as error:
        raise MeasError(f"VGA two-tone at code 7: {error}") from None
    vga_a3 = {code: vga_a3_7 * vga["responses"][code].a1 / vga["responses"][7].a1 for code in CODES}

    transistor_iip3, transistor_slope = chain_iip3(*[(t, vsrc, vmix) for t, vsrc, _, _, vmix in chain])

    # VERILOG-A MODEL
    (folder / "model.spice").write_text(model_cards(lna, vga, lna_a3, vga_a3, temp_c))
    run("model", folder)

    errors = {}
    for code in CODES:
        freq, vin, vmix = load_ac(folder, f"chain_ac_{code}.dat", ["vin", "vmix"])
        mfreq, min_, mout = load_ac(folder, f"model_ac_{code}.dat", ["vin", "vout"])
        transistor, model = gains_at(freq, vin, vmix), gains_at(mfreq, min_, mout)
        errors[code] = {label: model[label] - transistor[label] for label in transistor}
    model_tones = [load_tran(folder, f"model_tones_{level}.dat", ["vsrc", "vout"]) for level in ("high", "low")]
    model_iip3, model_slope = chain_iip3(*model_tones)

    figures += [
        ("gain_error_db", max(abs(value) for value in errors[7].values())),
        ("iip3_dbm", model_iip3),
        ("iip3_transistors_dbm", transistor_iip3),
        ("iip3_error_db", model_iip3 - transistor_iip3),
        ("im3_slope", model_slope),
        ("im3_slope_min", min(model_slope, transistor_slope, lna_slope, vga_slope)),
        ("im3_slope_max", max(model_slope, transistor_slope, lna_slope, vga_slope)),
    ]
    for code in CODES:
        figures += [(f"gain_error_{label}_db_c{code}", errors[code][label]) for _, label in GAIN_FREQS]
    figures.append(("gain_error_max_db", max(abs(value) for code in CODES for value in errors[code].values())))

    # NOISE AGAINST THE CHAIN
    freq, chain_in = wrdata.load(folder / "chain_noise.dat", "frequency", ["inoise_spectrum"], complex_values=False)
    mfreq, model_in = wrdata.load(folder / "model_noise.dat", "frequency", ["inoise_spectrum"], complex_values=False)
    for target, label in GAIN_FREQS:
        nf_chain = noise.nf_db(chain_in[pick.nearest_index(freq, target)] ** 2, temp_c)
        nf_model = noise.nf_db(model_in[pick.nearest_index(mfreq, target)] ** 2, temp_c)
        figures += [(f"nf_{label}_db", float(nf_model)), (f"nf_error_{label}_db", float(nf_model - nf_chain))]

    # BLOCK FITS, FOR THE REVIEW
    response = lna["response"]
    figures += [
        ("lna_a1", response.a1), ("lna_fh_mhz", response.fh / 1e6), ("lna_f0_ghz", response.f0 / 1e9),
        ("lna_q", response.q), ("lna_rin_ohm", lna["rin"]), ("lna_cin_pf", lna["cin"] * 1e12),
        ("lna_a3", lna_a3), ("lna_a3_phase_deg", lna_phase), ("lna_im3_slope", lna_slope),
        ("lna_iip3_mv", 1e3 * modelfit.iip3_amplitude(response.a1, lna_a3)),
        ("lna_en_nv", lna["en"] * 1e9), ("lna_fn_ghz", lna["fn"] / 1e9), ("lna_fit_error_db", lna["fit_error_db"]),
        ("lna_zout_ohm", lna["rsrc"]), ("lna_zout_pf", lna["csrc"] * 1e12),
        ("vga_rin_kohm", vga["rin"] / 1e3), ("vga_cin_pf", vga["cin"] * 1e12),
        ("vga_a3", vga_a3_7), ("vga_a3_phase_deg", vga_phase), ("vga_im3_slope", vga_slope),
        ("vga_iip3_mv", 1e3 * modelfit.iip3_amplitude(vga["responses"][7].a1, vga_a3_7)),
        ("vga_en_nv", vga["en"] * 1e9), ("vga_fn_ghz", vga["fn"] / 1e9), ("vga_fit_error_db", vga["fit_error_db"]),
        ("transistor_im3_slope", transistor_slope),
    ]
    for code in CODES:
        fit = vga["responses"][code]
        figures += [(f"vga_a1_c{code}", fit.a1), (f"vga_fh_mhz_c{code}", fit.fh / 1e6),
                    (f"vga_f0_ghz_c{code}", fit.f0 / 1e9), (f"vga_q_c{code}", fit.q)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ducvga_meas.model", description=__doc__)
    parser.parse_args(argv)

    def compute():
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
            if not os.environ.get(name, "").strip():
                raise MeasError(f"environment variable {name} is not set")
        if not OSDI.is_file():
            raise MeasError(f"{OSDI} is missing (make model)")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        return bench(folder, float(os.environ["SIGNOFF_TEMP"]))

    return report("ducvga_meas.model", compute)


if __name__ == "__main__":
    sys.exit(main())
