import subprocess
import sys
from pathlib import Path

import pytest

from crestwake.counts import RecordError, extract, read

CASES = Path(__file__).parent / "cases"


def counts(name):
    return extract(read(CASES / name), name)


def test_counts_at_typical_supply():
    found = counts("record_19_35.txt")
    assert (found.count_lower, found.count_upper) == (19, 35)


def test_counts_at_low_supply_without_early_edges():
    found = counts("record_17_33_ss.txt")
    assert (found.count_lower, found.count_upper) == (17, 33)


def test_pulse_count_beside_tin_count():
    found = counts("record_19_35.txt")
    assert (found.pulses_lower, found.pulses_upper, found.tin_edges, found.pulses) == (19, 35, 64, 64)


@pytest.mark.parametrize("name, words", [
    ("record_garbled.txt", "not a number"),
    ("record_cut_line.txt", "columns"),
    ("record_truncated.txt", "truncated"),
    ("record_tin_in_reset.txt", "while RESET_N is low"),
])
def test_bad_records_raise(name, words):
    with pytest.raises(RecordError, match=words):
        counts(name)


def test_missing_record_raises(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read(tmp_path / "absent.txt")


def test_command_prints_figures_and_fails_on_bad_record():
    good = subprocess.run([sys.executable, "-m", "crestwake.counts", CASES / "record_19_35.txt"], capture_output=True, text=True)
    assert good.returncode == 0
    assert "count_lower = 19" in good.stdout.splitlines()
    bad = subprocess.run([sys.executable, "-m", "crestwake.counts", CASES / "record_garbled.txt"], capture_output=True, text=True)
    assert bad.returncode != 0 and "count_lower" not in bad.stdout
