"""Error model of crestwake: test-mode counts and normal-mode frame verdicts."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

CLOCK_HZ = 500e3
FRAME = 64
LN2 = math.log(2)

# ladder and monostable in resistor and capacitor units
R1_UNITS = 20
R2_UNITS = 16
RM_UNITS = 15
C1_UNITS = 10
R_UNIT_KOHM = 9.6
C_UNIT_PF = 0.2
I0_UA = 2.0

# guard interval saturation: "3 or more"
LONG = 3


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's part. Charge in fC, current in uA, time in ns, C in pF, R in kOhm."""

    vdd_v: float
    i0_ua: float
    c1_pf: float
    r1_kohm: float
    r2_kohm: float
    r_unit_kohm: float
    c_unit_pf: float
    width_rise_ns: float
    width_fall_ns: float
    width_sigma_ns: float
    qx_fc: float
    qx_slope_fc_per_v: float
    normal_excess_fc: float
    droop_vdd_mv: float
    droop_low_mv: float
    droop_low_drop_mv: float
    offset_lo_mv: float
    offset_hi_mv: float
    noise_lo_uv_estimate: float
    noise_hi_uv_estimate: float
    slicer_hysteresis_mv: float
    slicer_offset_mv: float
    slicer_noise_uv_estimate: float

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


NAMES = [field.name for field in dataclasses.fields(Parameters)]


def ideal(vdd_v=1.8):
    """The plan's part: R_m C_m ln 2 pulses, no excess charge, droop, offset or noise."""
    width = RM_UNITS * R_UNIT_KOHM * C_UNIT_PF * LN2
    return Parameters(
        vdd_v=vdd_v, i0_ua=I0_UA, c1_pf=C1_UNITS * C_UNIT_PF,
        r1_kohm=R1_UNITS * R_UNIT_KOHM, r2_kohm=R2_UNITS * R_UNIT_KOHM,
        r_unit_kohm=R_UNIT_KOHM, c_unit_pf=C_UNIT_PF,
        width_rise_ns=width, width_fall_ns=width, width_sigma_ns=0.0,
        qx_fc=0.0, qx_slope_fc_per_v=0.0, normal_excess_fc=0.0,
        droop_vdd_mv=0.0, droop_low_mv=0.0, droop_low_drop_mv=500.0,
        offset_lo_mv=0.0, offset_hi_mv=0.0, noise_lo_uv_estimate=0.0, noise_hi_uv_estimate=0.0,
        slicer_hysteresis_mv=0.0, slicer_offset_mv=0.0, slicer_noise_uv_estimate=0.0)


def from_mapping(values, source="parameters"):
    """Parameters from a dict; a missing, extra or non-numeric entry is an error."""
    if not isinstance(values, dict):
        raise ParameterError(f"{source}: not a table of parameters")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in NAMES]
    if unknown:
        raise ParameterError(f"{source}: unknown {', '.join(unknown)}")
    numbers = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{source}: {name} = {value!r} is not a finite number")
        numbers[name] = float(value)
    for name in ("i0_ua", "c1_pf", "r1_kohm", "r2_kohm", "r_unit_kohm", "c_unit_pf", "width_rise_ns", "width_fall_ns", "vdd_v"):
        if numbers[name] <= 0:
            raise ParameterError(f"{source}: {name} = {numbers[name]} must be positive")
    return Parameters(**numbers)


def load(path):
    """Parameters from a model_parameters.json written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return from_mapping(values, str(path))


def save(parameters, path):
    Path(path).write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")


# packet and thresholds

def packet_fc(part, rising, drop_mv, normal=False, width_error_ns=0.0):
    """Charge of one packet: I0 over the pulse, the excess Q_x and its change as VCAP falls."""
    width = (part.width_rise_ns if rising else part.width_fall_ns) + width_error_ns
    excess = part.qx_fc + part.qx_slope_fc_per_v * drop_mv / 1000
    if normal:
        excess = excess + part.normal_excess_fc
    return part.i0_ua * width + excess


def step_mv(part, rising, drop_mv, normal=False, width_error_ns=0.0):
    return packet_fc(part, rising, drop_mv, normal, width_error_ns) / part.c1_pf


def droop_mv_per_clock(part, drop_mv):
    """Droop of C1 a clock, straight between the frame from VDD and the frame from a low VCAP."""
    slope = (part.droop_low_mv - part.droop_vdd_mv) / part.droop_low_drop_mv
    return (part.droop_vdd_mv + slope * drop_mv) / FRAME


def tap_lo_mv(part):
    return part.i0_ua * part.r1_kohm


def tap_hi_mv(part):
    return part.i0_ua * (part.r1_kohm + part.r2_kohm)


def thresholds_packets(part):
    """The taps in ideal packets of the part: (R1/R_m)(C1/C_m)/ln 2 and (R1+R2)/R_m (C1/C_m)/ln 2 for the plan's part."""
    packet = part.i0_ua * (part.width_rise_ns + part.width_fall_ns) / 2 / part.c1_pf
    return tap_lo_mv(part) / packet, tap_hi_mv(part) / packet


