"""Geosyn waveform measurements"""

import math

import numpy as np

REFERENCE_HZ = 19.44e6
OUTPUT_HZ = 8 * REFERENCE_HZ
LOCK_FREQUENCY_TOLERANCE = 1e-3
LOCK_PHASE_TOLERANCE_S = 1e-9
LOCK_CYCLES = 10


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured"""


class Waveforms:
    """Columns of one transient, by vector name"""

    def __init__(self, time, columns, source="waveform"):
        self.time = time
        self.columns = columns
        self.source = source

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"{self.source}: no vector {name!r} "
                                f"(it has {', '.join(sorted(self.columns))})") from None

    @property
    def stop(self):
        return float(self.time[-1])


def read_waveforms(path, stop=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with '#' before the header are comments. With stop given,
    a file that ends more than one part in a thousand short of it is taken as
    truncated.
    """
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    while lines and lines[0].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise WaveformError(f"{path}: the header must start with 'time', found {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has "
                                f"{len(names)} (truncated or garbled)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number: {line[:60]!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if stop is not None and time[-1] < stop * (1 - 1e-3):
        raise WaveformError(f"{path}: truncated at {time[-1]:.4g} s of {stop:.4g} s")

    columns = {name.lower(): data[:, index] for index, name in enumerate(names) if index}
    return Waveforms(time, columns, str(path))


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising=True):
    edges = crossings(time, value, level, rising)
    if edges.size == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")
    return float(edges[0])


def pair_edges(reference_edges, feedback_edges, period):
    """Feedback edge nearest each reference edge, NaN where none is within half a period"""
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    paired = np.full(len(reference_edges), np.nan)
    if feedback_edges.size == 0:
        return paired
    for index, edge in enumerate(reference_edges):
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) < period / 2:
            paired[index] = nearest
    return paired


def phase_errors(reference_edges, feedback_edges, period=1 / REFERENCE_HZ):
    """t_fb - t_ref for each reference edge (positive when fb lags)"""
    reference_edges = np.asarray(reference_edges, dtype=float)
    return pair_edges(reference_edges, feedback_edges, period) - reference_edges


def static_phase_error(reference_edges, feedback_edges, cycles=20, period=1 / REFERENCE_HZ):
    """Mean of t_fb - t_ref over the last cycles reference edges, as an absolute value"""
    errors = phase_errors(reference_edges, feedback_edges, period)
    if errors.size < cycles:
        raise WaveformError(f"{errors.size} reference edges, {cycles} needed for the phase error")
    tail = errors[-cycles:]
    if np.any(np.isnan(tail)):
        raise WaveformError("a reference edge in the last cycles has no feedback edge near it")
    return abs(float(np.mean(tail)))


