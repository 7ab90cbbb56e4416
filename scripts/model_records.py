"""Long records of the error model at each corner: doc/model.rst and its three plots.

    python3 scripts/model_records.py --runs build/model --out doc

RUNS holds CORNER/model_parameters.json from the model bench, and may hold
CORNER/figures.txt with the transistors' counts and mismatch/widths.json with
the pulse-width spread over mismatch samples (make model-records).
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crestwake import model  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SEED = 20240
TRANSFER_FREQUENCIES = np.arange(30e3, 250.5e3, 1e3)
TRANSFER_TRIALS = 2000
FALSE_FREQUENCIES = np.unique(np.concatenate([np.arange(135.5e3, 250.1e3, 0.5e3), [249e3, 249.5e3]]))
MISS_FREQUENCIES = np.arange(75e3, 135.1e3, 0.5e3)
AMPLITUDES = np.array([3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50], float)
MAP_TRIALS = 1000
GATED_FREQUENCIES = (140e3, 150e3, 170e3, 200e3, 249e3)
GATED_AMPLITUDES = (10.0, 20.0, 50.0)
GATED_TRIALS = 200
FALSE_AIM = 1e-6
EDGE_KHZ = model.CLOCK_HZ / (2 * model.FRAME) / 1e3
MISS_AIM = 1e-3


def load_parts(runs):
    parts, transistors = {}, {}
    spread = None
    widths = Path(runs) / "mismatch" / "widths.json"
    if widths.is_file():
        spread = json.loads(widths.read_text())
        if not isinstance(spread.get("width_sigma_ns"), float) or not math.isfinite(spread["width_sigma_ns"]):
            raise model.ParameterError(f"{widths}: no width_sigma_ns")
    for corner in CORNERS:
        path = Path(runs) / corner / "model_parameters.json"
        parts[corner] = model.load(path)
        if spread:
            parts[corner] = parts[corner].replace(width_sigma_ns=spread["width_sigma_ns"])
        log = Path(runs) / corner / "figures.txt"
        if log.is_file():
            found = dict(re.findall(r"\b(count_(?:lower|upper)_transistors) ?= ?(\d+)", log.read_text()))
            if len(found) == 2:
                transistors[corner] = (int(found["count_lower_transistors"]), int(found["count_upper_transistors"]))
    return parts, transistors, spread


# records

def transfer(part, rng):
    """Probability of WAKE at 50 mV against frequency, over tone phase and noise."""
    return np.array([model.tone_frames(part, frequency, 50.0, TRANSFER_TRIALS, rng)[1].mean() for frequency in TRANSFER_FREQUENCIES])


def band_edges(probability):
    """Frequencies where the probability of WAKE crosses one half, by straight-line interpolation."""
    edges = []
    for index in range(len(probability) - 1):
        low, high = probability[index] - 0.5, probability[index + 1] - 0.5
        if low * high < 0 or (low == 0 and index > 0):
            fraction = low / (low - high)
            edges.append(TRANSFER_FREQUENCIES[index] + fraction * (TRANSFER_FREQUENCIES[index + 1] - TRANSFER_FREQUENCIES[index]))
    return edges


def rate_map(part, frequencies, rng, miss=False):
    """Per-frame rate of WAKE (or of no WAKE with miss) over frequency and amplitude."""
    rates = np.zeros((len(AMPLITUDES), len(frequencies)))
    for row, amplitude in enumerate(AMPLITUDES):
        for column, frequency in enumerate(frequencies):
            wake = model.tone_frames(part, frequency, amplitude, MAP_TRIALS, rng)[1].mean()
            rates[row, column] = 1 - wake if miss else wake
    return rates


def gated(part, rng):
    """The worst false-wake rate of tones that start or stop at each phase of the frame."""
    worst = (0.0, None)
    for frequency in GATED_FREQUENCIES:
        for amplitude in GATED_AMPLITUDES:
            for phase in range(model.FRAME):
                for key in ("start_phase", "stop_phase"):
                    _, wake = model.tone_frames(part, frequency, amplitude, GATED_TRIALS, rng, **{key: phase})
                    rate = wake.mean()
                    if rate > worst[0]:
                        worst = (rate, f"{frequency / 1e3:g} kHz, {amplitude:g} mV, {key.split('_')[0]} at phase {phase}")
    return worst


# error breakdown

def breakdown(part):
    """Crossings in packets with each error term alone, on the plan's part."""
    base = model.ideal(part.vdd_v)
    ideal_width = model.RM_UNITS * part.r_unit_kohm * part.c_unit_pf * model.LN2
    width_mean = (part.width_rise_ns + part.width_fall_ns) / 2
    packet = part.i0_ua * width_mean
    ideal_packet = base.i0_ua * base.width_rise_ns
    step_ratio = (ideal_packet / base.c1_pf) / (packet / part.c1_pf)
    terms = {
        "ideal": base,
        "pulse width": base.replace(width_rise_ns=base.width_rise_ns * part.width_rise_ns / ideal_width,
                                    width_fall_ns=base.width_rise_ns * part.width_fall_ns / ideal_width),
        "excess charge Q_x": base.replace(qx_fc=part.qx_fc * ideal_packet / packet),
        "Q_x change with VCAP": base.replace(qx_slope_fc_per_v=part.qx_slope_fc_per_v * ideal_packet / packet),
        "C1 wiring (C1 over ten units)": base.replace(c1_pf=base.c1_pf * part.c1_pf / (model.C1_UNITS * part.c_unit_pf)),
        "R2 over sixteen units": base.replace(r2_kohm=base.r2_kohm * part.r2_kohm / (model.R2_UNITS * part.r_unit_kohm)),
        "droop": base.replace(droop_vdd_mv=part.droop_vdd_mv * step_ratio, droop_low_mv=part.droop_low_mv * step_ratio,
                              droop_low_drop_mv=part.droop_low_drop_mv * step_ratio),
        "window comparator offsets": base.replace(offset_lo_mv=part.offset_lo_mv * step_ratio, offset_hi_mv=part.offset_hi_mv * step_ratio),
        "all, test mode": part,
    }
    rows = {name: model.crossing_packets(terms[name]) for name in terms}
    rows["all, normal mode"] = model.crossing_packets(part, normal=True)
    if part.width_sigma_ns:
        for sign, label in ((3, "all, pulse width +3 sigma of mismatch"), (-3, "all, pulse width -3 sigma of mismatch")):
            wider = part.replace(width_rise_ns=part.width_rise_ns + sign * part.width_sigma_ns,
                                 width_fall_ns=part.width_fall_ns + sign * part.width_sigma_ns)
            rows[label] = model.crossing_packets(wider)
    return rows


