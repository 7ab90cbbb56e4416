"""Model bench: block simulations at one corner, the model's counts, and the transistors' own.

    python3 -m crestwake.model_bench
    python3 -m crestwake.model_bench --mismatch tt --seeds 5 --netlist CELLS --out FOLDER

signoff runs the first at each corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set; SIGNOFF_TRANSISTORS=0 leaves out the test-mode deck. The
second runs the packet deck over mismatch samples on the cells of such a run,
for the long records.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from time import monotonic

import numpy as np

from crestwake import counts, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TESTMODE = ROOT / "benches" / "testmode.sp"

EDGE_PERIOD_US = 2.0
EDGES = 30
EDGE_BLOCK = 5
RELEASE_US = 12.0
FRAME_US = model.FRAME / model.CLOCK_HZ * 1e6
CAL_NA = 50.0
CAL_US = 4.0

# window comparator search: C1 below each tap by a coarse stair, then a 1 mV
# stair across the coarse step where it tripped. The stairs start at 12 us,
# because the taps and the tails' bias drift by about 1 mV for 10 us after the
# hold, and a fine stair run earlier read high below its coarse trip point.
COARSE_MV = [-6.0 + 4.0 * index for index in range(6)]
FINE_MV = [-1.5, -0.5, 0.5, 1.5, 2.5, 3.5, 4.5, 5.5]
STAIR_START_CLOCK = 6

# the slicer deck's downward ramp starts here
SLICER_DOWN_US = 72

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|too (few|many) parameters for subcircuit|could not find", re.I | re.M)


class BenchError(RuntimeError):
    pass


# running decks

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(key, str(value))
    left = re.findall(r"\b[A-Z][A-Z0-9]*_[A-Z0-9_]+\b", "\n".join(line for line in text.split("\n") if not line.startswith("*")))
    if left:
        raise BenchError(f"deck placeholders not filled: {', '.join(sorted(set(left)))}")
    return text


def run_deck(folder, name, text):
    """Run one deck with ngspice in its own folder; any ngspice error is a failure."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = folder / "run.log"
    began = monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    print(f"{name}: ngspice ran {monotonic() - began:.0f} s", file=sys.stderr)
    output = log.read_text(errors="replace")
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    if "Transient op finished" in output:
        raise BenchError(f"{name}: the operating point converged only by the transient fallback; see {log}")
    return folder, output


