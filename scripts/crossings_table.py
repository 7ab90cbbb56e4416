"""Table of the corner-crossing runs of `make crossings`, written to doc/crossings.rst."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
ROW_FILES = (("specification", Path("signoff/crestwake.limits.toml")), ("project", Path("signoff/crestwake.toml")))
COMMAND = "make crossings"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# lines of an ngspice log that void its results
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|failed!|no such vector")

PREFIX = re.compile(r"ppm|[fpnumkMG](?=[sVAWJFHSC]|[Oo]hm)")
POWER = {"f": -15, "p": -12, "n": -9, "m": -3, "k": 3, "M": 6, "G": 9}


class Run:
    """What one bench printed at one crossing, and why it can't be trusted, if it can't."""

    def __init__(self, folder, bench, corner, has_post):
        self.faults = []
        self.values = {}
        self.unparsed = {}
        self.post_names = []
        self.params = {}
        self.folder = folder / f"{bench}_{corner}"
        status = folder / f"{bench}_{corner}.status"
        console = folder / f"{bench}_{corner}.log"
        if not status.is_file():
            self.faults.append(f"not run ({status} is missing)")
            return
        code = status.read_text().strip()
        if code != "0":
            reason = summary(console, bench, corner)
            self.faults.append(f"signoff sim exited with {code or 'nothing'}" + (f": {reason}" if reason else ""))
        logs = sorted(self.folder.glob(f"spec/{bench}/*/run.log"))
        if len(logs) != 1:
            self.faults.append(f"{len(logs)} ngspice logs under {self.folder}, not one")
            return
        self.read(logs[0], ngspice=True)
        if has_post:
            post = logs[0].with_name("post.log")
            if post.is_file():
                self.post_names = self.read(post, ngspice=False)
            else:
                self.faults.append(f"{post} is missing")
        deck = logs[0].with_name("run.sp")
        if deck.is_file():
            self.params = parameters(deck.read_text(errors="replace"))
        else:
            self.faults.append(f"{deck} is missing")

    def read(self, path, ngspice):
        text, names = path.read_text(errors="replace"), []
        if ngspice and "Doing analysis at TEMP" not in text:
            self.faults.append(f"{path} shows no analysis")
        for line in text.splitlines():
            if ngspice and TROUBLE.search(line):
                self.faults.append(f"{path.name}: {line.strip()[:160]}")
                continue
            match = VALUE.match(line)
            if not match:
                continue
            name = match[1].lower()
            names.append(name)
            if re.fullmatch(NUMBER, match[2]) and math.isfinite(float(match[2])):
                self.values.setdefault(name, []).append(float(match[2]))
            else:
                self.unparsed.setdefault(name, []).append(line.strip()[:120])
        return list(dict.fromkeys(names))

    def figure(self, name):
        """(values, fault) of one printed figure."""
        if self.unparsed.get(name):
            return [], f"unparsed: {self.unparsed[name][0]}"
        if not self.values.get(name):
            return [], "not printed"
        return self.values[name], ""


def summary(console, bench, corner):
    """signoff's line about the run, for the reason of a failure."""
    if not console.is_file():
        return f"{console} is missing"
    lines = console.read_text(errors="replace").splitlines()
    for line in lines:
        if line.startswith(f"{bench} {corner}") and "failed" in line:
            return line.split(":", 1)[1].strip()[:200]
    return (lines[-1].strip()[:200] if lines else "")


def number(word):
    """A SPICE number with its scale suffix, or None."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2] or "", 1)


def parameters(deck):
    """Each .param of a deck by name, the last one winning as in ngspice; None where it is an expression."""
    found = {}
    for line in deck.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, word in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            found[name.lower()] = number(word)
    return found


def printed_names(deck):
    """The names that a deck's print lines print."""
    names = []
    for line in deck.splitlines():
        match = re.match(r"\s*print\s+(.*)", line, re.I)
        if match:
            names += [word.lower() for word in match[1].split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    return list(dict.fromkeys(names))


def rows_of(deck, benches):
    """Rows of the specification and of the project whose figure comes from this deck."""
    names = [name for name, entry in benches.items() if entry.get("deck") == deck]
    found = []
    for source, path in ROW_FILES:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, quantity = row.get("figure", "").partition(".")
            if bench in names:
                found.append(dict(row, source=source, bench=bench, quantity=quantity.lower()))
    return found


def applies(row, run):
    """Whether the row's conditions are those of the run: True, False, or a reason it can't be told."""
    for name, wanted in row.get("at", {}).items():
        wanted = wanted if isinstance(wanted, list) else [wanted]
        used = run.params.get(name.lower())
        if used is None:
            return f"the run's {name} can't be read from its deck"
        if not any(math.isclose(used, float(value), rel_tol=1e-9) for value in wanted):
            return False
    return True


def judge(row, values, as_printed):
    """(word, text) for one row against a run's values: met, missed or failed."""
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    shown = ", ".join(f"{value:.4g}" for value in dict.fromkeys(values))
    outside = [value for value in values if low is not None and value < low or high is not None and value > high]
    if outside:
        return "missed", shown
    if (low is None) != (high is None) and row["quantity"] not in as_printed:
        bar, worst = (high, max(map(abs, values))) if low is None else (low, min(values))
        if low is None and worst > bar > 0:
            return "failed", f"{shown}, inside its limit by its sign alone"
        prefix = PREFIX.match(unit)
        power = POWER.get(prefix[0], -6) if prefix else 0
        lowest, highest = (power - 1, power / 2) if power < 0 else (power / 2, power + 1)
        if power and bar > 0 and 10 ** lowest < worst / bar < 10 ** highest:
            return "failed", f"{shown}, which seems not to be in {unit}"
    return "met", shown


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} {unit}".strip()


