"""Corners and model loading for runs outside signoff."""

import os
import re
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"},
}


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise RuntimeError(f"no sky130A model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise RuntimeError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False):
    """The kit's model cards for a corner, with its resistor and capacitor corner swapped in.

    Loading the sections as includes avoids the 12 s that ngspice spends on the
    kit's .lib call.
    """
    setting = CORNERS[corner]
    section = setting["process"] + ("_mm" if mismatch else "")
    text = "\n".join(_section(library(), section))
    if setting["res"] != "typical":
        text = text.replace("res_nom", f"res_{setting['res']}").replace("cap_nom", f"cap_{setting['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{setting['res']}__cap_{setting['cap']}")
    return text.split("\n")


def header(corner, seed=None):
    setting = CORNERS[corner]
    lines = model_lines(corner, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines) + "\n"
