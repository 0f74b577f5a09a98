"""Device sizes of the latch"""

import math
import os
import re

from dnu.spice import SpiceError

# widest finger in nm, set by the guard rings of a 3.78 um row
FINGER_CAP = {"nmos": 440, "pmos": 720}

# narrowest finger that takes a source or drain contact in the layout
# generator, Cnt.a plus Cnt.c on both sides; the kit's models would take 0.15 um
FINGER_LEAST = 300

GRID = 5

# size groups, each a pattern over device names
GROUPS = {
    "plain": r"M[NP][1256][AB]",
    "restoring": r"M[NP][78][AB]",
    "clock_gated": r"M[NP][34][ABC]",
    "inverters": r"M[NP]V[12]",
    "gates": r"M[NP]G[127Q]",
    "input": r"M[NP]I",
    "clock": r"M[NP]C[127Q]",
    "output": r"M[NP]O",
}

# starting widths in nm, NMOS then PMOS: the third sizing run's choice with CE7,
# CE8 and the input inverter one rung up, which a probe found to pass the margin
STARTING = {
    "plain": (450, 450),
    "restoring": (1260, 1800),
    "clock_gated": (300, 300),
    "inverters": (300, 300),
    "gates": (210, 300),
    "input": (2220, 3360),
    "clock": (300, 300),
    "output": (740, 1120),
}


DEVICE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(nmos|pmos))\s+(.*)$")


def group_of(name):
    found = [group for group, pattern in GROUPS.items() if re.fullmatch(pattern, name)]
    if len(found) != 1:
        raise SpiceError(f"device {name} falls in {len(found)} size groups, not one")
    return found[0]


def fold(width_nm, kind):
    """Equal fingers on the 5 nm grid, none past the cap: (fingers, total width in nm)."""
    cap = FINGER_CAP[kind]
    fingers = max(1, math.ceil(width_nm / cap))
    finger = GRID * math.ceil(width_nm / fingers / GRID)
    finger = max(finger, FINGER_LEAST)
    if finger > cap:
        raise SpiceError(f"a {kind} finger of {finger} nm is past the cap of {cap} nm")
    return fingers, fingers * finger


def device_line(line):
    """Fields of one M line, or a failure for a line the reader doesn't know."""
    match = DEVICE.match(line)
    if not match:
        raise SpiceError(f"can't read device line: {line}")
    return match


def devices(text):
    """Names and kinds of the M lines of a schematic, in order."""
    found = []
    for line in text.splitlines():
        if line.startswith("M"):
            match = device_line(line)
            found.append((match.group(1), match.group(7)))
    return found


def check_groups(groups):
    missing = sorted(set(GROUPS) - set(groups))
    if missing:
        raise SpiceError(f"no width for size groups {', '.join(missing)}")


def microns(nanometres):
    """Width in um with two decimals, or three where the 5 nm grid needs them."""
    text = f"{nanometres / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def resize(text, groups):
    """Schematic text with every device set to its group's width, folded to the caps."""
    check_groups(groups)
    if not devices(text):
        raise SpiceError("the schematic holds no M device line to resize")
    lines = []
    for line in text.splitlines():
        if line.startswith("M"):
            match = device_line(line)
            name, kind = match.group(1), match.group(7)
            requested = groups[group_of(name)][0 if kind == "nmos" else 1]
            fingers, total = fold(requested, kind)
            rest = re.sub(r"\bw=\S+", f"w={microns(total)}u", match.group(8))
            rest = re.sub(r"\bng=\S+", f"ng={fingers}", rest)
            line = " ".join(match.group(i) for i in range(1, 7)) + " " + rest
        lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def write(source, groups, path):
    """Resized copy of a schematic file, for the simulator's reader."""
    with open(source) as handle:
        text = resize(handle.read(), groups)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return text


def total_width(text):
    """Sum of the drawn widths of every device, in um."""
    total = 0.0
    for line in text.splitlines():
        if line.startswith("M"):
            match = re.search(r"\bw=([0-9.]+)u", line)
            if not match:
                raise SpiceError(f"device line has no width: {line}")
            total += float(match.group(1))
    return round(total, 3)