def table(header, body):
    """An RST simple table."""
    cells = [[str(cell).replace("`", "'") or "-" for cell in line] for line in [header, *body]]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells[1:]]
    return lines + [rule, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/crossings"))
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    args = parser.parse_args()

    config = tomllib.loads(CONFIG.read_text())
    project = tomllib.loads(ROW_FILES[1][1].read_text())
    project_benches = {entry["name"]: entry for entry in project.get("bench", [])}
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    failures, counts = [], {"met": 0, "missed": 0, "failed": 0}
    overview, sections = [], []

    for bench in config["bench"]:
        deck_text = Path(bench["deck"]).read_text()
        runs = {corner: Run(args.runs, bench["name"], corner, "post" in bench) for corner in names}
        as_printed = [name.lower() for entry in project_benches.values() if entry.get("deck") == bench["deck"]
                      for name in entry.get("as_printed", [])]
        rows = [row for row in rows_of(bench["deck"], project_benches) if not row.get("samples")]
        expected = printed_names(deck_text) + [name for run in runs.values() for name in run.post_names]
        expected = list(dict.fromkeys(expected + [row["quantity"] for row in rows]))
        notes = {corner: [] for corner in names}

        # run status and every printed figure
        figure_lines = [["run", *["ok" if not runs[corner].faults else "FAILED" for corner in names]]]
        for corner in names:
            for fault in runs[corner].faults:
                failures.append(f"{bench['name']} at {corner}: {fault}")
            if runs[corner].faults:
                notes[corner].append("FAILED to run")
        for name in expected:
            line = [name]
            for corner in names:
                values, fault = runs[corner].figure(name)
                if runs[corner].faults:
                    line.append("FAILED (run)" if fault else "(" + ", ".join(f"{value:.4g}" for value in dict.fromkeys(values)) + ")")
                elif fault:
                    failures.append(f"{bench['name']} at {corner}: {name} {fault}")
                    notes[corner].append(f"FAILED figure {name}")
                    line.append(f"FAILED ({fault.split(':')[0]})")
                else:
                    line.append(", ".join(f"{value:.4g}" for value in dict.fromkeys(values)))
            figure_lines.append(line)

        # rows that read this bench, judged at each crossing
        row_lines = []
        for row in rows:
            named = row.get("corners")
            gates = "nowhere (stretch)" if row.get("stretch") else f"at {' and '.join(named)}" if named else "at every corner"
            line = [row["name"], row["source"], row["quantity"], limit_text(row), gates]
            for corner in names:
                run = runs[corner]
                fit = applies(row, run)
                if fit is False:
                    line.append("not at these conditions")
                    continue
                values, fault = run.figure(row["quantity"])
                if run.faults:
                    word, text = "failed", "run failed"
                elif isinstance(fit, str) or fault:
                    word, text = "failed", fit if isinstance(fit, str) else fault
                else:
                    word, text = judge(row, values, as_printed)
                if word == "failed" and not run.faults:
                    failures.append(f"{bench['name']} at {corner}: row {row['name']}: {text}")
                if word == "missed":
                    notes[corner].append(f"missed {row['name']} ({text} {row.get('unit', '')})".replace(" )", ")"))
                elif word == "failed" and not run.faults:
                    notes[corner].append(f"FAILED row {row['name']}")
                counts[word] += 1
                line.append(f"{word if word == 'met' else word.upper()} ({text})")
            if any(cell != "not at these conditions" for cell in line[5:]):
                row_lines.append(line)

        summary_line = [bench["name"]]
        for corner in names:
            words = list(dict.fromkeys(notes[corner]))
            summary_line.append("; ".join(words) or ("met" if row_lines else "ran, no row"))
        overview.append(summary_line)

        post = f" and its post step ``{bench['post']}``" if "post" in bench else ""
        sections += [bench["name"], "-" * len(bench["name"]), "", f"Figures printed by ``{bench['deck']}``{post}.", ""]
        sections += table(["figure", *names], figure_lines)
        if row_lines:
            sections += ["Rows that read the bench:", ""]
            sections += table(["row", "from", "figure", "limit", "gates", *names], row_lines)
        else:
            sections += ["No row of the specification or of the project reads this bench at these conditions.", ""]

    corner_lines = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     f"{corner.get('res', 'typical')} R, {corner.get('cap', 'typical')} C"] for corner in corners]
    text = [f".. Generated by scripts/crossings_table.py from the runs of ``{COMMAND}``. Do not edit by hand.", "",
            "Corner crossings", "================", "",
            "The specification's corners pair the slow process with low supply and cold, and the fast process "
            "with high supply and heat, with the resistors and capacitors following the transistors. "
            "Each block's shortest bench is also run at the crossings that the ranges allow, on the "
            f"schematic, through ``{CONFIG}``. CI never runs these.", ""]
    text += table(["corner", "process", "supply", "temperature", "passives"], corner_lines)
    text += ["Every row of the specification (signoff/crestwake.limits.toml) and of the project "
             "(signoff/crestwake.toml) whose figure a bench prints is judged at every crossing against its own "
             "limits, including the rows that the specification names for one corner only. Mismatch rows "
             "(those with samples) are not run here. A run that failed, a figure that was not printed and a "
             "value that could not be read show as FAILED, and make the generator exit non-zero.", ""]
    text += ["Summary", "-------", ""]
    text += table(["bench", *names], overview)
    if failures:
        text += ["Failures", "--------", ""] + [f"- {failure}" for failure in failures] + [""]
    text += sections
    args.out.write_text("\n".join(text).rstrip() + "\n")

    print(f"crossings: {counts['met']} met, {counts['missed']} missed, {counts['failed']} failed; table in {args.out}")
    for failure in failures:
        print(f"crossings: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
