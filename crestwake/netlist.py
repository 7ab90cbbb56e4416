"""SPICE subcircuit of a synthesised netlist, from Yosys JSON and the kit's cell netlists.

    python3 -m crestwake.netlist JSON TOP OUT PORT [PORT ...]

The ports are given in the order that the level above instantiates them,
after VDD and VSS; they must be exactly the module's ports.
"""

import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for match in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", Path(path).read_text()):
        ports[match[1]] = match[2].split()
    if not ports:
        raise ValueError(f"{path} holds no subcircuit")
    return ports


def net_names(module):
    """A name for every bit: the shortest public name that carries it."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0]))):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^\w]", "_", name.lstrip("\\"))
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def spice(design, top, ports_of, order):
    module = design["modules"][top]
    names = net_names(module)
    if sorted(order) != sorted(module["ports"]):
        raise ValueError(f"the port order {order} is not the set of ports of {top}: {sorted(module['ports'])}")
    pins = []
    for name in order:
        port = module["ports"][name]
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is a bus; the macro takes single-bit ports")
        if names[port["bits"][0]] != name:
            raise ValueError(f"port {name} shares its net with {names[port['bits'][0]]}")
        pins.append(name)
    lines = [f"* {top}: synthesised by Yosys, written by crestwake.netlist (generated, do not edit)",
             f".subckt {top} VDD VSS {' '.join(pins)}"]
    spare = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of:
            raise ValueError(f"cell {name} is a {kind}, which the kit netlist does not hold")
        nodes = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                spare += 1
                nodes.append(f"open_{spare}")
            elif bits[0] in ("0", "1"):
                raise ValueError(f"cell {name} pin {pin} is tied to a constant; map it to a tie cell")
            else:
                nodes.append(names[bits[0]])
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__.strip())
    source, top, target, *order = argv
    cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = spice(json.loads(Path(source).read_text()), top, kit_ports(cells), order)
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
