# ---------------------------------------------------------------------------
# waveform.py  Tank waveform reading and measurement
# ---------------------------------------------------------------------------
import math
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path
from statistics import median

MIN_CYCLES  = 20
MIN_SEGMENT = 2e-9
LEVEL_MATCH = 0.02


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


@dataclass
class Waveform:
    path: Path
    time: list
    columns: dict

    def column(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path.name}: no column {name}")
        return self.columns[name]


def read_wrdata(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")

    with path.open(encoding="ascii", errors="replace") as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path.name}: empty file, no header line")
        names = [column_key(name) for name in header]
        if names[0] != "time":
            raise MeasureError(f"{path.name}: first column is {header[0]}, not time")
        if len(set(names)) != len(names):
            raise MeasureError(f"{path.name}: repeated column name in the header")
        missing = [name for name in required if name not in names]
        if missing:
            raise MeasureError(f"{path.name}: header lacks {', '.join(missing)}")

        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, "
                                   f"{len(names)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path.name} line {number}: not a number") from None
            if not all(map(math.isfinite, values)):
                raise MeasureError(f"{path.name} line {number}: NaN or infinite value")
            rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two data rows")
    columns = [list(column) for column in zip(*rows)]
    time = columns[0]
    for i in range(1, len(time)):
        if time[i] < time[i - 1]:
            raise MeasureError(f"{path.name}: time runs backwards at row {i + 1}")
    return Waveform(path, time, dict(zip(names[1:], columns[1:])))


# ---------------------------------------------------------------------------
# Stimulus segments
# ---------------------------------------------------------------------------
@dataclass
class Segment:
    start: int
    stop: int
    levels: dict


def segments(wave, names, tolerance, min_duration=MIN_SEGMENT):
    time = wave.time
    traces = [wave.column(name) for name in names]

    # Split where any column leaves its starting value
    raw = []
    begin = 0
    reference = [trace[0] for trace in traces]
    for i in range(1, len(time)):
        for trace, value in zip(traces, reference):
            if abs(trace[i] - value) > tolerance:
                raw.append((begin, i))
                begin = i
                reference = [trace[i] for trace in traces]
                break
    raw.append((begin, len(time)))

    # Edges and ramps leave short pieces behind. They are dropped, and the
    # neighbours they separated are joined again when their levels agree. A
    # piece's level is its median, since its ends can lie on a ramp.
    merged = []
    for begin, end in raw:
        if time[end - 1] - time[begin] < min_duration:
            continue
        levels = [median(trace[begin:end]) for trace in traces]
        if merged and all(abs(a - b) <= tolerance for a, b in zip(levels, merged[-1][2])):
            merged[-1] = (merged[-1][0], end, merged[-1][2])
        else:
            merged.append((begin, end, levels))
    return [Segment(begin, end, dict(zip(names, levels))) for begin, end, levels in merged]


def window(wave, segment, settle_fraction=0.6, settle_time=None, span=None):
    """Samples of a segment after its settling time, or its last span seconds when span is given."""
    time = wave.time
    first = time[segment.start]
    last = time[segment.stop - 1]
    if span is not None:
        skip = last - first - span
        if skip < 0:
            raise MeasureError(f"{wave.path.name}: segment at {first * 1e9:.1f} ns lasts "
                               f"{(last - first) * 1e9:.1f} ns, shorter than the {span * 1e9:.1f} ns window")
    else:
        skip = settle_fraction * (last - first) if settle_time is None else settle_time
    if skip >= last - first:
        raise MeasureError(f"{wave.path.name}: settling time {skip * 1e9:.1f} ns covers the "
                           f"whole {(last - first) * 1e9:.1f} ns segment at {first * 1e9:.1f} ns")
    return bisect_left(time, first + skip, segment.start, segment.stop), segment.stop


def match_levels(label, measured, expected, within=LEVEL_MATCH):
    unmatched = list(expected)
    for level in measured:
        near = [value for value in unmatched if abs(value - level) <= within]
        if not near:
            raise MeasureError(f"{label}: unexpected plateau at {level:.3f} V")
        unmatched.remove(near[0])
    if unmatched:
        listed = ", ".join(f"{value:.3f}" for value in unmatched)
        raise MeasureError(f"{label}: no plateau at {listed} V")


