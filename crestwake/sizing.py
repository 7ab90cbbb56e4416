"""gm/ID, current density and intrinsic-delay tables from kit sweeps.

Each device is swept in Vgs at Vds = VDD/2 for a set of channel lengths at the
three corners.  The tables are written to build/sizing/DEVICE_CORNER.csv and a
summary of the entries used for sizing is printed.

    python3 -m crestwake.sizing [--out build/sizing] [--corner tt ...]
"""

import argparse
import csv
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crestwake.kit import CORNERS, header

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8_hvt": {"polarity": -1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
}
WIDTH = 2.0
STEP = 0.01
PROBES = ("id", "gm", "gds", "cgg")


def deck(device, corner):
    setting = CORNERS[corner]
    vdd, sign = setting["vdd"], DEVICES[device]["polarity"]
    lines = [f"* sizing sweep {device} {corner}", header(corner)]
    supply = f"{sign * vdd / 2:.4f}"
    lines.append(f"vd drain 0 {supply}")
    lines.append("vg gate 0 0")
    saves = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        name = f"xm{index}"
        diffusion = 0.29 * WIDTH
        lines.append(f"{name} drain gate 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}")
        inner = f"@m.{name}.msky130_fd_pr__{device}"
        saves += [f"{inner}[{probe}]" for probe in PROBES]
    lines.append(".save " + " ".join(saves))
    lines.append(f".dc vg 0 {sign * vdd:.4f} {sign * STEP}")
    lines += [".control", "run", f"wrdata sweep.txt {' '.join(saves)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "sweep.sp").write_text(deck(device, corner))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        record = Path(folder) / "sweep.txt"
        if done.returncode != 0 or not record.exists():
            raise RuntimeError(f"ngspice failed on {device} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = [[float(word) for word in line.split()] for line in record.read_text().split("\n") if line.strip()]
    lengths = DEVICES[device]["lengths"]
    table = []
    for row in rows:
        vgs = abs(row[0])
        # wrdata writes a scale column before every vector
        values = row[1::2]
        for index, length in enumerate(lengths):
            current, gm, gds, cgg = (abs(value) for value in values[index * 4:index * 4 + 4])
            if current <= 0 or gm <= 0:
                continue
            table.append({
                "l_um": length, "vgs": round(vgs, 4), "id_per_w": current / WIDTH,
                "gm_id": gm / current, "gm_gds": gm / gds if gds > 0 else math.inf,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else math.inf,
                "cgg_per_um2": cgg / (WIDTH * length),
            })
    if not table:
        raise RuntimeError(f"the sweep of {device} at {corner} gave no rows")
    return table


def write(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)


def lookup(table, length, gm_id):
    """The row of one length where gm/ID last falls through a target, on the strong-inversion side of its peak."""
    rows = sorted((row for row in table if row["l_um"] == length), key=lambda row: row["vgs"])
    above = [row for row in rows if row["gm_id"] >= gm_id]
    if not above:
        raise KeyError(f"gm/ID never reaches {gm_id} at L = {length}")
    return above[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    jobs = [(device, corner) for device in DEVICES for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        tables = dict(zip(jobs, pool.map(lambda job: sweep(*job), jobs)))
    out = Path(args.out)
    print(f"{'device':14} {'corner':6} {'L':>5} {'gm/ID':>6} {'ID/W nA/um':>11} {'Vgs':>6} {'gm/gds':>7} {'fT MHz':>8}")
    for (device, corner), table in tables.items():
        write(table, out / f"{device}_{corner}.csv")
        for length in DEVICES[device]["lengths"]:
            for target in (20, 10):
                try:
                    row = lookup(table, length, target)
                except KeyError:
                    print(f"{device:14} {corner:6} {length:5g} {'-':>6} gm/ID of {target} not reached")
                    continue
                print(f"{device:14} {corner:6} {length:5g} {row['gm_id']:6.1f} {row['id_per_w'] * 1e9:11.2f} "
                      f"{row['vgs']:6.3f} {row['gm_gds']:7.0f} {row['ft_hz'] / 1e6:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