def table(path, names):
    """An ngspice wrdata table with a header line, as columns by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the deck wrote no table")
    lines = path.read_text(errors="replace").split("\n")
    header = [word.lower() for word in lines[0].split()]
    wanted = ["time", *names]
    if header != wanted:
        raise BenchError(f"{path}: header {' '.join(header)} is not {' '.join(wanted)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(wanted) or len(data) < 10:
        raise BenchError(f"{path}: garbled or truncated table")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: a value is not finite, or time runs backwards")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def printed(output, name):
    """The last value that ngspice printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*(?:\w+\.)*{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def crossings(times, values, level, rising):
    above = values > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    first, second = values[index], values[index + 1]
    return times[index] + (level - first) / (second - first) * (times[index + 1] - times[index])


def at(columns, name, time):
    return float(np.interp(time, columns["time"], columns[name]))


# packets, droop, C1 and the ladder

def edge_times_us():
    first = RELEASE_US + 2 + FRAME_US + 0.1
    return [first + EDGE_PERIOD_US * index for index in range(EDGES)]


def normal_block(index):
    return (index // EDGE_BLOCK) % 2 == 1


def packets_deck(template):
    edges = edge_times_us()
    points, level = [], 0
    for time in edges:
        level = 1 - level
        points.append(f"{time:.4f}u {'0' if level else '{vdd}'} {time + 0.0002:.4f}u {'{vdd}' if level else '0'}")
    laden = []
    for index, time in enumerate(edges[:-1]):
        if normal_block(index) != normal_block(index + 1):
            switch = time + 1.0
            old, new = ("0", "{vdd}") if normal_block(index) else ("{vdd}", "0")
            laden.append(f"{switch:.4f}u {old} {switch + 0.0002:.4f}u {new}")
    low_end = edges[-1] + 1.0 + FRAME_US
    cal_start = low_end + 1.0
    values = {
        "EDGE_POINTS": "\n+ " + "\n+ ".join(points),
        "LADEN_POINTS": "\n+ " + "\n+ ".join(laden),
        "CAL_START": f"{cal_start:.4f}u", "CAL_ON": f"{cal_start + 0.01:.4f}u",
        "CAL_OFF": f"{cal_start + CAL_US:.4f}u", "CAL_END": f"{cal_start + CAL_US + 0.01:.4f}u",
        "STOP_TIME": f"{cal_start + CAL_US + 2:.4f}u",
    }
    return fill(template, values), edges, low_end, cal_start


def fit_packets(columns, edges, low_end, cal_start):
    time = columns["time"]
    vdd = float(columns["vdd"][-1])
    half = vdd / 2
    us = 1e-6

    # ladder and MIM unit while the reset is held
    i0_ua = abs(at(columns, "i(vlad)", (RELEASE_US - 1) * us)) * 1e6
    tap_lo = (vdd - at(columns, "tap_lo", (RELEASE_US - 1) * us)) * 1000
    tap_hi = (vdd - at(columns, "tap_hi", (RELEASE_US - 1) * us)) * 1000
    ramp = (time > 2.2 * us) & (time < 2.8 * us)
    if ramp.sum() < 2 or i0_ua <= 0 or tap_lo <= 0 or tap_hi <= tap_lo:
        raise BenchError(f"packets: ladder or MIM unit unread (I0 {i0_ua:.3g} uA, taps {tap_lo:.4g} and {tap_hi:.4g} mV)")
    c_unit_pf = -float(np.mean(columns["i(vramp)"][ramp])) * 1e6

    # frame from VDD after the release
    start = (RELEASE_US + 0.5) * us
    droop_vdd = (at(columns, "vcap", start) - at(columns, "vcap", start + FRAME_US * us)) * 1000

    # pulses: one a TIN edge, none elsewhere
    rises = crossings(time, columns["pulse"], half, True)
    falls = crossings(time, columns["pulse"], half, False)
    if len(rises) != len(edges) or len(falls) != len(edges):
        raise BenchError(f"packets: {len(rises)} pulses rose and {len(falls)} fell for {len(edges)} edges")
    widths = (falls - rises) * 1e9
    if np.any(widths <= 0) or np.any(np.abs(rises - np.array(edges) * us) > 100e-9):
        raise BenchError("packets: a pulse does not follow its edge")

    # step and excess of every packet
    before = np.array([at(columns, "vcap", (edge - 0.05) * us) for edge in edges])
    after = np.array([at(columns, "vcap", (edge + 0.9) * us) for edge in edges])
    steps = (before - after) * 1000
    drops = (vdd - before) * 1000
    rising = np.arange(len(edges)) % 2 == 0
    normal = np.array([normal_block(index) for index in range(len(edges))])

    # capacitance that the packets see, from the known charge
    cal_before = at(columns, "vcap", (cal_start - 0.05) * us)
    cal_after = at(columns, "vcap", (cal_start + CAL_US + 0.5) * us)
    c1_pf = CAL_NA * CAL_US / ((cal_before - cal_after) * 1000)
    if not 1.0 < c1_pf < 4.0:
        raise BenchError(f"packets: C1 read as {c1_pf:.3g} pF")

    excess = c1_pf * steps - i0_ua * widths
    design = np.column_stack([np.ones(len(edges)), drops / 1000, normal.astype(float)])
    (qx, slope, normal_excess), *_ = np.linalg.lstsq(design, excess, rcond=None)

    # frame from the low VCAP after the last packet
    low_start = (edges[-1] + 1.0) * us
    droop_low = (at(columns, "vcap", low_start) - at(columns, "vcap", low_end * us)) * 1000
    low_drop = (vdd - at(columns, "vcap", low_start)) * 1000

    width_rise, width_fall = float(np.mean(widths[rising])), float(np.mean(widths[~rising]))
    return {
        "vdd_v": vdd, "i0_ua": i0_ua, "c1_pf": c1_pf,
        "r1_kohm": tap_lo / i0_ua, "r2_kohm": (tap_hi - tap_lo) / i0_ua,
        "r_unit_kohm": tap_lo / i0_ua / model.R1_UNITS, "c_unit_pf": c_unit_pf,
        "width_rise_ns": width_rise, "width_fall_ns": width_fall,
        "qx_fc": float(qx), "qx_slope_fc_per_v": float(slope), "normal_excess_fc": float(normal_excess),
        "droop_vdd_mv": droop_vdd, "droop_low_mv": droop_low, "droop_low_drop_mv": low_drop,
    }, {
        "tap_lo_mv": tap_lo, "tap_hi_mv": tap_hi, "step_first_mv": float(steps[0]), "step_last_mv": float(steps[-1]),
        "width_spread_in_run_ns": float(np.std(widths[rising])), "excess_residual_fc": float(np.std(excess - design @ [qx, slope, normal_excess])),
        "c1_units_pf": model.C1_UNITS * c_unit_pf,
    }


# window comparators

def window_deck(template, vdd, taps_mv, levels_mv):
    """VCAP steps for each comparator in turn: levels_mv[side] below taps_mv[side], one a clock."""
    points, clock, stairs = [], STAIR_START_CLOCK, []
    first = level = vdd - (taps_mv[0] + levels_mv[0][0]) / 1000
    for tap, levels in zip(taps_mv, levels_mv):
        stairs.append((clock, clock + len(levels)))
        for below in levels:
            volts = vdd - (tap + below) / 1000
            moment = 2.0 * clock + 0.1
            points.append(f"{moment:.4f}u {level:.6f} {moment + 0.0002:.4f}u {volts:.6f}")
            level = volts
            clock += 1
    text = fill(template, {
        "VCAP_POINTS": f"{first:.6f}\n+ " + "\n+ ".join(points),
        "STOP_TIME": f"{2.0 * clock + 0.2:.4f}u",
    })
    return text, stairs


def read_stairs(columns, stairs):
    """For each comparator: C1 below its tap at each strobe (mV), the result after it, and the strobe times."""
    time, vdd = columns["time"], float(columns["vdd"][-1])
    half = vdd / 2
    strobes = crossings(time, columns["strobe"], half, True)
    found = []
    for (first, last), side in zip(stairs, ("lo", "hi")):
        wanted = [strobe for strobe in strobes if 2e-6 * first + 1e-6 <= strobe < 2e-6 * last]
        if len(wanted) != last - first:
            raise BenchError(f"window: {len(wanted)} strobes over the {side} stair, not {last - first}")
        below = np.array([(at(columns, f"tap_{side}", strobe - 10e-9) - at(columns, "vcap", strobe - 10e-9)) * 1000 for strobe in wanted])
        high = np.array([at(columns, f"win_{side}", strobe + 0.9e-6) > half for strobe in wanted])
        found.append((below, high, wanted))
    return found


def trip_index(high, side, where):
    """The first strobe that reads high, with every strobe before it low and every one after it high."""
    if high[0] or not high[-1] or np.any(np.diff(high.astype(int)) < 0):
        pattern = "".join("1" if value else "0" for value in high)
        raise BenchError(f"window: WIN_{side.upper()} does not trip once inside the {where} stair ({pattern})")
    return int(np.argmax(high))


def decision_ns(columns, side, strobe):
    half = float(columns["vdd"][-1]) / 2
    rises = crossings(columns["time"], columns[f"win_{side}"], half, True)
    after = rises[(rises > strobe) & (rises < strobe + 1e-6)]
    if len(after) != 1:
        raise BenchError(f"window: WIN_{side.upper()} did not rise once in its trip strobe")
    return float((after[0] - strobe) * 1e9)


# input comparator

def fit_slicer(columns):
    time, vdd = columns["time"], float(columns["vdd"][-1])
    half = vdd / 2
    if at(columns, "out", 9.9e-6) > half:
        raise BenchError("slicer: OUT is not low before the upward ramp")
    rises = crossings(time, columns["out"], half, True)
    falls = crossings(time, columns["out"], half, False)
    rises, falls = rises[rises > 10e-6], falls[falls > SLICER_DOWN_US * 1e-6]
    if len(rises) < 1 or len(falls) < 1:
        raise BenchError("slicer: OUT did not trip on both ramps")
    difference = (columns["inpsrc"] - columns["innsrc"]) * 1000

    def trip(moment):
        edge = math.floor(moment / 2e-6) * 2e-6
        return float(np.interp(edge, time, difference)), (moment - edge) * 1e9

    up, decision_up = trip(rises[0])
    down, decision_down = trip(falls[0])
    return {"slicer_offset_mv": (up + down) / 2, "slicer_hysteresis_mv": (up - down) / 2}, {
        "slicer_trip_up_mv": up, "slicer_trip_down_mv": down, "slicer_decision_ns": max(decision_up, decision_down)}


def sampled_noise_uv(density, decision_ns):
    """A white input-referred density taken over 1/(2 T) with T the decision time at the trip."""
    return density * math.sqrt(1 / (2 * decision_ns * 1e-9)) * 1e6


# transistors

def testmode_counts(folder, header, netlist):
    lines = TESTMODE.read_text().split("\n")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]])
    run_folder, _ = run_deck(folder, "testmode", text)
    try:
        return counts.extract(counts.read(run_folder / "testmode.txt"), str(run_folder / "testmode.txt"))
    except counts.RecordError as error:
        raise BenchError(f"testmode: {error}") from None