# output

def plots(out, transfer_curves, false_maps, miss_maps, transistors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(out) / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}

    figure, axes = plt.subplots(figsize=(8, 4.5))
    for corner, curve in transfer_curves.items():
        axes.plot(TRANSFER_FREQUENCIES / 1e3, curve, color=colours[corner], label=f"model, {corner}")
        if corner in transistors:
            # a test-mode count N puts the tap between N - 1 and N packets, that is
            # between (N - 1) and N times 3.9 kHz of steady tone
            for count in transistors[corner]:
                axes.axvspan((count - 1) * EDGE_KHZ, count * EDGE_KHZ, color=colours[corner], alpha=0.15,
                             label=f"transistors' test-mode counts, {corner}" if count == transistors[corner][0] else None)
    for edge in (75, 135.2):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("tone frequency (kHz), 50 mV peak")
    axes.set_ylabel("probability of WAKE a frame")
    axes.set_title(f"Transfer of the error model ({TRANSFER_TRIALS} frames a point)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_transfer.png", dpi=110)
    plt.close(figure)

    for name, maps, frequencies, title in (("model_false_wake", false_maps, FALSE_FREQUENCIES, "false-wake rate a frame"),
                                           ("model_miss", miss_maps, MISS_FREQUENCIES, "miss rate a frame")):
        figure, axes = plt.subplots(1, len(maps), figsize=(12, 4), sharey=True)
        for axis, (corner, rates) in zip(np.atleast_1d(axes), maps.items()):
            image = axis.pcolormesh(frequencies / 1e3, np.arange(len(AMPLITUDES)), np.log10(np.maximum(rates, 1e-9)),
                                    vmin=-9, vmax=0, shading="nearest", cmap="viridis")
            axis.set_yticks(np.arange(len(AMPLITUDES)), [f"{value:g}" for value in AMPLITUDES])
            axis.set_xlabel("tone frequency (kHz)")
            axis.set_title(corner)
        np.atleast_1d(axes)[0].set_ylabel("amplitude (mV peak)")
        figure.colorbar(image, ax=axes, label=f"log10 {title} (1e-9 where none)")
        figure.suptitle(f"Error model: {title}, {MAP_TRIALS} frames a point")
        figure.savefig(Path(folder) / f"{name}.png", dpi=110)
        plt.close(figure)


