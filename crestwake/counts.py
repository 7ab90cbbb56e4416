"""Lower and upper edge counts from a test-mode record.

The record is ngspice wrdata output with one time column and a header line
naming the columns time, vdd, tin, pulse, strobe, reset_n, cmp_lo and cmp_hi.
A frame starts where RESET_N rises.  Each strobe's result is read as STROBE
falls, and the count of a comparator is the number of TIN edges (both
polarities) before the rising edge of the first strobe whose result is high.

    python3 -m crestwake.counts RECORD
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("time", "vdd", "tin", "pulse", "strobe", "reset_n", "cmp_lo", "cmp_hi")
LOW, HIGH = 0.4, 0.6


class RecordError(ValueError):
    pass


@dataclass
class Counts:
    count_lower: int
    count_upper: int
    pulses_lower: int
    pulses_upper: int
    tin_edges: int
    pulses: int


def read(path):
    """Columns of a record by name. Anything but a clean numeric table is an error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    if tuple(names) != COLUMNS:
        raise RecordError(f"{path}: header {' '.join(lines[0])} is not {' '.join(COLUMNS)}")
    table = {name: [] for name in COLUMNS}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(words)} columns, not {len(COLUMNS)} (garbled or truncated)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        if table["time"] and values[0] < table["time"][-1]:
            raise RecordError(f"{path}:{number}: time runs backwards")
        for name, value in zip(COLUMNS, values):
            table[name].append(value)
    if len(table["time"]) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    return table


def levels(values, supply):
    """Logic levels with hysteresis between 0.4 and 0.6 of the supply; None until the first clear level."""
    state, out = None, []
    for value, vdd in zip(values, supply):
        if value > HIGH * vdd:
            state = True
        elif value < LOW * vdd:
            state = False
        out.append(state)
    return out


def edges(times, states, polarity=None):
    """Times of the changes of a digitised signal; polarity True keeps rising, False falling, None both."""
    found = []
    for index in range(1, len(states)):
        before, after = states[index - 1], states[index]
        if before is None or after is None or before == after:
            continue
        if polarity is None or after == polarity:
            found.append(times[index])
    return found


def extract(table, source="record"):
    times, supply = table["time"], table["vdd"]
    state = {name: levels(table[name], supply) for name in COLUMNS[2:]}

    reset_low = [time for time, level in zip(times, state["reset_n"]) if level is False]
    tin_all = edges(times, state["tin"])
    reset_spans = spans(times, state["reset_n"], False)
    for time in tin_all:
        if any(start <= time <= end for start, end in reset_spans):
            raise RecordError(f"{source}: TIN edge at {time:.4g} s while RESET_N is low (garbled record)")
    if not reset_low:
        raise RecordError(f"{source}: RESET_N is never low, so no frame starts")

    starts = edges(times, state["reset_n"], True)
    if not starts:
        raise RecordError(f"{source}: RESET_N never rises, so no frame starts")
    start = starts[0]
    stops = [time for time in edges(times, state["reset_n"], False) if time > start]
    stop = stops[0] if stops else times[-1]

    strobe_rise = [time for time in edges(times, state["strobe"], True) if start < time < stop]
    strobe_fall = [time for time in edges(times, state["strobe"], False) if start < time <= stop]
    tin = [time for time in tin_all if start < time < stop]
    pulses = [time for time in edges(times, state["pulse"], True) if start < time < stop]

    def first_count(name):
        for rise in strobe_rise:
            falls = [time for time in strobe_fall if time > rise]
            if not falls:
                break
            if value_at(times, state[name], falls[0]):
                return sum(time < rise for time in tin), sum(time < rise for time in pulses)
        raise RecordError(f"{source}: no strobe in the frame shows {name.upper()} high (truncated record?)")

    lower, pulses_lower = first_count("cmp_lo")
    upper, pulses_upper = first_count("cmp_hi")
    return Counts(lower, upper, pulses_lower, pulses_upper, len(tin), len(pulses))


def spans(times, states, level):
    """(start, end) of every stretch where a digitised signal sits at a level."""
    found, begin = [], None
    for time, state in zip(times, states):
        if state is level and begin is None:
            begin = time
        elif state is not level and begin is not None:
            found.append((begin, time))
            begin = None
    if begin is not None:
        found.append((begin, times[-1]))
    return found


def value_at(times, states, moment):
    """The digitised level at the last sample at or before a moment."""
    level = None
    for time, state in zip(times, states):
        if time > moment:
            break
        level = state
    if level is None:
        raise RecordError(f"no clear level at {moment:.4g} s")
    return level


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__.strip())
    try:
        counts = extract(read(argv[0]), argv[0])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in vars(counts).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
