"""Writes the test-mode records in this folder (generated files; run from the project root).

    python3 tests/cases/make_records.py
"""

from pathlib import Path

HERE = Path(__file__).parent
HEADER = "time vdd tin pulse strobe reset_n cmp_lo cmp_hi"
CLOCK = 2e-6


def record(vdd, lower, upper, clocks=64, early_edges=3, tin_in_reset=False, cut_after=None, decide=20e-9):
    """A sparse record: each signal is written as steps, with a sample just before and at every change."""
    changes = []
    start = 10e-6
    # edges before the reset, while RESET_N is still high
    for k in range(early_edges):
        changes.append((1e-6 + k * CLOCK + 0.1e-6, "tin"))
    changes.append((start - 4e-6, "reset_n"))
    if tin_in_reset:
        changes.append((start - 2e-6, "tin"))
    changes.append((start, "reset_n"))
    for k in range(clocks):
        edge_time = start + k * CLOCK + 0.1e-6
        changes.append((edge_time, "tin"))
        changes.append((edge_time + 5e-9, "pulse"))
        changes.append((edge_time + 25e-9, "pulse"))
        changes.append((start + k * CLOCK + CLOCK / 2, "strobe"))
        changes.append((start + (k + 1) * CLOCK, "strobe"))
        edges_so_far = k + 1
        if edges_so_far == lower:
            changes.append((start + k * CLOCK + CLOCK / 2 + decide, "cmp_lo"))
        if edges_so_far == upper:
            changes.append((start + k * CLOCK + CLOCK / 2 + decide, "cmp_hi"))
    changes.append((start + clocks * CLOCK - CLOCK / 2 + 0.2e-6, "reset_n"))
    changes.sort()
    level = {"tin": 0, "pulse": 0, "strobe": 0, "reset_n": 1, "cmp_lo": 0, "cmp_hi": 0}
    rows = []

    def row(time):
        return f"{time:.9e} {vdd:.4f} " + " ".join(f"{level[name] * vdd:.4f}" for name in ("tin", "pulse", "strobe", "reset_n", "cmp_lo", "cmp_hi"))

    rows.append(row(0.0))
    for time, name in changes:
        if cut_after is not None and time > cut_after:
            break
        rows.append(row(time - 1e-10))
        level[name] = 1 - level[name]
        rows.append(row(time))
    end = changes[-1][0] + 1e-6 if cut_after is None else cut_after
    rows.append(row(end))
    return HEADER + "\n" + "\n".join(rows) + "\n"


def main():
    (HERE / "record_19_35.txt").write_text(record(1.8, 19, 35))
    (HERE / "record_17_33_ss.txt").write_text(record(1.62, 17, 33, early_edges=0))
    (HERE / "record_tin_in_reset.txt").write_text(record(1.8, 19, 35, tin_in_reset=True))
    (HERE / "record_truncated.txt").write_text(record(1.8, 19, 35, cut_after=10e-6 + 30 * CLOCK))
    good = (HERE / "record_19_35.txt").read_text().splitlines()
    good[200] = good[200].replace("0.0000", "0.0O00", 1)
    (HERE / "record_garbled.txt").write_text("\n".join(good) + "\n")
    cut = (HERE / "record_19_35.txt").read_text().splitlines()
    (HERE / "record_cut_line.txt").write_text("\n".join(cut[:150]) + "\n" + cut[150][:25] + "\n")


if __name__ == "__main__":
    main()
