#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_wake.py  Wake-up times after power-down release
# ---------------------------------------------------------------------------
import sys
from bisect import bisect_left
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import (MeasureError, Trace, amplitude, crossings, cycles, differential, mean,
                              read_wrdata)

CODES           = (0, 15)
FINAL_CYCLES    = 20
AMPLITUDE_SHARE = 0.9
FREQUENCY_BAND  = 0.005
TAIL_SHARE      = 0.2


def wake_file(code):
    return f"wake_code{code:02d}.dat"


def release_time(wave):
    pd = Trace(wave.time, wave.column("pd"))
    high = max(pd.values)
    if high < 0.5:
        raise MeasureError(f"{wave.path.name}: pd never rises above 0.5 V, so nothing is released")
    falls = crossings(pd, high / 2, 0.1 * high, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"{wave.path.name}: pd falls {len(falls)} times, one release expected")
    rises = [time for time in crossings(pd, high / 2, 0.1 * high) if time > falls[0]]
    if rises:
        raise MeasureError(f"{wave.path.name}: pd rises again at {rises[0] * 1e9:.1f} ns")
    return falls[0]


def wake_times(path, min_amplitude=0.05, span=1):
    """Nanoseconds from release to 90% amplitude and to frequency within 0.5%, both kept to the end."""
    if span < 1:
        raise MeasureError("a frequency point needs at least one cycle")
    wave = read_wrdata(path, ("pd", "tankp", "tankn"))
    name = wave.path.name
    release = release_time(wave)
    trace = differential(wave, bisect_left(wave.time, release), len(wave.time))

    # Final state
    end = trace.time[-1]
    first = bisect_left(trace.time, end - TAIL_SHARE * (end - release))
    tail = Trace(trace.time[first:], trace.values[first:])
    swing = amplitude(tail)
    if swing < min_amplitude:
        raise MeasureError(f"{name}: the tank does not oscillate after release "
                           f"({swing * 1e3:.2f} mV at the end)")
    edges = crossings(trace, mean(tail), 0.05 * swing)
    if len(edges) <= FINAL_CYCLES + span:
        raise MeasureError(f"{name}: {max(len(edges) - 1, 0)} cycles after release, "
                           f"{FINAL_CYCLES + span} needed")
    periods = cycles(trace, edges)
    final_amplitude = sum(period.amplitude for period in periods[-FINAL_CYCLES:]) / FINAL_CYCLES
    final_frequency = FINAL_CYCLES / (edges[-1] - edges[-1 - FINAL_CYCLES])

    # Envelope at 90%
    threshold = AMPLITUDE_SHARE * final_amplitude
    below = [j for j, period in enumerate(periods) if period.amplitude < threshold]
    if not below:
        grown = periods[0].middle
    elif below[-1] == len(periods) - 1:
        raise MeasureError(f"{name}: the envelope ends below 90% of its final value")
    else:
        before, after = periods[below[-1]], periods[below[-1] + 1]
        share = (threshold - before.amplitude) / (after.amplitude - before.amplitude)
        grown = before.middle + share * (after.middle - before.middle)

    # Frequency within 0.5%
    outside = [k for k in range(len(edges) - span)
               if abs(span / (edges[k + span] - edges[k]) / final_frequency - 1) > FREQUENCY_BAND]
    locked = edges[outside[-1] + span] if outside else edges[span]

    return (grown - release) * 1e9, (locked - release) * 1e9


def measure(folder, min_amplitude=0.05, span=1, files=None):
    """Worst of the code files, or of the given files, each holding one release."""
    names = files or [wake_file(code) for code in CODES]
    times = [wake_times(Path(folder) / name, min_amplitude, span) for name in names]
    figures = [
        ("amplitude_ns", max(grown for grown, _ in times)),
        ("frequency_ns", max(locked for _, locked in times)),
    ]
    if not files:
        for code, (grown, locked) in zip(CODES, times):
            figures.append((f"code{code:02d}_amplitude_ns", grown))
            figures.append((f"code{code:02d}_frequency_ns", locked))
    return figures


def main(argv=None):
    arguments = post.parser("Wake-up figures from wake_code00.dat and wake_code15.dat, "
                             "or from the files given.", settle=False)
    arguments.add_argument("--min-amplitude", type=float, default=0.05,
                           help="final differential amplitude, V, below which the tank counts as stopped")
    arguments.add_argument("--cycles", type=int, default=1,
                           help="cycles averaged in each frequency point")
    arguments.add_argument("--file", action="append", dest="files",
                           help="wrdata file with one release, in place of the two code files "
                                "(repeat for several)")
    arguments = arguments.parse_args(argv)
    return post.run("post_wake", lambda: measure(arguments.dir, arguments.min_amplitude,
                                                 arguments.cycles, arguments.files))


if __name__ == "__main__":
    sys.exit(main())
