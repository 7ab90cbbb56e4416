"""Datasheet of crestwake from a signoff run: doc/datasheet.rst and its plots.

    python3 scripts/datasheet.py --runs build/signoff --run-name "CI run of make check" --out doc
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIGS = ("crestwake", "core")
CORNER_ORDER = ("tt", "ss", "ff")
VIEWS = {"layout": "extracted", "schematic": "schematic"}
# benches that hold cw_core run it extracted beside the other blocks' schematics
CORE_BENCHES = {"wake", "testmode", "normal", "linearity", "droop"}
FIGURE_VIEWS = {"model": "model", "logic": "RTL and gates in Icarus", "flow": "OpenROAD flow, routed"}
# the condition of a figure, where the bench holds the part other than as the
# macro runs it
CONDITIONS = {"step_linearity": "ladder off between pulses (linearity bench)",
              "power": "with the synthesised sequencer; with the routed sequencer over 1.0 uW, "
                       "not met (signoff/pending)"}
BLOCKS = [("p_slicer_nw", "input comparator"), ("p_mono_nw", "monostable"), ("p_core_nw", "core"),
          ("p_ladder_nw", "ladder"), ("p_seq_nw", "sequencer"), ("p_clk_nw", "CLK pin"),
          ("p_reference_nw", "reference")]


class DatasheetError(RuntimeError):
    pass


def rows_of(config_path):
    """Every [[spec]] row of a configuration and its included limits, by name."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = list(config.get("spec", []))
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows = list(tomllib.loads(Path(path).read_text()).get("spec", [])) + rows
    return {row["name"]: row for row in rows}


def values_of(path):
    """values.csv of a run: row -> list of (where, value, unit, netlist)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no values from a signoff run")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {entry.get('row')} has no number ({entry.get('value')})") from None
            found.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    if not found:
        raise DatasheetError(f"{path}: no rows")
    return found


def corner_of(where):
    return where.split()[0]


def settings_of(where):
    """The row's own settings in a place, without the corner and sample (fin=40000.0)."""
    return " ".join(word for word in where.split()[1:] if "=" in word)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return ""


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.3g}"


def source_text(config, row, entries):
    bench = row["figure"].split(".")[0]
    corners = sorted({corner_of(where) for where, *_ in entries}, key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else 9)
    samples = sum("sample" in where for where, *_ in entries)
    settings = sorted({settings_of(where) for where, *_ in entries} - {""})
    view = FIGURE_VIEWS.get(bench) or VIEWS.get(entries[0][3], entries[0][3])
    if bench in CORE_BENCHES and entries[0][3] == "schematic":
        view = "core extracted"
    if bench in ("logic", "flow"):
        corners = ["no corner"]
    text = f"{config}.toml, {bench}, {' '.join(corners)}"
    if samples:
        text += f", {samples} samples"
    if settings:
        text += f" ({'; '.join(settings)})"
    return f"{text}, {view}"


def parameter_table(runs):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 8 8 8 12 34",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Run",
    ]
    missing = []
    for config in CONFIGS:
        rows = rows_of(f"signoff/{config}.toml")
        values = values_of(runs / config / "spec" / "values.csv")
        for name, row in rows.items():
            entries = values.get(name)
            if not entries:
                missing.append(f"{config}:{name}")
                continue
            numbers = [value for _, value, *_ in entries]
            typical = [value for where, value, *_ in entries if corner_of(where) == "tt" and "sample" not in where]
            unit = row.get("unit", "")
            about = row.get("about", name) + (f" ({unit})" if unit else "")
            if row.get("stretch"):
                about += ", stretch"
            if name in CONDITIONS:
                about += f", {CONDITIONS[name]}"
            lines += [
                f"   * - {about}",
                f"     - {number(min(numbers))}",
                f"     - {number(typical[0]) if typical else ''}",
                f"     - {number(max(numbers))}",
                f"     - {limit_text(row)}",
                f"     - {source_text(config, row, entries)}",
            ]
    return lines, missing


