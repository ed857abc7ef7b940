# ---------------------------------------------------------------------------
# test_measure.py  Tests of the bench measurement scripts
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import post_bands, post_ends, post_function, post_midstep, post_noise, post_wake
from measure.leeson import phase_noise_dbc
from measure.waveform import (MeasureError, Plateau, Trace, amplitude, crossings, differential,
                              frequency, read_wrdata, segments, tune_plateaus, window)

VDD    = 1.8
COMMON = 0.9
LEVELS = post_bands.VTUNE_LEVELS


# ---------------------------------------------------------------------------
# Synthetic wrdata files
# ---------------------------------------------------------------------------
def write_wrdata(path, names, rows):
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_tank(path, duration, state, columns, swap=False, seed=1, points=12, noise=0.0):
    """state(t, phase) gives the tank frequency, differential amplitude and other columns at t."""
    rng = random.Random(seed)
    step = 1 / (2.5e9 * points)
    rows = []
    t = phase = 0.0
    while t <= duration:
        rate, swing, extra = state(t, phase)
        half = swing / 2 * math.sin(phase) + rng.gauss(0, noise)
        rows.append([t, COMMON + half, COMMON - half] + [extra[name] for name in columns])
        dt = step * rng.uniform(0.5, 1.5)
        phase += 2 * math.pi * rate * dt
        t += dt
    tank = ["v(tankn)", "v(tankp)"] if swap else ["v(tankp)", "v(tankn)"]
    write_wrdata(path, ["time"] + tank + [f"v({name})" for name in columns], rows)