# ---------------------------------------------------------------------------
# Traces
# ---------------------------------------------------------------------------
@dataclass
class Trace:
    time: list
    values: list


def differential(wave, start, stop, positive="tankp", negative="tankn"):
    plus = wave.column(positive)
    minus = wave.column(negative)
    if stop - start < 3:
        raise MeasureError(f"{wave.path.name}: fewer than three samples in the window")
    return Trace(wave.time[start:stop], [p - n for p, n in zip(plus[start:stop], minus[start:stop])])


def single(wave, name, start, stop):
    return Trace(wave.time[start:stop], wave.column(name)[start:stop])


def mean(trace):
    time, values = trace.time, trace.values
    span = time[-1] - time[0]
    if span <= 0:
        return sum(values) / len(values)
    area = sum((time[i] - time[i - 1]) * (values[i] + values[i - 1]) for i in range(1, len(time)))
    return area / (2 * span)


def peak(time, values):
    # A parabola through the highest sample and its neighbours recovers the
    # crest that sparse time steps cut off.
    i = max(range(len(values)), key=values.__getitem__)
    top = values[i]
    if i == 0 or i == len(values) - 1:
        return top
    before = time[i - 1] - time[i]
    after = time[i + 1] - time[i]
    if before >= 0 or after <= 0:
        return top
    rise = (values[i + 1] - top) / after
    fall = (values[i - 1] - top) / before
    curve = (rise - fall) / (after - before)
    if curve >= 0:
        return top
    slope = rise - curve * after
    vertex = min(max(-slope / (2 * curve), before), after)
    return top + slope * vertex + curve * vertex * vertex


def amplitude(trace):
    highest = peak(trace.time, trace.values)
    lowest = -peak(trace.time, [-value for value in trace.values])
    return (highest - lowest) / 2


# ---------------------------------------------------------------------------
# Crossings and cycles
# ---------------------------------------------------------------------------
def crossings(trace, level, hysteresis, rising=True):
    """Interpolated times at which the trace crosses level, each after a swing past the hysteresis."""
    time = trace.time
    sign = 1 if rising else -1
    shifted = [sign * (value - level) for value in trace.values]
    found = []
    armed = False
    for i in range(1, len(shifted)):
        before, after = shifted[i - 1], shifted[i]
        if before < -hysteresis:
            armed = True
        if armed and before < 0 <= after:
            found.append(time[i - 1] + (time[i] - time[i - 1]) * -before / (after - before))
            armed = False
    return found


def frequency(trace, label):
    edges = crossings(trace, mean(trace), 0.1 * amplitude(trace))
    count = len(edges) - 1
    if count < MIN_CYCLES:
        raise MeasureError(f"{label}: {max(count, 0)} cycles in the window, {MIN_CYCLES} needed")
    return count / (edges[-1] - edges[0])


@dataclass
class Cycle:
    start: float
    stop: float
    amplitude: float

    @property
    def middle(self):
        return (self.start + self.stop) / 2


def cycles(trace, edges):
    time, values = trace.time, trace.values
    found = []
    for start, stop in zip(edges, edges[1:]):
        first = bisect_left(time, start)
        last = bisect_left(time, stop)
        if last > first:
            swing = amplitude(Trace(time[first:last], values[first:last]))
            found.append(Cycle(start, stop, swing))
    return found


# ---------------------------------------------------------------------------
# VTUNE plateaus
# ---------------------------------------------------------------------------
@dataclass
class Plateau:
    vtune: float
    frequency: float
    amplitude: float


def tune_plateaus(path, tolerance, settle_fraction=0.6, settle_time=None, span=None):
    wave = read_wrdata(path, ("tankp", "tankn", "vtune_source"))
    found = []
    for segment in segments(wave, ["vtune_source"], tolerance):
        vtune = segment.levels["vtune_source"]
        trace = differential(wave, *window(wave, segment, settle_fraction, settle_time, span))
        label = f"{wave.path.name} at VTUNE {vtune:.3f} V"
        found.append(Plateau(vtune, frequency(trace, label), amplitude(trace)))
    return sorted(found, key=lambda plateau: plateau.vtune)