def figures_of(log):
    """name = number lines that a deck printed."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def wake_folder(runs, corner, fin):
    folder = runs / "crestwake" / "spec" / "wake" / f"{corner}_fin_{float(fin)}"
    if not (folder / "run.log").is_file():
        raise DatasheetError(f"{folder}: no wake run")
    return folder


def normal_thresholds(runs):
    """Edges at which C1 crosses each tap in normal-mode frames, by corner."""
    found = {}
    for corner in CORNER_ORDER:
        log = runs / "crestwake" / "spec" / "normal" / corner / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no normal bench run")
        figures = figures_of(log)
        try:
            found[corner] = (figures["cross_lower_normal"], figures["cross_upper_normal"])
        except KeyError as missing:
            raise DatasheetError(f"{log}: no {missing.args[0]}") from None
    return found


def threshold_text(found):
    parts = [f"{low:.2f} and {high:.2f}{' edges' if index == 0 else ''} at {corner}"
             for index, (corner, (low, high)) in enumerate(found.items())]
    return ", ".join(parts[:-1]) + " and " + parts[-1] + " against 19.2 and 34.6"


def power_plot(runs, out):
    table = {}
    for corner in CORNER_ORDER:
        figures = figures_of(wake_folder(runs, corner, 100e3) / "run.log")
        try:
            table[corner] = [figures[key] for key, _ in BLOCKS] + [figures["power_uw"]]
        except KeyError as missing:
            raise DatasheetError(f"wake {corner} 100 kHz: no figure {missing}") from None
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    width = 0.26
    for index, corner in enumerate(CORNER_ORDER):
        positions = [block + (index - 1) * width for block in range(len(BLOCKS))]
        axes.bar(positions, table[corner][:-1], width, label=f"{corner}, {table[corner][-1]:.3f} uW in all")
    axes.set_xticks(range(len(BLOCKS)), [label for _, label in BLOCKS], rotation=20, ha="right")
    axes.set_ylabel("power (nW)")
    axes.set_title("Power by block, 100 kHz tone (wake bench)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)
    return table


def vcap_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    drops = {}
    for fin in (40e3, 100e3, 200e3):
        path = wake_folder(runs, "tt", fin) / "wake_vcap.txt"
        if not path.is_file():
            raise DatasheetError(f"{path}: no C1 record")
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        try:
            time = [float(row[0]) * 1e6 for row in rows]
            vcap = [float(row[1]) for row in rows]
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: garbled C1 record") from None
        axes.plot(time, vcap, linewidth=0.8, label=f"{fin / 1e3:g} kHz")
        figures = figures_of(path.with_name("run.log"))
        if "vcap_drop_mv" not in figures:
            raise DatasheetError(f"{path.parent}: no vcap_drop_mv")
        drops[fin] = figures
    taps = drops[100e3]
    supply = 1.8
    for key, label in (("tap_lo_mv", "TAP_LO"), ("tap_hi_mv", "TAP_HI")):
        axes.axhline(supply - taps[key] / 1000, color="grey", linestyle="--", linewidth=0.7)
        axes.text(2, supply - taps[key] / 1000 + 0.01, label, fontsize=7, color="grey")
    axes.set_xlabel("time from power-up (us)")
    axes.set_ylabel("VCAP (V)")
    axes.set_title("C1 over two frames at tt, 50 mV tones (wake bench)")
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)
    return drops


HEAD = """\
..
   Generated by scripts/datasheet.py ({command}); do not edit by hand.

crestwake datasheet
===================

crestwake is a tone wake-up macro for the always-on path of a sub-GHz radio on
SKY130 at 1.8 V. WAKE is meant to rise for a tone below 250 kHz that lies
between 75 and 135 kHz. The input comparator samples the tone at 500 kHz,
every edge of the sliced tone fires a 20 ns pulse that takes a 20 mV charge
packet off a 2 pF capacitor, and at the end of each 128 us frame two clocked
comparators judge the capacitor against a resistor ladder that carries a copy of
the same current. The thresholds are set at 19.2 and 34.6 packets below VDD by
resistor and capacitor ratios. The band is not yet centred. In normal mode the
thresholds sit at {thresholds} (normal bench), so the band sits low at every
corner, most at ss (signoff/pending). With a 100 kHz, 50 mV tone the macro draws
{power_tt:.3f} uW at tt with the synthesised sequencer, against the 1.0 uW limit,
and {power_ss:.3f} and {power_ff:.3f} uW at ss and ff (wake bench). With the routed
sequencer, its clock tree, port buffers and wiring, the macro draws over 1.0 uW
at tt, so the power row is not met (signoff/pending).

A frame counts only when its edges could come from one steady tone: the
sequencer refuses a frame that holds an interval of one clock between changes
of the sliced tone beside one of three clocks or more, or three changes in a
row. WAKE is low for the first frame after reset and for every frame that test
mode touches.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 50 28

   * - Pin
     - Direction
     - Function
     - Range
   * - VDD, VSS
     - supply
     - supply and ground
     - 1.62 to 1.98 V
   * - CLK
     - in
     - frame clock, 64 clocks a frame
     - 500 kHz, full swing
   * - RST_N
     - in
     - reset, synchronised to CLK by two flops
     - full swing
   * - IN, VREF
     - in
     - tone and its reference, each through 10 kOhm
     - about 0.9 V, tone 3 to 50 mV peak
   * - IBIAS
     - in
     - reference current into the macro
     - 50 nA
   * - TM, TIN
     - in
     - test mode, and the tester's edge input while TM is high
     - full swing
   * - WAKE
     - out
     - high for a frame when the last frame's count lay inside the window
     - full swing
   * - CMP_LO, CMP_HI
     - out
     - window comparator results in test mode
     - full swing

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.62 V
     - -20 C
     - high
   * - ff
     - fast
     - 1.98 V
     - 85 C
     - low

