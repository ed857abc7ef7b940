#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_function.py  Bands running, power-down and restart
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import (MeasureError, Waveform, amplitude, crossings, differential, frequency,
                              read_wrdata, segments, single, window)

FILE              = "function.dat"
BITS              = ("code0", "code1", "code2", "code3")
LOGIC             = BITS + ("pd",)
RUNNING_AMPLITUDE = 0.2
DIVIDER_BAND      = 0.02
STOPPED_AMPLITUDE = 0.01
RESTART_BAND      = 0.01
DIVIDER_CYCLES    = 5


def measure(folder, settle_fraction=0.6, settle_time=None):
    wave = read_wrdata(Path(folder) / FILE, LOGIC + ("tankp", "tankn", "clk", "div"))
    name = wave.path.name
    vdd = max(max(wave.column(bit)) for bit in LOGIC)
    if vdd < 0.5:
        raise MeasureError(f"{name}: code and pd columns never rise above 0.5 V")

    # Logic states
    states = Waveform(wave.path, wave.time,
                      {bit: [float(value > vdd / 2) for value in wave.column(bit)] for bit in LOGIC})
    parts = segments(states, list(LOGIC), 0.5)
    downs = [j for j, part in enumerate(parts) if part.levels["pd"]]
    if len(downs) != 1:
        raise MeasureError(f"{name}: {len(downs)} power-down segments, one expected")
    down = downs[0]
    if down == 0:
        raise MeasureError(f"{name}: no code segment before power-down")
    if len(parts) != down + 2:
        raise MeasureError(f"{name}: {len(parts) - down - 1} segments after power-down, one expected")

    def code_of(part):
        return sum(int(part.levels[bit]) << k for k, bit in enumerate(BITS))

    def tank(part):
        start, stop = window(wave, part, settle_fraction, settle_time)
        trace = differential(wave, start, stop)
        if amplitude(trace) < RUNNING_AMPLITUDE:
            return None, start, stop
        label = f"{name}, code {code_of(part):04b} at {wave.time[start] * 1e9:.1f} ns"
        return frequency(trace, label), start, stop

    def edges(column, start, stop, rising=True):
        return crossings(single(wave, column, start, stop), vdd / 2, 0.1 * vdd, rising)

    # Code sweep
    running = {}
    frequencies = {}
    for part in parts[:down]:
        code = code_of(part)
        tank_frequency, start, stop = tank(part)
        divided = False
        if tank_frequency is not None:
            frequencies[code] = tank_frequency
            divider = edges("div", start, stop)
            if len(divider) > DIVIDER_CYCLES:
                divider_frequency = (len(divider) - 1) / (divider[-1] - divider[0])
                divided = abs(2 * divider_frequency / tank_frequency - 1) <= DIVIDER_BAND
        running[code] = running.get(code, True) and divided

    # Power-down
    start, stop = window(wave, parts[down], settle_fraction, settle_time)
    quiet = amplitude(differential(wave, start, stop)) < STOPPED_AMPLITUDE
    for column in ("clk", "div"):
        if edges(column, start, stop) or edges(column, start, stop, rising=False):
            quiet = False

    # Restart
    code = code_of(parts[down + 1])
    again, _, _ = tank(parts[down + 1])
    restarted = (again is not None and code in frequencies
                 and abs(again / frequencies[code] - 1) <= RESTART_BAND)

    figures = [
        ("bands_running", sum(running.values())),
        ("powerdown_ok",  int(quiet and restarted)),
    ]
    for code in sorted(frequencies):
        figures.append((f"frequency_code_{code:02d}_ghz", frequencies[code] / 1e9))
    return figures


def main(argv=None):
    arguments = post.parser("Function figures from function.dat.").parse_args(argv)
    return post.run("post_function", lambda: measure(arguments.dir, arguments.settle_fraction,
                                                     post.settle_time(arguments)))


if __name__ == "__main__":
    sys.exit(main())