# the whole bench

def run(folder, header, netlist, transistors=True):
    folder = Path(folder)
    shown = {}

    def deck(name):
        text = (DECKS / f"{name}.sp").read_text()
        return text.replace("SIGNOFF_HEADER", str(header)).replace("SIGNOFF_NETLIST", str(netlist))

    text, edges, low_end, cal_start = packets_deck(deck("packets"))
    run_folder, _ = run_deck(folder, "packets", text)
    names = ["v(vdd)", "v(pulse)", "v(vcap)", "v(laden)", "v(tap_lo)", "v(tap_hi)", "i(vlad)", "i(vramp)"]
    columns = table(run_folder / "packets.txt", names)
    columns = {name.removeprefix("v(").removesuffix(")") if name.startswith("v(") else name: value for name, value in columns.items()}
    values, more = fit_packets(columns, edges, low_end, cal_start)
    shown |= more

    names = ["v(vdd)", "v(strobe)", "v(vcap)", "v(tap_lo)", "v(tap_hi)", "v(win_lo)", "v(win_hi)"]
    taps = (shown["tap_lo_mv"], shown["tap_hi_mv"])
    text, stairs = window_deck(deck("window"), values["vdd_v"], taps, [COARSE_MV, COARSE_MV])
    run_folder, _ = run_deck(folder, "window_coarse", text)
    columns = {name[2:-1] if name != "time" else name: value for name, value in table(run_folder / "window.txt", names).items()}
    fine = []
    for (below, high, _), side in zip(read_stairs(columns, stairs), ("lo", "hi")):
        index = trip_index(high, side, "coarse")
        fine.append([COARSE_MV[index - 1] + step for step in FINE_MV])
    text, stairs = window_deck(deck("window"), values["vdd_v"], taps, fine)
    run_folder, _ = run_deck(folder, "window_fine", text)
    columns = {name[2:-1] if name != "time" else name: value for name, value in table(run_folder / "window.txt", names).items()}
    for (below, high, strobes), side in zip(read_stairs(columns, stairs), ("lo", "hi")):
        index = trip_index(high, side, "fine")
        values[f"offset_{side}_mv"] = float((below[index] + below[index - 1]) / 2)
        shown[f"window_decision_{side}_ns"] = decision_ns(columns, side, strobes[index])

    run_folder, _ = run_deck(folder, "slicer", fill(deck("slicer"), {}))
    names = ["v(vdd)", "v(out)", "v(inpsrc)", "v(innsrc)"]
    columns = {name[2:-1] if name != "time" else name: value for name, value in table(run_folder / "slicer.txt", names).items()}
    slicer, more = fit_slicer(columns)
    values |= slicer
    shown |= more

    text = fill(deck("noise"), {"TAP_LO_V": f"{shown['tap_lo_mv'] / 1000:.6f}", "TAP_HI_V": f"{shown['tap_hi_mv'] / 1000:.6f}"})
    _, output = run_deck(folder, "noise", text)
    density = {side: printed(output, f"density_{side}") for side in ("lo", "hi", "in")}
    values["noise_lo_uv_estimate"] = sampled_noise_uv(density["lo"], shown["window_decision_lo_ns"])
    values["noise_hi_uv_estimate"] = sampled_noise_uv(density["hi"], shown["window_decision_hi_ns"])
    values["slicer_noise_uv_estimate"] = sampled_noise_uv(density["in"], shown["slicer_decision_ns"])
    shown |= {f"noise_density_{side}_nv_per_rthz_estimate": density[side] * 1e9 for side in density}

    # spread over mismatch is read only from sample runs; a corner run has none
    values["width_sigma_ns"] = 0.0

    part = model.from_mapping(values, "fitted parameters")
    model.save(part, folder / "model_parameters.json")
    lower, upper = model.testmode_counts(part)
    crossing_lower, crossing_upper = model.crossing_packets(part)
    figures = {"count_lower": lower, "count_upper": upper,
               "crossing_lower_packets": crossing_lower, "crossing_upper_packets": crossing_upper}

    if transistors:
        found = testmode_counts(folder, header, netlist)
        figures |= {"count_lower_transistors": found.count_lower, "count_upper_transistors": found.count_upper,
                    "lower_count_error": abs(lower - found.count_lower),
                    "lower_count_error_signed": lower - found.count_lower,
                    "upper_count_error_signed": upper - found.count_upper}
    return figures, values, shown