def crossed(drop_mv, tap_mv, offset_mv):
    """A window comparator reads high once C1 is below its tap by more than its offset."""
    return drop_mv - tap_mv > offset_mv


# test mode

def testmode_counts(part, edges=FRAME, rng=None):
    """TIN edges until the first strobe that shows each comparator high, a strobe after every edge.

    The first edge rises. With rng, each pulse width takes the spread and each
    strobe the comparators' noise.
    """
    drop, lower, upper = 0.0, None, None
    for edge in range(1, edges + 1):
        error = rng.normal(0, part.width_sigma_ns) if rng is not None and part.width_sigma_ns else 0.0
        drop += step_mv(part, edge % 2 == 1, drop, width_error_ns=error)
        drop += droop_mv_per_clock(part, drop)
        noise_lo = rng.normal(0, part.noise_lo_uv_estimate / 1000) if rng is not None else 0.0
        noise_hi = rng.normal(0, part.noise_hi_uv_estimate / 1000) if rng is not None else 0.0
        if lower is None and crossed(drop, tap_lo_mv(part), part.offset_lo_mv + noise_lo):
            lower = edge
        if upper is None and crossed(drop, tap_hi_mv(part), part.offset_hi_mv + noise_hi):
            upper = edge
        if upper is not None and lower is not None:
            break
    if lower is None or upper is None:
        raise ParameterError(f"no crossing in {edges} edges (lower {lower}, upper {upper})")
    return lower, upper


def crossing_packets(part, normal=False):
    """Fractional packets at which C1 meets each tap plus offset, in test-mode order of edges."""
    drop, found, edge = 0.0, [], 0
    targets = [tap_lo_mv(part) + part.offset_lo_mv, tap_hi_mv(part) + part.offset_hi_mv]
    while len(found) < 2:
        edge += 1
        if edge > 200:
            raise ParameterError("no crossing in 200 packets")
        before = drop
        drop += step_mv(part, edge % 2 == 1, drop, normal) + droop_mv_per_clock(part, drop)
        while len(found) < 2 and drop > targets[len(found)]:
            found.append(edge - 1 + (targets[len(found)] - before) / (drop - before))
    return tuple(found)


# normal mode: the sampled tone

def slice_tone(part, frequency_hz, amplitude_mv, phases, clocks, rng, on=None, initial=None):
    """SLICE at each clock for a batch of tones (one a row): comparator with offset, hysteresis and noise.

    phases: the tone's phase at clock 0 for each row, in radians.
    on: optional boolean array (rows, clocks), the tone gated off where False.
    """
    rows = len(phases)
    time = np.arange(clocks) / CLOCK_HZ
    tone = amplitude_mv * np.sin(2 * np.pi * frequency_hz * time[None, :] + np.asarray(phases)[:, None])
    if on is not None:
        tone = np.where(on, tone, 0.0)
    sigma = part.slicer_noise_uv_estimate / 1000
    if sigma > 0:
        tone = tone + rng.normal(0, sigma, size=tone.shape)
    state = rng.random(rows) < 0.5 if initial is None else np.asarray(initial, bool)
    out = np.empty((rows, clocks), bool)
    high_trip = part.slicer_offset_mv + part.slicer_hysteresis_mv
    low_trip = part.slicer_offset_mv - part.slicer_hysteresis_mv
    for clock in range(clocks):
        sample = tone[:, clock]
        state = np.where(state, sample > low_trip, sample > high_trip)
        out[:, clock] = state
    return out