def write_rst(out, at, parts, transistors, spread, transfer_curves, false_maps, miss_maps, gated_worst, breakdowns):
    lines = [
        ".. Generated by scripts/model_records.py with the command",
        f"   ``make model-records MODEL_AT={at}``; do not edit by hand.",
        "",
        "Error model",
        "===========",
        "",
        "The model in crestwake/model.py counts charge packets the way the core does.",
        "Each SLICE change fires a pulse whose width depends on the edge's polarity,",
        "and the packet it takes off C1 is I0 times that width plus an excess charge",
        "Q_x, which changes with VCAP. The ladder carries the same I0, so the taps sit",
        "I0 R1 and I0 (R1 + R2) below VDD, and a window comparator reads high once C1",
        "is further below its tap than its offset. For the plan's part the lower tap is",
        "(R1/R_m)(C1/C_m)/ln 2 = 19.2 packets and the upper one 34.6 packets below VDD.",
        "The input comparator is sampled at 500 kHz with its offset, hysteresis and",
        "noise, and the frame guard refuses a frame exactly as the sequencer does.",
        "",
        "Every parameter comes from the model bench's block simulations at the same",
        "corner, on the extracted core (``signoff sim signoff/crestwake.toml model",
        f"--corner X --samples 0 --at {at}``). The noise figures are",
        "estimates: ngspice has no periodic noise analysis, so the input pair's",
        "density from .noise at the start of an evaluation is taken over a bandwidth",
        "of 1/(2 T), where T is the decision time at the trip point.",
        "",
        "Parameters",
        "----------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
    ]
    lines += [f"     - {corner}" for corner in parts]
    for field in model.NAMES:
        lines.append(f"   * - {field}")
        lines += [f"     - {getattr(part, field):.4g}" for part in parts.values()]
    if spread:
        lines += ["", f"width_sigma_ns is the spread of the mean pulse width over {len(spread['seeds'])} fixed-seed mismatch",
                  f"samples at {spread['corner']} (seeds {spread['seeds'][0]} to {spread['seeds'][-1]}), from the model bench's packet deck",
                  "run by crestwake.model_bench --mismatch; every corner takes it.", ""]
    else:
        lines += ["", "No mismatch record was given, so width_sigma_ns is zero here.", ""]

    lines += ["Count error by source", "---------------------", "",
              "Each row puts one measured term alone on the plan's part and gives the",
              "crossings of the lower and upper taps in packets, against 19.24 and 34.63.",
              "A term is scaled to the plan's packet, so process changes that cancel",
              "between R, C and I0 do not show. The test-mode count is the next whole",
              "packet above the lower crossing.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Term"]
    lines += [f"     - {corner} lower, upper" for corner in parts]
    for term in next(iter(breakdowns.values())):
        lines.append(f"   * - {term}")
        lines += [f"     - {breakdowns[corner][term][0]:.2f}, {breakdowns[corner][term][1]:.2f}" for corner in parts]
    ideal_lower = breakdowns[next(iter(breakdowns))]["ideal"][0]
    corner, departure = model.worst({corner: abs(rows["all, test mode"][0] - ideal_lower) for corner, rows in breakdowns.items()})
    lines += ["", f"The lower crossing departs furthest from the plan's {ideal_lower:.2f} packets at {corner}, by {departure:.2f} packets.", ""]
    counts_line = ", ".join(f"{corner} {model.testmode_counts(part)[0]} and {model.testmode_counts(part)[1]}" for corner, part in parts.items())
    lines += [f"The model's test-mode counts are {counts_line}."]
    if transistors:
        lines += ["The transistors' counts in the same runs are " +
                  ", ".join(f"{corner} {low} and {high}" for corner, (low, high) in transistors.items()) + "."]
    lines += [""]

    lines += ["Transfer", "--------", "",
              f"WAKE probability a frame for a 50 mV tone from 30 to 250 kHz in 1 kHz steps, {TRANSFER_TRIALS}",
              "frames a point at random tone phase with the comparators' noise",
              "(doc/plots/model_transfer.png). The band edges are where it crosses one half.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Band edges (kHz)"]
    for corner, curve in transfer_curves.items():
        edges = band_edges(curve)
        lines += [f"   * - {corner}", f"     - {', '.join(f'{edge / 1e3:.1f}' for edge in edges) or 'none'}"]
    lines += [""]

    lines += ["False wakes", "-----------", "",
              f"Per-frame rate of WAKE for tones from 135.5 to 250 kHz in 0.5 kHz steps (249",
              f"and 249.5 kHz among them) at {', '.join(f'{value:g}' for value in AMPLITUDES)} mV peak,",
              f"{MAP_TRIALS} frames a point at random tone phase (doc/plots/model_false_wake.png). The window",
              "comparators' noise enters as a probability, so a rate far below one in",
              f"{MAP_TRIALS} frames is resolved where only that noise puts C1 inside the window; the",
              "input comparator's noise is drawn. Gated tones start or stop at every phase",
              f"0 to 63 at {', '.join(f'{value / 1e3:g}' for value in GATED_FREQUENCIES)} kHz and "
              f"{', '.join(f'{value:g}' for value in GATED_AMPLITUDES)} mV, {GATED_TRIALS} frames each.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Worst steady tone", "     - Points over 1e-6",
              "     - Over 1e-6 at 50 mV (kHz)", "     - Over 1e-6 under 10 mV (kHz)",
              "     - 249 and 249.5 kHz, 50 mV", "     - Worst gated tone"]
    short = []
    for corner, rates in false_maps.items():
        row, column = np.unravel_index(np.argmax(rates), rates.shape)
        over = int((rates > FALSE_AIM).sum())
        beats = [rates[-1, list(FALSE_FREQUENCIES).index(frequency)] for frequency in (249e3, 249.5e3)]
        rate, case = gated_worst[corner]
        lines += [f"   * - {corner}",
                  f"     - {rates[row, column]:.3g} at {FALSE_FREQUENCIES[column] / 1e3:g} kHz, {AMPLITUDES[row]:g} mV",
                  f"     - {over} of {rates.size}",
                  f"     - {_ranges(FALSE_FREQUENCIES[rates[-1] > FALSE_AIM]) or 'none'}",
                  f"     - {_ranges(FALSE_FREQUENCIES[(rates[AMPLITUDES < 10] > FALSE_AIM).any(axis=0)]) or 'none'}",
                  f"     - {beats[0]:.3g}, {beats[1]:.3g}",
                  f"     - {rate:.3g}" + (f" ({case})" if case else "")]
        strong = FALSE_FREQUENCIES[rates[-1] > FALSE_AIM]
        weak = FALSE_FREQUENCIES[(rates[AMPLITUDES < 10] > FALSE_AIM).any(axis=0)]
        edges = band_edges(transfer_curves[corner])
        if len(strong):
            short.append(f"at {corner} a 50 mV tone wakes more often than 1e-6 a frame at {_ranges(strong)} kHz, "
                         f"because the model's upper band edge sits at {edges[-1] / 1e3:.1f} kHz" if edges else
                         f"at {corner} a 50 mV tone wakes more often than 1e-6 a frame at {_ranges(strong)} kHz")
        if len(weak):
            low = rates[AMPLITUDES < 10]
            weak_row, weak_column = np.unravel_index(np.argmax(low), low.shape)
            short.append(f"at {corner} tones under 10 mV wake at {_ranges(weak)} kHz, up to {low[weak_row, weak_column]:.3g} a frame "
                         f"at {FALSE_FREQUENCIES[weak_column] / 1e3:g} kHz and {AMPLITUDES[weak_row]:g} mV. Such a tone loses "
                         "half-cycles near the hysteresis, and the frames that wake are those whose intervals "
                         "the frame guard passes")
        if rate > FALSE_AIM:
            short.append(f"at {corner} a gated tone wakes up to {rate:.3g} a frame ({case})")
    lines += [""]

    lines += ["Misses", "------", "",
              f"Per-frame rate of no WAKE for tones from 75 to 135 kHz in 0.5 kHz steps at the same",
              f"amplitudes and {MAP_TRIALS} frames a point (doc/plots/model_miss.png).", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - 50 mV points over 1e-3", "     - Frequencies of those points (kHz)", "     - Smallest amplitude with no miss at 100 kHz (mV)"]
    for corner, rates in miss_maps.items():
        bad = MISS_FREQUENCIES[rates[-1] > MISS_AIM]
        column = int(np.argmin(np.abs(MISS_FREQUENCIES - 100e3)))
        clean = [amplitude for amplitude, rate in zip(AMPLITUDES, rates[:, column]) if rate <= MISS_AIM]
        lines += [f"   * - {corner}", f"     - {len(bad)} of {len(MISS_FREQUENCIES)}",
                  f"     - {_ranges(bad) or 'none'}", f"     - {min(clean):g}" if clean else "     - none"]
        edges = band_edges(transfer_curves[corner])
        inside = (bad > edges[0]) & (bad < edges[-1]) if len(edges) >= 2 else np.zeros(len(bad), bool)
        quarter = bad[inside & (np.abs(bad - model.CLOCK_HZ / 4) <= 1e3)]
        outside = np.setdiff1d(bad, quarter)
        if len(outside):
            band = f"{edges[0] / 1e3:.1f} to {edges[-1] / 1e3:.1f} kHz" if len(edges) >= 2 else "not found"
            short.append(f"at {corner} a 50 mV tone is missed more often than 1e-3 a frame at {_ranges(outside)} kHz, "
                         f"where the model's band is {band}")
        if len(quarter):
            short.append(f"at {corner} a 50 mV tone is missed more often than 1e-3 a frame at {_ranges(quarter)} kHz. "
                         "There the samples keep nearly fixed tone phases, and at the few phases that put two "
                         "samples a cycle near the input comparator's trip points its noise adds changes "
                         "that the frame guard refuses")
    lines += [""]

    lines += ["Where the design falls short", "----------------------------", ""]
    if short:
        lines += ["The aims are a false-wake rate under 1e-6 a frame and a miss rate under",
                  "1e-3 a frame for a 50 mV tone. The model misses them here:", ""]
        lines += [f"- {item}." for item in short]
    else:
        lines += ["The model meets both aims in these records."]
    lines += ["", "Records and seeds", "-----------------", "",
              f"Every record draws from numpy's default generator seeded with {SEED} plus the",
              "corner's index (tt 0, ss 1, ff 2), in the order transfer, false-wake map,",
              "gated tones, miss map. Each frame is preceded by 8 clocks of the same tone,",
              "from which the first change's interval is taken.", ""]
    (Path(out) / "model.rst").write_text("\n".join(lines))


def _ranges(frequencies):
    if len(frequencies) == 0:
        return ""
    groups, start, last = [], frequencies[0], frequencies[0]
    for value in frequencies[1:]:
        if value - last > 0.6e3:
            groups.append((start, last))
            start = value
        last = value
    groups.append((start, last))
    return ", ".join(f"{low / 1e3:g}" if low == high else f"{low / 1e3:g} to {high / 1e3:g}" for low, high in groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--at", default="transistors=0", help="the model bench's setting in those runs, for the record")
    arguments = parser.parse_args(argv)
    try:
        parts, transistors, spread = load_parts(arguments.runs)
    except model.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    transfer_curves, false_maps, miss_maps, gated_worst, breakdowns = {}, {}, {}, {}, {}
    for index, (corner, part) in enumerate(parts.items()):
        rng = np.random.default_rng(SEED + index)
        transfer_curves[corner] = transfer(part, rng)
        false_maps[corner] = rate_map(part, FALSE_FREQUENCIES, rng)
        gated_worst[corner] = gated(part, rng)
        miss_maps[corner] = rate_map(part, MISS_FREQUENCIES, rng, miss=True)
        breakdowns[corner] = breakdown(part)
        print(f"{corner}: band edges {', '.join(f'{edge / 1e3:.1f}' for edge in band_edges(transfer_curves[corner]))} kHz", flush=True)
    plots(arguments.out, transfer_curves, false_maps, miss_maps, transistors)
    write_rst(arguments.out, arguments.at, parts, transistors, spread, transfer_curves, false_maps, miss_maps, gated_worst, breakdowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