def lock_time(reference_edges, feedback_edges, start, period=1 / REFERENCE_HZ,
              cycles=LOCK_CYCLES, frequency_tolerance=LOCK_FREQUENCY_TOLERANCE,
              phase_tolerance=LOCK_PHASE_TOLERANCE_S, end=None):
    """Time from start to the end of the first cycles cycles of the locked run
    that lasts to the end of the transient.

    A cycle ends at a reference edge. It is locked when the feedback period
    ending at the paired feedback edge is within frequency_tolerance of period
    and the paired edge is within phase_tolerance of the reference edge.
    Returns None when the last cycle is not locked or the last run is shorter
    than cycles.

    With end given, a reference edge later than half a period before end is
    not judged, because its feedback edge may still be to come.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    reference_edges = reference_edges[reference_edges > start]
    if end is not None:
        reference_edges = reference_edges[reference_edges <= end - period / 2]
    paired = pair_edges(reference_edges, feedback_edges, period)
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))

    # Find where the last locked run begins
    run_start = None
    for index, (edge, feedback) in enumerate(zip(reference_edges, paired)):
        locked = False
        if not math.isnan(feedback):
            earlier = feedback_edges[feedback_edges < feedback]
            if earlier.size:
                divided = feedback - earlier[-1]
                locked = (abs(divided - period) <= frequency_tolerance * period
                          and abs(feedback - edge) < phase_tolerance)
        if not locked:
            run_start = None
        elif run_start is None:
            run_start = index

    if run_start is None or reference_edges.size - run_start < cycles:
        return None
    return float(reference_edges[run_start + cycles - 1] - start)


def ripple(time, value, reference_edges, cycles=10):
    """Largest peak-to-peak within one reference period over the last cycles periods"""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles + 1:
        raise WaveformError(f"{reference_edges.size} reference edges, {cycles + 1} needed for ripple")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    worst = 0.0
    for start, end in zip(reference_edges[-cycles - 1:-1], reference_edges[-cycles:]):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 3:
            raise WaveformError("too few samples in a reference period to measure ripple")
        window = value[inside]
        worst = max(worst, float(window.max() - window.min()))
    return worst


def duty_cycles(time, value, level, cycles=80):
    """High share of each of the last cycles whole periods (rise to rise)"""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    if rises.size < cycles + 1:
        raise WaveformError(f"{rises.size} rising edges, {cycles + 1} needed for duty cycle")
    duties = []
    for start, end in zip(rises[-cycles - 1:-1], rises[-cycles:]):
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise WaveformError(f"a clock period at {start:.4g} s has {fall.size} falling edges")
        duties.append((fall[0] - start) / (end - start))
    return np.array(duties)


def worst_duty_cycle(time, value, level, cycles=80):
    """The single cycle farthest from 50%, as a percentage"""
    duties = duty_cycles(time, value, level, cycles)
    return 100 * float(duties[np.argmax(np.abs(duties - 0.5))])


def mean_frequency(edges, start, end):
    """Mean frequency of the rising edges between start and end"""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < 2:
        raise WaveformError(f"{inside.size} edges between {start:.4g} and {end:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_error_ppm(clock_edges, reference_edges, cycles=20, target=OUTPUT_HZ):
    """Mean output frequency over the last cycles reference periods against target, in ppm (magnitude)"""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles + 1:
        raise WaveformError(f"{reference_edges.size} reference edges, {cycles + 1} needed for frequency")
    frequency = mean_frequency(clock_edges, reference_edges[-cycles - 1], reference_edges[-1])
    return abs(frequency / target - 1) * 1e6


def mean_power(time, supply_current, supply_volts, start, end):
    """Mean power drawn from a supply between start and end.

    supply_current is ngspice's branch current of the supply source, negative
    while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("too few samples in the power window")
    charge = np.trapezoid(-current[inside], time[inside])
    return supply_volts * charge / (time[inside][-1] - time[inside][0])


def period_step(feedback_edges, at, periods=2):
    """Largest change of the divided period across the instant at.

    The period that ends at the last feedback edge before at is compared with
    each of the next periods; the change of largest magnitude is returned,
    with its sign.
    """
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))
    before = np.nonzero(feedback_edges < at)[0]
    if before.size < 2:
        raise WaveformError(f"fewer than two feedback edges before {at:.4g} s")
    last = before[-1]
    if feedback_edges.size < last + 1 + periods:
        raise WaveformError(f"fewer than {periods} feedback periods after {at:.4g} s")
    reference = feedback_edges[last] - feedback_edges[last - 1]
    after = np.diff(feedback_edges[last:last + 1 + periods])
    changes = after - reference
    return float(changes[np.argmax(np.abs(changes))])


def clock_counts(feedback_edges, clock_edges, start):
    """Clock rising edges in each feedback period that begins after start"""
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    feedback_edges = feedback_edges[feedback_edges > start]
    if feedback_edges.size < 2:
        raise WaveformError(f"fewer than two feedback edges after {start:.4g} s")
    counts = [np.count_nonzero((clock_edges > begin) & (clock_edges <= end))
              for begin, end in zip(feedback_edges[:-1], feedback_edges[1:])]
    return np.array(counts)