def stepped(plateaus, length, ramp=0.3e-9):
    """VTUNE plateaus of (vtune, frequency, amplitude), each length long, joined by ramps.

    The tank changes in the middle of each ramp.
    """
    last = len(plateaus) - 1

    def state(t, phase):
        j = min(int(t // length), last)
        vtune = plateaus[j][0]
        into = t - j * length
        if j and into < ramp:
            previous = plateaus[j - 1][0]
            vtune = previous + (vtune - previous) * into / ramp
        _, rate, swing = plateaus[min(max(int((t - ramp / 2) // length), 0), last)]
        return rate, swing, {"vtune_source": vtune, "code3": 0.0}
    return state


def write_plateaus(path, plateaus, length=30e-9, swap=False, ramp=0.3e-9):
    write_tank(path, len(plateaus) * length, stepped(plateaus, length, ramp),
               ["vtune_source", "code3"], swap=swap)


def run_script(script, folder=None, environment=None):
    command = [sys.executable, str(ROOT / "measure" / script)]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env=environment, timeout=120)


def figures_of(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


class Folder(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def assertFails(self, script, pattern):
        result = run_script(script, self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, pattern)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
class ReadTest(Folder):

    def write(self, text):
        path = self.folder / "probe.dat"
        path.write_text(text)
        return path

    def test_ngspice_layout(self):
        path = self.write(
            " time            v(tankp)        v(tankn)        v(vtune_source)\n"
            " 0.00000000e+00  9.00000000e-01  9.00000000e-01  2.00000000e-01 \n"
            " 1.00000000e-13  9.00251327e-01  8.99748673e-01  2.00000000e-01 \n")
        wave = read_wrdata(path, ("tankp", "tankn", "vtune_source"))
        self.assertEqual(wave.time, [0.0, 1e-13])
        self.assertEqual(wave.column("tankn")[1], 8.99748673e-01)

    def test_bare_names(self):
        path = self.write("time tankp tankn\n0 1 2\n1e-12 3 4\n")
        self.assertEqual(read_wrdata(path, ("tankp", "tankn")).column("tankp"), [1.0, 3.0])

    def test_bad_inputs_fail(self):
        header = "time v(tankp) v(tankn)\n"
        cases = {
            "":                                          "empty file",
            header:                                      "fewer than two",
            "time v(tankp)\n0 1\n1e-12 1\n":             "lacks tankn",
            "v(tankp) time v(tankn)\n0 1 2\n1 2 3\n":    "not time",
            header + "0 1 2\n1e-12 nan 2\n":             "NaN",
            header + "0 1 2\n1e-12 1 inf\n":             "NaN or infinite",
            header + "0 1 2\nsimulation interrupted\n":  "fields",
            header + "0 1 2\n1e-12 1.0 x2\n":            "not a number",
            header + "0 1 2\n1e-12 1\n":                 "2 fields, 3 expected",
            header + "1e-12 1 2\n0 1 2\n":               "backwards",
        }
        for text, pattern in cases.items():
            with self.subTest(text=text):
                with self.assertRaisesRegex(MeasureError, pattern):
                    read_wrdata(self.write(text), ("tankp", "tankn"))
        with self.assertRaisesRegex(MeasureError, "missing"):
            read_wrdata(self.folder / "absent.dat")


# ---------------------------------------------------------------------------
# Frequency, amplitude and segments
# ---------------------------------------------------------------------------
class TankTest(Folder):

    def measure_sine(self, rate, swing, cycles=60, **options):
        path = self.folder / "sine.dat"
        write_plateaus(path, [(0.8, rate, swing)], length=cycles / rate, **options)
        wave = read_wrdata(path)
        part = segments(wave, ["vtune_source"], 0.005)
        self.assertEqual(len(part), 1)
        trace = differential(wave, *window(wave, part[0]))
        return frequency(trace, "sine"), amplitude(trace)

    def test_known_sine(self):
        rate, swing = self.measure_sine(2.5e9, 0.7)
        self.assertAlmostEqual(rate / 2.5e9, 1, delta=2e-4)
        self.assertAlmostEqual(swing, 0.7, delta=0.002)

    def test_swapped_tank_keeps_frequency(self):
        rate, swing = self.measure_sine(2.31e9, 1.1, swap=True)
        self.assertAlmostEqual(rate / 2.31e9, 1, delta=2e-4)
        self.assertAlmostEqual(swing, 1.1, delta=0.003)

    def test_crossings_ignore_blips(self):
        trace = Trace([0, 1, 2, 3, 4, 5, 6, 7], [-1, 0.02, -0.02, 1, -1, 0.02, -0.02, 1])
        rising = crossings(trace, 0, 0.1)
        self.assertEqual(len(rising), 2)
        self.assertAlmostEqual(rising[0], 1 / 1.02)
        self.assertAlmostEqual(rising[1], 4 + 1 / 1.02)
        self.assertEqual(crossings(trace, 0, 0.1, rising=False), [3.5])

    def test_too_few_cycles_fail(self):
        with self.assertRaisesRegex(MeasureError, "cycles in the window, 20 needed"):
            self.measure_sine(2.5e9, 0.7, cycles=45)

    def test_plateaus_follow_vtune_not_file_order(self):
        path = self.folder / "steps.dat"
        write_plateaus(path, [(0.6, 2.5e9, 0.8), (0.2, 2.4e9, 0.7), (1.0, 2.6e9, 0.9)],
                       length=50e-9, ramp=10e-9)
        found = tune_plateaus(path, 0.005)
        self.assertEqual(len(found), 3)
        for plateau, vtune, rate, swing in zip(found, (0.2, 0.6, 1.0), (2.4e9, 2.5e9, 2.6e9),
                                               (0.7, 0.8, 0.9)):
            self.assertAlmostEqual(plateau.vtune, vtune, delta=1e-3)
            self.assertAlmostEqual(plateau.frequency / rate, 1, delta=2e-4)
            self.assertAlmostEqual(plateau.amplitude, swing, delta=0.003)


# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------
def band_plan(code, vtune):
    return 2.72e9 - code * 27e6 + 100e6 * (vtune - 0.8)


def band_table(change=None, codes=range(16)):
    table = {code: [Plateau(vtune, band_plan(code, vtune), 0.8) for vtune in LEVELS] for code in codes}
    for code, index, field, value in change or []:
        setattr(table[code][index], field, value)
    return table


def shift(table, code, start, amount, stop=None):
    """Moves the frequency of a band's plateaus from index start on, up to index stop."""
    for plateau in table[code][start:stop]:
        plateau.frequency += amount


def bands_of(table):
    return {code: post_bands.make_band(code, plateaus) for code, plateaus in table.items()}


def band_figures(table):
    return dict(post_bands.band_figures(bands_of(table)))


class BandsTest(Folder):

    def figures(self, change):
        return band_figures(band_table(change))

    def test_files_to_figures(self):
        for code in range(16):
            plateaus = []
            for vtune in LEVELS:
                rate = band_plan(code, vtune)
                if code == 9:
                    rate -= 100e6
                if code == 4 and vtune > 0.95:
                    rate += 5e6
                swing = 0.55 if (code, vtune) == (11, 0.6) else 0.8
                plateaus.append((vtune, rate, swing))
            if code == 4:
                plateaus.reverse()
            write_plateaus(self.folder / post_bands.band_file(code), plateaus, swap=code == 6)

        result = run_script("post_bands.py", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = figures_of(result.stdout)
        self.assertAlmostEqual(figures["f_low_ghz"], 2.255, delta=5e-4)
        self.assertAlmostEqual(figures["f_high_ghz"], 2.780, delta=5e-4)
        self.assertAlmostEqual(figures["overlap_min_mhz"], -7.0, delta=1.0)
        self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 125.0, delta=4.0)
        self.assertAlmostEqual(figures["amplitude_min_v"], 0.55, delta=0.003)
        self.assertAlmostEqual(figures["slope_min_mhz_per_v"], 100.0, delta=8.0)
        self.assertAlmostEqual(figures["band_09_fmin_ghz"], 2.317, delta=5e-4)
        self.assertAlmostEqual(figures["band_09_fmax_ghz"], 2.437, delta=5e-4)
        self.assertAlmostEqual(figures["band_04_kv_mhz_per_v"], 125.0, delta=4.0)
        self.assertAlmostEqual(figures["band_04_slope_mean_mhz_per_v"], 106.25, delta=1.5)
        self.assertAlmostEqual(figures["band_04_slope_ratio"], 125 / 106.25, delta=0.05)
        self.assertAlmostEqual(figures["band_06_slope_ratio"], 1.0, delta=0.05)
        self.assertEqual(len(figures), 6 + 16 * 6)

    def test_lowest_frequency_in_both_orders(self):
        for first, second in ((2.0e9, 2.1e9), (2.1e9, 2.0e9)):
            figures = self.figures([(3, 2, "frequency", first), (12, 4, "frequency", second)])
            self.assertAlmostEqual(figures["f_low_ghz"], 2.0)
            self.assertAlmostEqual(min(figures["band_03_fmin_ghz"], figures["band_12_fmin_ghz"]), 2.0)

    def test_highest_frequency_in_both_orders(self):
        for first, second in ((3.0e9, 2.9e9), (2.9e9, 3.0e9)):
            figures = self.figures([(2, 1, "frequency", first), (13, 5, "frequency", second)])
            self.assertAlmostEqual(figures["f_high_ghz"], 3.0)

    def test_overlap_in_both_orders(self):
        self.assertAlmostEqual(self.figures([])["overlap_min_mhz"], 93.0)
        for first, second in ((120e6, 110e6), (110e6, 120e6)):
            table = band_table()
            shift(table, 5, 0, -first)
            shift(table, 11, 0, -second)
            self.assertAlmostEqual(band_figures(table)["overlap_min_mhz"], -27.0)

    def test_kv_in_both_orders(self):
        figures = self.figures([])
        self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 100.0)
        self.assertAlmostEqual(figures["slope_min_mhz_per_v"], 100.0)
        for first, second in ((10e6, 6e6), (6e6, 10e6)):
            table = band_table()
            shift(table, 1, 2, first)
            shift(table, 14, 6, second)
            figures = band_figures(table)
            self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 150.0)
            self.assertAlmostEqual(figures["band_01_kv_mhz_per_v"], 100 + first / 0.2e6)
            self.assertAlmostEqual(figures["band_14_kv_mhz_per_v"], 100 + second / 0.2e6)

    def test_kv_on_odd_window(self):
        # 0.3 V down and 0.5 V up by 3 MHz: only the window from 0.3 to 0.5 V
        # steepens, to 130 MHz/V, and the grid from 0.2 V misses it.
        table = band_table()
        shift(table, 5, 1, -3e6, 2)
        shift(table, 5, 3, 3e6, 4)
        figures = band_figures(table)
        self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 130.0)
        self.assertAlmostEqual(figures["band_05_kv_mhz_per_v"], 130.0)
        self.assertAlmostEqual(figures["band_05_slope_min_mhz_per_v"], 70.0)
        self.assertAlmostEqual(figures["band_05_slope_mean_mhz_per_v"], 96.25)
        self.assertAlmostEqual(figures["band_05_slope_ratio"], 130 / 96.25)

    def test_falling_step_in_both_orders(self):
        # A fall of 15 MHz from 1.3 to 1.4 V and one of 10 MHz from 0.5 to 0.6 V
        for first, second in ((15e6, 10e6), (10e6, 15e6)):
            table = band_table()
            shift(table, 3, 12, -10e6 - first)
            shift(table, 12, 4, -10e6 - second)
            figures = band_figures(table)
            self.assertAlmostEqual(figures["slope_min_mhz_per_v"], -150.0)
            self.assertAlmostEqual(figures["band_03_slope_min_mhz_per_v"], -first / 0.1e6)
            self.assertAlmostEqual(figures["band_12_slope_min_mhz_per_v"], -second / 0.1e6)
            self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 100.0)
            self.assertAlmostEqual(figures["band_03_kv_mhz_per_v"], 100.0)

    def test_falling_band_in_file_order(self):
        table = band_table()
        table[7] = [Plateau(vtune, 2.5e9 - 150e6 * (vtune - 0.8), 0.8) for vtune in reversed(LEVELS)]
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            figures = band_figures(table)
        self.assertIn("band 0111: mean slope over 0.5 to 1.3 V is not positive", errors.getvalue())
        self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 100.0)
        self.assertAlmostEqual(figures["band_07_kv_mhz_per_v"], -150.0)
        self.assertAlmostEqual(figures["slope_min_mhz_per_v"], -150.0)
        self.assertAlmostEqual(figures["band_07_slope_mean_mhz_per_v"], -150.0)
        self.assertNotIn("band_07_slope_ratio", figures)

    def test_amplitude_in_both_orders(self):
        for first, second in ((0.5, 0.6), (0.6, 0.5)):
            figures = self.figures([(2, 2, "amplitude", first), (9, 5, "amplitude", second)])
            self.assertAlmostEqual(figures["amplitude_min_v"], 0.5)

    def test_reads_end_of_each_plateau(self):
        # Each plateau runs 40 MHz off for its first 20 ns and on plan for its
        # last 12 ns, so only a window at the plateau's end reads the plan.
        length, late = 32e-9, 20e-9
        plan = [(vtune, band_plan(3, vtune)) for vtune in reversed(LEVELS)]

        def state(t, phase):
            j = min(int(t // length), len(plan) - 1)
            vtune, rate = plan[j]
            if t - j * length < late:
                rate += 40e6
            return rate, 0.8, {"vtune_source": vtune, "code3": 0.0}
        path = self.folder / "late.dat"
        write_tank(path, len(plan) * length, state, ["vtune_source", "code3"])

        found = tune_plateaus(path, 0.005, span=11e-9)
        self.assertEqual(len(found), 13)
        for plateau in found:
            self.assertAlmostEqual(plateau.frequency / band_plan(3, plateau.vtune), 1, delta=2e-4)

    def test_short_plateau_fails(self):
        path = self.folder / "short.dat"
        write_plateaus(path, [(0.2, 2.4e9, 0.8), (0.3, 2.41e9, 0.8)], length=9e-9)
        with self.assertRaisesRegex(MeasureError, "shorter than the 11.0 ns window"):
            tune_plateaus(path, 0.005, span=11e-9)

    def test_missing_band_fails(self):
        self.assertFails("post_bands.py", "bands_code00.dat: file missing")

    def test_missing_plateau_fails(self):
        path = self.folder / "bands_code00.dat"
        write_plateaus(path, [(vtune, band_plan(0, vtune), 0.8) for vtune in LEVELS[:-1]])
        with self.assertRaisesRegex(MeasureError, "no plateau at 1.400 V"):
            post_bands.measure(self.folder)

    def test_stray_plateau_fails(self):
        levels = [0.25 if vtune == 0.3 else vtune for vtune in LEVELS]
        write_plateaus(self.folder / "bands_code00.dat", [(vtune, band_plan(0, vtune), 0.8)
                                                          for vtune in levels])
        with self.assertRaisesRegex(MeasureError, "unexpected plateau at 0.250 V"):
            post_bands.measure(self.folder)

    def test_garbled_band_fails(self):
        for code in range(16):
            write_plateaus(self.folder / post_bands.band_file(code),
                           [(vtune, band_plan(code, vtune), 0.8) for vtune in LEVELS])
        path = self.folder / post_bands.band_file(13)
        lines = path.read_text().splitlines()[:-300] + ["simulation interrupted"]
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("post_bands.py", "bands_code13.dat line [0-9]+: 2 fields, 5 expected")

    def test_search_window_needed(self):
        table = {code: [plateau for plateau in plateaus if round(plateau.vtune * 10) % 2 == 0]
                 for code, plateaus in band_table().items()}
        with self.assertRaisesRegex(MeasureError, "band 0000: no plateau at 0.500 V"):
            band_figures(table)

    def test_window_needs_two_plateaus(self):
        table = band_table()
        table[2] = table[2][:2]
        with self.assertRaisesRegex(MeasureError, "band 0010: no two plateaus 0.2 V apart"):
            band_figures(table)


class EndsTest(Folder):

    def write(self, codes=post_ends.CODES):
        for code in codes:
            plateaus = []
            for vtune in LEVELS:
                rate = band_plan(code, vtune)
                if code == 8:
                    rate += 12e6
                if code == 0 and vtune > 1.25:
                    rate -= 16e6
                swing = 1.3 if (code, vtune) == (15, 0.9) else 0.8
                plateaus.append((vtune, rate, swing))
            write_plateaus(self.folder / post_bands.band_file(code, "ends"), plateaus)

    def test_files_to_figures(self):
        self.write()
        result = run_script("post_ends.py", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = figures_of(result.stdout)
        self.assertAlmostEqual(figures["f_low_ghz"], 2.255, delta=5e-4)
        self.assertAlmostEqual(figures["f_high_ghz"], 2.764, delta=5e-4)
        self.assertAlmostEqual(figures["midstep_overlap_mhz"], 105.0, delta=1.0)
        self.assertAlmostEqual(figures["kv_max_mhz_per_v"], 100.0, delta=4.0)
        self.assertAlmostEqual(figures["slope_min_mhz_per_v"], -60.0, delta=8.0)
        self.assertAlmostEqual(figures["band_00_slope_min_mhz_per_v"], -60.0, delta=8.0)
        self.assertAlmostEqual(figures["amplitude_min_v"], 0.8, delta=0.003)
        self.assertAlmostEqual(figures["amplitude_max_v"], 1.3, delta=0.004)
        self.assertAlmostEqual(figures["band_15_fmin_ghz"], 2.255, delta=5e-4)
        self.assertEqual(len(figures), 7 + 4 * 6)
        self.assertNotIn("band_01_fmin_ghz", figures)

    def test_missing_band_fails(self):
        self.write((0, 7, 15))
        self.assertFails("post_ends.py", "ends_code08.dat: file missing")


# ---------------------------------------------------------------------------
# Midstep
# ---------------------------------------------------------------------------
class MidstepTest(Folder):

    def write(self, upper, lower, lower_reversed=False):
        write_plateaus(self.folder / post_midstep.UPPER, [(0.2, upper[0], 0.8), (1.4, upper[1], 0.8)])
        plateaus = [(0.2, lower[0], 0.8), (1.4, lower[1], 0.8)]
        if lower_reversed:
            plateaus.reverse()
        write_plateaus(self.folder / post_midstep.LOWER, plateaus)

    def test_overlap_in_both_plateau_orders(self):
        for lower_reversed in (False, True):
            self.write((2.52e9, 2.64e9), (2.43e9, 2.55e9), lower_reversed)
            figures = dict(post_midstep.measure(self.folder))
            self.assertAlmostEqual(figures["overlap_mhz"], 30.0, delta=1.0)

    def test_gap_is_negative(self):
        self.write((2.52e9, 2.64e9), (2.38e9, 2.50e9))
        result = run_script("post_midstep.py", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures_of(result.stdout)["overlap_mhz"], -20.0, delta=1.0)

    def test_missing_file_fails(self):
        write_plateaus(self.folder / post_midstep.UPPER, [(0.2, 2.52e9, 0.8), (1.4, 2.64e9, 0.8)])
        self.assertFails("post_midstep.py", "midstep_code08.dat: file missing")


# ---------------------------------------------------------------------------
# Wake
# ---------------------------------------------------------------------------
RELEASE = 10e-9


def write_wake(path, amplitude_tau, frequency_step, frequency_tau, swing=0.8, released=True,
               rise=None, again=None):
    """Release at 10 ns; sampled finer than elsewhere, as ngspice does, for per-cycle periods.

    With rise, pd is low before that time, as in a power-down pulse; with again, it rises
    once more at that time.
    """
    def state(t, phase):
        pd = VDD
        if rise is not None and t < rise:
            pd = 0.0
        if released and t > RELEASE:
            pd = max(0.0, VDD * (1 - (t - RELEASE) / 0.2e-9))
        if again is not None and t > again:
            pd = VDD
        after = max(t - RELEASE, 0.0) if released else 0.0
        envelope = swing * (1 - math.exp(-after / amplitude_tau))
        rate = 2.5e9 * (1 + frequency_step * math.exp(-after / frequency_tau))
        return rate, envelope, {"pd": pd}
    write_tank(path, RELEASE + 500e-9, state, ["pd"], points=24, noise=1e-4)


class WakeTest(Folder):

    def test_worst_of_two_in_both_orders(self):
        slow_amplitude = (25e-9, -0.04, 8e-9)
        slow_frequency = (12e-9, 0.04, 15e-9)
        for first, second in ((slow_amplitude, slow_frequency), (slow_frequency, slow_amplitude)):
            write_wake(self.folder / "wake_code00.dat", *first)
            write_wake(self.folder / "wake_code15.dat", *second)
            figures = dict(post_wake.measure(self.folder))
            self.assertAlmostEqual(figures["amplitude_ns"], 25 * math.log(10), delta=0.8)
            self.assertAlmostEqual(figures["frequency_ns"], 15 * math.log(8), delta=0.8)
            fast_frequency = figures["code00_frequency_ns"] if first is slow_amplitude \
                else figures["code15_frequency_ns"]
            self.assertAlmostEqual(fast_frequency, 8 * math.log(8), delta=0.8)

    def test_silent_tank_fails(self):
        write_wake(self.folder / "wake_code00.dat", 12e-9, 0.04, 15e-9)
        write_wake(self.folder / "wake_code15.dat", 12e-9, 0.04, 15e-9, swing=0.0)
        self.assertFails("post_wake.py", "wake_code15.dat: the tank does not oscillate")

    def test_no_release_fails(self):
        write_wake(self.folder / "wake_code00.dat", 12e-9, 0.04, 15e-9, released=False)
        with self.assertRaisesRegex(MeasureError, "pd falls 0 times"):
            post_wake.wake_times(self.folder / "wake_code00.dat")

    def test_missing_file_fails(self):
        write_wake(self.folder / "wake_code00.dat", 12e-9, 0.04, 15e-9)
        self.assertFails("post_wake.py", "wake_code15.dat: file missing")


class WakePulseTest(Folder):
    """A power-down pulse from 6 to 10 ns, read through --file."""

    def run_files(self, *names):
        command = [sys.executable, str(ROOT / "measure" / "post_wake.py"), "--dir", str(self.folder)]
        for name in names:
            command += ["--file", name]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)

    def test_pulse_known_answer(self):
        write_wake(self.folder / "wake_pulse.dat", 12e-9, 0.04, 15e-9, rise=6e-9)
        result = self.run_files("wake_pulse.dat")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = figures_of(result.stdout)
        self.assertEqual(set(figures), {"amplitude_ns", "frequency_ns"})
        self.assertAlmostEqual(figures["amplitude_ns"], 12 * math.log(10), delta=0.8)
        self.assertAlmostEqual(figures["frequency_ns"], 15 * math.log(8), delta=0.8)

    def test_worst_of_files_in_both_orders(self):
        slow_amplitude = (25e-9, -0.04, 8e-9)
        slow_frequency = (12e-9, 0.04, 15e-9)
        for first, second in ((slow_amplitude, slow_frequency), (slow_frequency, slow_amplitude)):
            write_wake(self.folder / "first.dat", *first, rise=6e-9)
            write_wake(self.folder / "second.dat", *second, rise=6e-9)
            figures = dict(post_wake.measure(self.folder, files=["first.dat", "second.dat"]))
            self.assertAlmostEqual(figures["amplitude_ns"], 25 * math.log(10), delta=0.8)
            self.assertAlmostEqual(figures["frequency_ns"], 15 * math.log(8), delta=0.8)

    def test_second_rise_fails(self):
        write_wake(self.folder / "wake_pulse.dat", 12e-9, 0.04, 15e-9, rise=6e-9, again=300e-9)
        result = self.run_files("wake_pulse.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, "pd rises again at 300")

    def test_missing_file_fails(self):
        write_wake(self.folder / "wake_code00.dat", 12e-9, 0.04, 15e-9)
        write_wake(self.folder / "wake_code15.dat", 12e-9, 0.04, 15e-9)
        result = self.run_files("wake_pulse.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, "wake_pulse.dat: file missing")

    def test_garbled_file_fails(self):
        write_wake(self.folder / "wake_pulse.dat", 12e-9, 0.04, 15e-9, rise=6e-9)
        lines = (self.folder / "wake_pulse.dat").read_text().splitlines()
        lines[400] = lines[400].replace("e", "x", 1)
        (self.folder / "wake_pulse.dat").write_text("\n".join(lines) + "\n")
        result = self.run_files("wake_pulse.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, "line 401: not a number")


# ---------------------------------------------------------------------------
# Function
# ---------------------------------------------------------------------------
CODE_LENGTH = 25e-9


def code_rate(code):
    return 2.7e9 - code * 26e6


def write_function(path, faults=(), restart_code=5, powered_down=True):
    """Sixteen codes, power-down and release, with faults from the set in the body."""
    plan = [(code, 0) for code in range(16)] + [(restart_code, 1), (restart_code, 0)]
    if not powered_down:
        plan = plan[:-2]
    decay = 100e-9 if "tank keeps running" in faults else 1.5e-9

    def state(t, phase):
        j = min(int(t // CODE_LENGTH), len(plan) - 1)
        code, pd = plan[j]
        into = t - j * CODE_LENGTH

        # Logic levels, code0 late so that codes pass through short false states
        lagging, _ = plan[min(int(max(t - 0.3e-9, 0.0) // CODE_LENGTH), len(plan) - 1)]
        levels = {f"code{k}": VDD * ((lagging if k == 0 else code) >> k & 1) for k in range(4)}
        levels["pd"] = VDD * pd

        seen = code & 14 | lagging & 1
        rate = code_rate(seen)
        swing = 0.8
        if seen == 9 and not pd and j < 16 and "weak band" in faults:
            swing = 0.15
        if j == len(plan) - 1 and powered_down:
            swing *= 1 - math.exp(-into / 2e-9)
            if "restart off frequency" in faults:
                rate *= 1.02
        if pd:
            swing *= math.exp(-into / decay)

        clock = VDD / 2 * (1 + math.tanh(5 * math.sin(phase)))
        divider_phase = phase / 2
        if seen == 3 and "divider at full rate" in faults:
            divider_phase = phase
        if seen == 6 and "divider slips" in faults:
            divider_phase = phase * 0.475
        divided = VDD / 2 * (1 + math.tanh(5 * math.sin(divider_phase)))
        if seen == 12 and "divider stuck" in faults:
            divided = 0.0
        if pd and "clock runs in power-down" not in faults:
            clock = divided = 0.0
        levels.update(clk=clock, div=divided)
        return rate, swing, levels

    columns = ["code0", "code1", "code2", "code3", "pd", "clk", "div"]
    write_tank(path, len(plan) * CODE_LENGTH, state, columns, noise=1e-4)


class FunctionTest(Folder):

    def measure(self, **options):
        write_function(self.folder / post_function.FILE, **options)
        return dict(post_function.measure(self.folder))

    def test_all_bands_and_powerdown(self):
        figures = self.measure()
        self.assertEqual(figures["bands_running"], 16)
        self.assertEqual(figures["powerdown_ok"], 1)
        for code in (0, 5, 15):
            self.assertAlmostEqual(figures[f"frequency_code_{code:02d}_ghz"], code_rate(code) / 1e9,
                                   delta=5e-4)

    def test_failing_bands(self):
        figures = self.measure(faults={"weak band", "divider at full rate", "divider stuck",
                                       "divider slips"})
        self.assertEqual(figures["bands_running"], 12)
        self.assertEqual(figures["powerdown_ok"], 1)
        self.assertNotIn("frequency_code_09_ghz", figures)

    def test_powerdown_faults(self):
        for fault in ("tank keeps running", "clock runs in power-down", "restart off frequency"):
            with self.subTest(fault=fault):
                figures = self.measure(faults={fault})
                self.assertEqual(figures["powerdown_ok"], 0)
                self.assertEqual(figures["bands_running"], 16)

    def test_missing_powerdown_fails(self):
        write_function(self.folder / post_function.FILE, powered_down=False)
        self.assertFails("post_function.py", "0 power-down segments")

    def test_missing_column_fails(self):
        (self.folder / post_function.FILE).write_text("time v(tankp) v(tankn)\n0 0 0\n1e-12 0 0\n")
        self.assertFails("post_function.py", "header lacks code0")


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------
class NoiseTest(Folder):

    def test_hand_computed_value(self):
        # 1e-22 A^2/Hz x 200^2 Ohm^2 x (2.5 GHz / (2 x 10 x 1 MHz))^2 / 0.5^2 V^2 = 2.5e-13
        value = phase_noise_dbc(10, 0.5, 2.5e9, 1e6, 200, inoise_a2_per_hz=1e-22)
        self.assertAlmostEqual(value, -126.0206, places=4)

    def test_noise_factor_form(self):
        kt = 1.380649e-23 * 300
        leeson = 10 * math.log10(2 * 3 * kt / (0.7 ** 2 / (2 * 200)) * (2.5e9 / (2 * 10 * 1e6)) ** 2)
        value = phase_noise_dbc(10, 0.7, 2.5e9, 1e6, 200, noise_factor=3)
        self.assertAlmostEqual(value, leeson, places=6)
        self.assertAlmostEqual(value, -124.99, delta=0.01)

    def test_slopes(self):
        base = phase_noise_dbc(10, 0.5, 2.5e9, 1e6, 200, inoise_a2_per_hz=1e-22)
        self.assertAlmostEqual(phase_noise_dbc(10, 0.5, 2.5e9, 1e7, 200, inoise_a2_per_hz=1e-22),
                               base - 20, places=6)
        self.assertAlmostEqual(phase_noise_dbc(10, 1.0, 2.5e9, 1e6, 200, inoise_a2_per_hz=1e-22),
                               base - 20 * math.log10(2), places=6)

    def test_bad_arguments_fail(self):
        with self.assertRaises(MeasureError):
            phase_noise_dbc(10, 0.5, 2.5e9, 1e6, 200)
        with self.assertRaises(MeasureError):
            phase_noise_dbc(10, 0.5, 2.5e9, 1e6, 200, inoise_a2_per_hz=1e-22, noise_factor=3)
        with self.assertRaises(MeasureError):
            phase_noise_dbc(10, -0.5, 2.5e9, 1e6, 200, inoise_a2_per_hz=1e-22)

    def test_case_file_from_signoff_dir(self):
        environment = dict(os.environ, SIGNOFF_DIR=str(ROOT / "tests" / "cases"))
        result = run_script("post_noise.py", environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "phase_noise_1mhz_dbc = -126.020600\n")

    def test_garbled_files_fail(self):
        good = (ROOT / "tests" / "cases" / post_noise.FILE).read_text()
        cases = {
            "":                                          "missing",
            good.replace("rp_ohm 200", ""):              "rp_ohm missing",
            good.replace("200", "2OO"):                  "not a number",
            good + "q_tank 12\n":                        "given twice",
            good.replace("f0_hz 2.5e9", "f0_hz = 2.5e9"): "'name value' expected",
            good.replace("0.5", "nan"):                  "amplitude_v is nan",
        }
        for text, pattern in cases.items():
            with self.subTest(text=text):
                (self.folder / post_noise.FILE).write_text(text)
                self.assertFails("post_noise.py", pattern)

    def test_missing_file_fails(self):
        self.assertFails("post_noise.py", "noise.txt: file missing")


if __name__ == "__main__":
    unittest.main()