@dataclasses.dataclass
class Frames:
    count: np.ndarray
    drop_mv: np.ndarray
    refused: np.ndarray
    beat: np.ndarray
    mixed: np.ndarray


def judge_frames(part, slices, history=LONG + 1):
    """Counts, C1 drop and guards of the frame in the last FRAME columns of each row.

    The columns before it are the end of the previous frame, from which the
    first change's interval and s_-1 are taken, so at least four are needed.
    """
    slices = np.asarray(slices, bool)
    rows, columns = slices.shape
    if columns < FRAME + history:
        raise ValueError(f"{columns} samples: a frame needs {FRAME} and {history} before it")
    start = columns - FRAME

    since = np.full(rows, LONG)
    last_interval = np.full(rows, LONG)
    for column in range(start - history, start):
        changed = slices[:, column] != slices[:, column - 1] if column > 0 else np.zeros(rows, bool)
        last_interval = np.where(changed, since, last_interval)
        since = np.where(changed, 1, np.minimum(since + 1, LONG))

    count = np.zeros(rows, int)
    drop = np.zeros(rows)
    seen_one = np.zeros(rows, bool)
    seen_long = np.zeros(rows, bool)
    beat = np.zeros(rows, bool)
    for phase in range(FRAME):
        column = start + phase
        changed = slices[:, column] != slices[:, column - 1]
        interval = since
        one = changed & (interval == 1)
        beat |= one & (last_interval == 1) & (phase > 0)
        seen_one |= one
        seen_long |= changed & (interval >= LONG)
        last_interval = np.where(changed, interval, last_interval)
        since = np.where(changed, 1, np.minimum(since + 1, LONG))

        rising = slices[:, column]
        step = np.where(rising, step_mv(part, True, drop, normal=True), step_mv(part, False, drop, normal=True))
        drop = drop + np.where(changed, step, 0.0)
        drop = drop + droop_mv_per_clock(part, drop)
        count += changed

    # the open interval after the last change counts as an interval
    seen_long |= since >= LONG
    mixed = seen_one & seen_long
    return Frames(count, drop, beat | mixed, beat, mixed)


def wake_probability(part, frames):
    """Probability of WAKE for each frame, over the window comparators' noise.

    WAKE = lower crossed and not upper crossed and not refused; the blank
    frames after reset and test mode are not judged here.
    """
    def above(tap, offset, noise_uv):
        margin = frames.drop_mv - tap - offset
        sigma = noise_uv / 1000
        if sigma <= 0:
            return (margin > 0).astype(float)
        return 0.5 * (1 + _erf(margin / (sigma * math.sqrt(2))))

    lower = above(tap_lo_mv(part), part.offset_lo_mv, part.noise_lo_uv_estimate)
    upper = above(tap_hi_mv(part), part.offset_hi_mv, part.noise_hi_uv_estimate)
    return np.where(frames.refused, 0.0, lower * (1 - upper))


def _erf(values):
    return np.vectorize(math.erf, otypes=[float])(values)


def tone_frames(part, frequency_hz, amplitude_mv, trials, rng, start_phase=None, stop_phase=None, lead=8):
    """Frame verdicts for a steady or gated tone at random phase, one frame a trial.

    start_phase or stop_phase gate the tone on or off at that phase of the
    judged frame. Returns the Frames and the probability of WAKE of each.
    """
    clocks = lead + FRAME
    phases = rng.uniform(0, 2 * np.pi, trials)
    on = None
    if start_phase is not None or stop_phase is not None:
        index = np.arange(clocks) - lead
        gate = np.ones(clocks, bool)
        if start_phase is not None:
            gate &= index >= start_phase
        if stop_phase is not None:
            gate &= index < stop_phase
        on = np.broadcast_to(gate, (trials, clocks))
    slices = slice_tone(part, frequency_hz, amplitude_mv, phases, clocks, rng, on=on)
    frames = judge_frames(part, slices)
    return frames, wake_probability(part, frames)


def worst(values, sense="max"):
    """The worst of several corners' values and its key: the largest, or the smallest with sense 'min'."""
    if not values:
        raise ValueError("no values to pick from")
    pick = max if sense == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]
