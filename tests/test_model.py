import json
import math

import numpy as np
import pytest

from crestwake import model, model_bench


def part(**changes):
    return model.ideal().replace(**changes)


def frames_of(pattern, part_=None):
    """Judge one frame whose SLICE is the last 64 samples of pattern (a string of 0 and 1)."""
    row = np.array([[character == "1" for character in pattern]])
    frames = model.judge_frames(part_ or part(), row)
    return frames, model.wake_probability(part_ or part(), frames)


def repeat(unit, length):
    return (unit * (length // len(unit) + 1))[:length]


# counts

def test_ideal_part_thresholds_in_packets():
    lower, upper = model.thresholds_packets(part())
    assert lower == pytest.approx(19.2, abs=0.05)
    assert upper == pytest.approx(34.6, abs=0.05)


def test_ideal_part_testmode_counts():
    assert model.testmode_counts(part()) == (20, 35)


def test_doubled_pulse_width_halves_counts():
    width = part().width_rise_ns * 2
    doubled = part(width_rise_ns=width, width_fall_ns=width)
    lower, upper = model.thresholds_packets(doubled)
    assert lower == pytest.approx(19.236 / 2, abs=0.01)
    assert upper == pytest.approx(34.626 / 2, abs=0.01)
    assert model.testmode_counts(doubled) == (10, 18)


def test_offset_sign_moves_the_count_its_own_way():
    ideal_crossing = model.crossing_packets(part())[0]
    assert model.crossing_packets(part(offset_lo_mv=5))[0] > ideal_crossing
    assert model.crossing_packets(part(offset_lo_mv=-5))[0] < ideal_crossing
    assert model.testmode_counts(part(offset_lo_mv=20))[0] == 21
    assert model.testmode_counts(part(offset_lo_mv=-20))[0] == 19
    assert model.testmode_counts(part(offset_hi_mv=-20))[1] == 34


def test_excess_charge_lowers_the_count():
    lower = model.crossing_packets(part(qx_fc=4.0))[0]
    assert lower == pytest.approx(384 / ((2 * 19.963 + 4) / 2), abs=0.01)


# parameters

def test_missing_parameter_fails():
    values = vars(part()).copy()
    del values["qx_fc"]
    with pytest.raises(model.ParameterError, match="missing qx_fc"):
        model.from_mapping(values)


@pytest.mark.parametrize("bad", ["2.1", None, float("nan"), True])
def test_garbled_parameter_fails(bad):
    values = vars(part()).copy()
    values["c1_pf"] = bad
    with pytest.raises(model.ParameterError, match="c1_pf"):
        model.from_mapping(values)


def test_unknown_parameter_fails():
    values = vars(part()).copy()
    values["gain_db"] = 3.0
    with pytest.raises(model.ParameterError, match="unknown gain_db"):
        model.from_mapping(values)


def test_parameter_file_round_trip_and_failures(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save(part(qx_fc=2.5), path)
    assert model.load(path).qx_fc == 2.5
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.load(tmp_path / "absent.json")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(path)
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(model.ParameterError, match="not a table"):
        model.load(path)


# frame guard

def test_weak_200k_tone_pattern_is_refused():
    # a 200 kHz, 12 mV tone that loses half-cycles: - - - + - and again
    frames, wake = frames_of(repeat("00010", 72))
    assert 384 < frames.drop_mv[0] < 691
    assert frames.mixed[0] and not frames.beat[0]
    assert wake[0] == 0


def test_steady_100k_tone_is_accepted_and_wakes():
    frames, wake = frames_of(repeat("11100", 72))
    assert frames.count[0] == 26
    assert not frames.refused[0]
    assert wake[0] == 1


def test_150k_tone_starting_at_phase_24_is_refused():
    rng = np.random.default_rng(1)
    lead = 8
    on = np.zeros((1, lead + model.FRAME), bool)
    on[:, lead + 24:] = True
    slices = model.slice_tone(part(), 150e3, 50, [0.3], lead + model.FRAME, rng, on=on, initial=[False])
    frames = model.judge_frames(part(), slices)
    assert 384 < frames.drop_mv[0] < 691
    assert frames.mixed[0]
    assert model.wake_probability(part(), frames)[0] == 0


def test_three_changes_in_a_row_are_a_beat():
    pattern = repeat("11100", 40) + "1010" + repeat("01110", 28)
    frames, wake = frames_of(pattern)
    assert frames.beat[0]
    assert wake[0] == 0


def test_three_changes_ending_at_phase_zero_are_no_beat_of_this_frame():
    # changes at phases 62 and 63 of the last frame and 0 of this one
    pattern = "0001" + "10" + repeat("11000", 64)[:64]
    assert len(pattern) == 70
    frames, _ = frames_of(pattern)
    assert not frames.beat[0]


def test_open_interval_at_the_end_counts():
    # a 135 kHz-like run of 1 and 2 clock intervals that stops at phase 50
    pattern = "0110" + repeat("011", 51) + "0" * 13
    frames, wake = frames_of(pattern)
    assert frames.mixed[0]
    assert wake[0] == 0


# worst case over corners

def test_worst_corner_in_both_orders():
    assert model.worst({"tt": 1.0, "ss": 3.0, "ff": 2.0}) == ("ss", 3.0)
    assert model.worst({"ff": 2.0, "ss": 3.0, "tt": 1.0}) == ("ss", 3.0)
    assert model.worst({"tt": 1.0, "ss": 3.0, "ff": -2.0}, "min") == ("ff", -2.0)
    assert model.worst({"ff": -2.0, "ss": 3.0, "tt": 1.0}, "min") == ("ff", -2.0)
    with pytest.raises(ValueError):
        model.worst({})


# bench measurements

def test_crossings_of_a_known_sine():
    time = np.linspace(1e-9, 1e-6, 10000)
    wave = np.sin(2 * np.pi * 3e6 * time)
    rises = model_bench.crossings(time, wave, 0.0, True)
    falls = model_bench.crossings(time, wave, 0.0, False)
    assert len(rises) == 2 and len(falls) == 3
    assert falls[0] == pytest.approx(1 / 6e6, rel=1e-4)
    assert rises[0] == pytest.approx(1 / 3e6, rel=1e-4)


def test_trip_index_needs_one_clean_trip():
    assert model_bench.trip_index(np.array([0, 0, 1, 1], bool), "lo", "fine") == 2
    for pattern in ([1, 1, 1], [0, 0, 0], [0, 1, 0, 1]):
        with pytest.raises(model_bench.BenchError, match="does not trip once"):
            model_bench.trip_index(np.array(pattern, bool), "lo", "fine")


def test_slicer_trip_points_and_sign():
    time = np.arange(0, 128e-6, 5e-9)
    inp = np.interp(time, [0, 10e-6, 10.0002e-6, 66e-6, 66.0002e-6, 72e-6, 72.0002e-6, 128e-6],
                    [0.888, 0.888, 0.902, 0.909, 0.912, 0.912, 0.898, 0.891])
    # output rises at the clock after INP passes +6 mV and falls after it passes -4 mV
    up = time[np.argmax((inp > 0.906) & (time > 10e-6))]
    down = time[np.argmax((inp < 0.896) & (time > 72e-6))]
    up, down = math.ceil(up / 2e-6) * 2e-6 + 20e-9, math.ceil(down / 2e-6) * 2e-6 + 20e-9
    out = np.where((time > up) & (time < down), 1.8, 0.0)
    columns = {"time": time, "vdd": np.full_like(time, 1.8), "out": out, "inpsrc": inp, "innsrc": np.full_like(time, 0.9)}
    values, shown = model_bench.fit_slicer(columns)
    assert values["slicer_hysteresis_mv"] == pytest.approx(5.0, abs=0.3)
    assert values["slicer_offset_mv"] == pytest.approx(1.0, abs=0.3)
    assert shown["slicer_trip_up_mv"] > shown["slicer_trip_down_mv"]


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text(" time v(vdd) v(out)\n 0 1.8 0\n 1e-9 1.8 x\n")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.table(path, ["v(vdd)", "v(out)"])
    path.write_text(" time v(vdd)\n 0 1.8\n")
    with pytest.raises(model_bench.BenchError, match="header"):
        model_bench.table(path, ["v(vdd)", "v(out)"])
    with pytest.raises(model_bench.BenchError, match="no table"):
        model_bench.table(tmp_path / "absent.txt", ["v(vdd)"])