def mismatch_widths(folder, netlist, corner, seeds):
    """Pulse widths of the packets deck over fixed-seed mismatch samples, for the long records."""
    from crestwake import kit

    folder = Path(folder)
    options = tomllib.loads((ROOT / "signoff" / "crestwake.toml").read_text()).get("spice", {}).get("options", "")
    widths = []
    for seed in range(1, seeds + 1):
        header = folder / f"header_{seed}.spice"
        header.write_text(kit.header(corner, seed) + (f".option {options}\n" if options else ""))
        template = (DECKS / "packets.sp").read_text().replace("SIGNOFF_HEADER", str(header.resolve())).replace("SIGNOFF_NETLIST", str(netlist))
        text, edges, low_end, cal_start = packets_deck(template)
        run_folder, _ = run_deck(folder, f"packets_{seed}", text)
        names = ["v(vdd)", "v(pulse)", "v(vcap)", "v(laden)", "v(tap_lo)", "v(tap_hi)", "i(vlad)", "i(vramp)"]
        columns = {name[2:-1] if name.startswith("v(") else name: value for name, value in table(run_folder / "packets.txt", names).items()}
        values, _ = fit_packets(columns, edges, low_end, cal_start)
        widths.append((values["width_rise_ns"] + values["width_fall_ns"]) / 2)
    return widths


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        import argparse
        import json

        parser = argparse.ArgumentParser(description="pulse-width spread over mismatch samples, outside signoff")
        parser.add_argument("--mismatch", required=True, metavar="CORNER", choices=["tt", "ss", "ff"])
        parser.add_argument("--seeds", type=int, default=5)
        parser.add_argument("--netlist", required=True, type=Path, help="cells.spice of a model bench run")
        parser.add_argument("--out", required=True, type=Path)
        arguments = parser.parse_args(argv)
        if not arguments.netlist.is_file():
            print(f"error: {arguments.netlist}: no such file", file=sys.stderr)
            return 2
        arguments.out.mkdir(parents=True, exist_ok=True)
        try:
            widths = mismatch_widths(arguments.out, arguments.netlist.resolve(), arguments.mismatch, arguments.seeds)
        except BenchError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
        result = {"corner": arguments.mismatch, "seeds": list(range(1, arguments.seeds + 1)), "width_mean_ns": widths,
                  "width_sigma_ns": float(np.std(widths, ddof=1))}
        (arguments.out / "widths.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"width_sigma_ns = {result['width_sigma_ns']:.4g}")
        return 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; run this bench through signoff sim signoff/crestwake.toml model", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not path.is_file():
            print(f"error: {path}: no such file", file=sys.stderr)
            return 2
    setting = os.environ.get("SIGNOFF_TRANSISTORS", "1")
    try:
        transistors = float(setting) != 0
    except ValueError:
        print(f"error: SIGNOFF_TRANSISTORS = {setting!r} is not a number", file=sys.stderr)
        return 2
    try:
        figures, values, shown = run(folder, header.resolve(), netlist.resolve(), transistors)
    except (BenchError, model.ParameterError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in {**figures, **values, **shown}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
