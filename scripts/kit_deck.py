"""Corner headers and ngspice runs for the hand-run sweeps behind the make targets."""
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "ducvga.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"corner {name} is not in signoff/ducvga.limits.toml")


def header(name):
    entry = corner(name)
    process = entry["process"]
    res, cap, hbt = (entry.get(key, "typ") for key in ("res", "cap", "hbt"))
    return "\n".join([
        f"* {name}: {process}, {entry['vdd']} V, {entry['temp']} C, res {res}, cap {cap}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
        "",
    ])


def bench_circuit(bench):
    """A bench deck's circuit lines, without its title, control blocks or margin printout."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    kept, control = [], False
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif not control and lowered != ".end" and "margins.inc" not in lowered:
            kept.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(kept)


def run(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SystemExit(f"ngspice failed in {folder}, see run.log")
    return result.stdout


def read_ascii_raw(path):
    """Real vectors of an ASCII rawfile, by name."""
    text = Path(path).read_text().splitlines()
    count = next(int(line.split(":")[1]) for line in text if line.startswith("No. Variables:"))
    start = text.index("Variables:") + 1
    names = [text[start + index].split("\t")[2] for index in range(count)]
    values_at = text.index("Values:") + 1
    numbers = " ".join(text[values_at:]).split()
    vectors = {name: [] for name in names}
    position = 0
    while position < len(numbers):
        position += 1  # point index
        for name in names:
            vectors[name].append(float(numbers[position].split(",")[0]))
            position += 1
    return vectors