Mismatch samples are fixed-seed samples at tt. The model's rows are model
figures, fitted at each corner to block simulations of the same run.

Parameters
----------

Every figure below comes from the {run_name}: the configuration, bench,
corners and view of each row are named beside it. Min and max are taken over
the corners and samples that the row runs, typ is the nominal part at tt.

"""


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"))
    parser.add_argument("--run-name", default="signoff run of make check")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)

    try:
        table, missing = parameter_table(options.runs)
        plots = options.out / "plots"
        plots.mkdir(parents=True, exist_ok=True)
        power = power_plot(options.runs, plots / "power_breakdown.png")
        drops = vcap_plot(options.runs, plots / "vcap_frame.png")
        thresholds = threshold_text(normal_thresholds(options.runs))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    command = "make datasheet"
    text = HEAD.format(command=command, run_name=options.run_name, thresholds=thresholds,
                       power_tt=power["tt"][-1], power_ss=power["ss"][-1], power_ff=power["ff"][-1])
    text += "\n".join(table) + "\n"
    if missing:
        text += "\nRows without a figure in this run (see signoff/pending): " + ", ".join(missing) + ".\n"

    text += "\nPower\n-----\n\n"
    text += ("The whole macro's power with a 100 kHz, 50 mV tone, averaged over frame 2, with\n"
             "the reference current and the CLK pin's buffer counted, and the sequencer as\n"
             "synthesised (wake bench, 100 kHz).\n\n")
    text += ".. list-table::\n   :header-rows: 1\n\n   * - Block (nW)\n"
    text += "".join(f"     - {corner}\n" for corner in CORNER_ORDER)
    for index, (_, label) in enumerate(BLOCKS):
        text += f"   * - {label}\n" + "".join(f"     - {power[corner][index]:.0f}\n" for corner in CORNER_ORDER)
    text += "   * - whole macro (uW)\n" + "".join(f"     - {power[corner][-1]:.3f}\n" for corner in CORNER_ORDER)
    text += ("\nThese figures are for the synthesised sequencer. With the routed sequencer,\n"
             "its clock tree, port buffers and wiring, the macro draws over 1.0 uW at tt, so\n"
             "the power row is not met (signoff/pending, flow_clock_tree_power).\n")
    text += "\n.. image:: plots/power_breakdown.png\n"

    text += "\nC1 over a frame\n---------------\n\n"
    text += ("C1 falls one packet an edge and is reset after each strobe. The dashed lines\n"
             "are the taps at the frame-2 decision with the 100 kHz tone (wake bench, tt).\n\n")
    text += ".. list-table::\n   :header-rows: 1\n\n   * - Tone\n     - C1 drop at the frame-2 decision (mV)\n     - WAKE frames\n"
    for fin, figures in drops.items():
        text += f"   * - {fin / 1e3:g} kHz\n     - {figures['vcap_drop_mv']:.0f}\n     - {figures.get('wake_count', math.nan):.0f}\n"
    text += "\n.. image:: plots/vcap_frame.png\n"

    text += "\nTransfer curve and error rates\n------------------------------\n\n"
    text += ("The model gives WAKE's probability against tone frequency at each corner,\n"
             "and the false-wake and miss rates per frame over frequency and amplitude\n"
             "(doc/model.rst, make model-records).\n\n"
             ".. image:: plots/model_transfer.png\n\n.. image:: plots/model_false_wake.png\n\n"
             ".. image:: plots/model_miss.png\n")

    gds = Path("build/layout/cw_core.gds")
    if not gds.is_file():
        print(f"datasheet: {gds}: no core layout (make layout)", file=sys.stderr)
        return 1
    (left, bottom), (right, top) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    text += "\nLayout\n------\n\n"
    text += (f"The core (mirror array, C1, reset switch, ladder switch and both window\n"
             f"comparators) is drawn by layout/core.py and measures {right - left:.2f} by\n"
             f"{top - bottom:.2f} um ({(right - left) * (top - bottom):.1f} um2, make layout). The\n"
             f"other blocks are schematics. The plot is made by make layout-png.\n\n"
             f".. image:: plots/core_layout.png\n")

    (options.out / "datasheet.rst").write_text(text)
    print(f"datasheet: {options.out / 'datasheet.rst'}, {len(table) // 6 - 1} rows" + (f", {len(missing)} without a figure" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
