"""ngspice runs on the kit's models"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "tt", 1.20, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
}

# kit's own ngspice start-up file, which loads the compiled device models
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# generous guard against a hung run; a run that hits it fails
GUARD_SECONDS = 600

MEASURED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


def extra_corner(process, vdd, temp):
    """A corner outside the library's two, named as the kit names them."""
    return Corner(f"{process}_{vdd:.2f}V_{temp:g}C", process, vdd, temp)


def model_lines(corner):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def schematic(path):
    """A schematic's text with M lines turned into calls of the kit's MOS subcircuits."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SpiceError(f"schematic {path} is missing")
    if ".subckt" not in text.lower():
        raise SpiceError(f"schematic {path} holds no subcircuit")
    return re.sub(r"(?m)^M", "XM", text)


def prepare(folder):
    """A run folder with the kit's start-up file and one simulator thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    source = os.path.join(root, SPICEINIT)
    if not os.path.isfile(source):
        raise SpiceError(f"the kit's ngspice start-up file {source} is missing")
    os.makedirs(folder, exist_ok=True)
    with open(source) as handle:
        init = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init + "\nset num_threads=1\n")


def run(deck, folder, expect):
    """Run one deck in its folder and return the figures named in expect.

    Every name in expect must be printed as 'name = number'; a missing or
    failed measurement, an error line or a non-zero exit fails the run.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    prepare(folder)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice in {folder} ran past {GUARD_SECONDS} s")
    log_path = os.path.join(folder, "run.log")
    log = open(log_path).read() if os.path.exists(log_path) else ""
    text = done.stdout + "\n" + log
    if done.returncode != 0:
        raise SpiceError(f"ngspice in {folder} exited with {done.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.lstrip().startswith("error") or "failed!" in lowered or "fatal" in lowered:
            raise SpiceError(f"ngspice in {folder}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = MEASURED.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SpiceError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return {name: figures[name.lower()] for name in expect}
