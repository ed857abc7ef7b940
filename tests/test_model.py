# ---------------------------------------------------------------------------
# test_model.py  Known answers for the VCO model and its characterisation
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import characterize
import model_bench
from measure.waveform import MeasureError

CASES = ROOT / "tests" / "cases"
GOOD  = CASES / "model_good.param"

# Load of the ideal-tank case: 1 pF and 2 kOhm from tank node to tank node
LOAD_C = 1e-12
LOAD_R = 2e3

IDEAL_DECK = """* ideal tank load under the model's drive sources
.include corner.spice
.include stimulus.spice
cload   tankp tankn {capacitance}
rload   tankp tankn {resistance}
rcommon cm 0 1meg
vdd     vdd 0 1.8
rsupply vdd 0 1k
vibias  reference 0 0
rbias   vdd reference 36k
.control
set wr_singlescale
set wr_vecnames
tran $&step $&window_stop $&window_start $&step
wrdata drive.dat v(tankp) v(tankn) i(bp) i(vdd) i(vibias)
.endc
.end
"""


def synthetic_wave(path, frequency, amplitude, capacitance, conductance, swap=False, samples=97):
    """A drive.dat of a linear load under a sine over 12 cycles, sampled unevenly."""
    omega = 2 * math.pi * frequency
    start, stop = 20e-9, 20e-9 + 12 / frequency
    times = [start + (stop - start) * (k + 0.3 * math.sin(k) / 1.3) / (12 * samples)
             for k in range(12 * samples)] + [stop]
    sign = 1 if swap else -1
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn) i(bp) i(vdd) i(vibias)\n")
        for moment in times:
            voltage = amplitude * math.sin(omega * moment)
            current = conductance * voltage + capacitance * amplitude * omega * math.cos(omega * moment)
            row = (moment, 0.9 + voltage / 2, 0.9 - voltage / 2, sign * current, -5e-3, 5e-5)
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def settling_trace(settling_time, first_share, stop=300e-9, release=2e-9, spacing=2.9e-9):
    """Window centres and capacitances of an exponential approach to 2 pF.

    first_share is the offset at the release, and the time constant puts the
    last exit from the 1% band at settling_time after the release.
    """
    constant = settling_time / math.log(abs(first_share) / 0.01)
    times, capacitances = [], []
    moment = release + spacing / 2
    while moment <= stop:
        times.append(moment)
        capacitances.append(2e-12 * (1 + first_share * math.exp(-(moment - release) / constant)))
        moment += spacing
    return times, capacitances


def settling_wave(path, frequency, amplitude, capacitance, stop, step=6e-12):
    """A drive.dat of a time-varying capacitance(t) under a sine with 5% third harmonic."""
    omega = 2 * math.pi * frequency
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn) i(bp)\n")
        for k in range(int(round(stop / step)) + 1):
            moment = k * step
            voltage = amplitude * (math.sin(omega * moment) + 0.05 * math.sin(3 * omega * moment))
            slope = amplitude * omega * (math.cos(omega * moment) + 0.15 * math.cos(3 * omega * moment))
            change = (capacitance(moment + 1e-13) - capacitance(moment - 1e-13)) / 2e-13
            current = capacitance(moment) * slope + change * voltage
            row = (moment, 0.9 + voltage / 2, 0.9 - voltage / 2, -current)
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_model(parameter_file, plusargs=()):
    folder = Path(tempfile.mkdtemp(prefix="model_"))
    try:
        image = folder / "model_tb.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model_bench.MODEL_TB),
                                   str(model_bench.MODEL)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise AssertionError(compiled.stderr)
        ran = subprocess.run(["vvp", "-n", str(image), f"+vco_parameters={parameter_file}"] + list(plusargs),
                             cwd=folder, capture_output=True, text=True)
        return ran.returncode, ran.stdout + ran.stderr
    finally:
        shutil.rmtree(folder)


def edited(old, new):
    """A copy of the good parameter file with one piece of text replaced."""
    handle = tempfile.NamedTemporaryFile("w", suffix=".param", delete=False)
    handle.write(GOOD.read_text().replace(old, new))
    handle.close()
    return Path(handle.name)


# ---------------------------------------------------------------------------
# Capacitance from the fundamental reactive current
# ---------------------------------------------------------------------------
class FundamentalTest(unittest.TestCase):
    def test_synthetic_load(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drive.dat"
            synthetic_wave(path, 2.5e9, 1.2, 1.6e-12, -2.5e-3)
            response = characterize.drive_response(path, 2.5e9)
        omega = 2 * math.pi * 2.5e9
        self.assertAlmostEqual(response.currents[1].imag / (omega * 1.2) / 1.6e-12, 1, delta=2e-3)
        self.assertAlmostEqual(response.currents[1].real / 1.2 / -2.5e-3, 1, delta=5e-3)
        self.assertAlmostEqual(response.voltages[1].real, 1.2, delta=2e-3)
        self.assertLess(abs(response.currents[3]), 1e-3 * abs(response.currents[1]))
        self.assertAlmostEqual(response.supply_current, 5.05e-3, delta=1e-9)

    def test_swapped_current_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drive.dat"
            synthetic_wave(path, 2.5e9, 1.2, 1.6e-12, -2.5e-3, swap=True)
            response = characterize.drive_response(path, 2.5e9)
        drive = characterize.Drive(2.5e9, 1.2)
        with self.assertRaises(MeasureError):
            characterize.balance_step(response, None, drive, 2e-9, 3.14, (5e-3, 4e-13))

    def test_ideal_capacitor_in_ngspice(self):
        """1 pF and 2 kOhm across the tank read back through the drive sources."""
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        drive = characterize.Drive(2.5e9, 1.0, {3: 0.05 - 0.02j})
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "ideal.sp"
            deck.write_text(IDEAL_DECK.format(capacitance=LOAD_C, resistance=LOAD_R))
            path = characterize.run_deck(Path(folder) / "run", deck, "* no models\n",
                                         characterize.drive_stimulus("0000", 0.9, drive, 4e-9), "drive.dat")
            response = characterize.drive_response(path, drive.frequency)
        omega = 2 * math.pi * drive.frequency
        self.assertAlmostEqual(response.currents[1].imag / omega / LOAD_C, 1, delta=3e-3)
        self.assertAlmostEqual(response.currents[1].real * LOAD_R, 1, delta=1e-2)
        third = response.currents[3] / (1 / LOAD_R + 3j * omega * LOAD_C) / (0.05 - 0.02j)
        self.assertAlmostEqual(abs(third), 1, delta=1e-2)

    def test_window_too_short(self):
        with self.assertRaises(MeasureError):
            characterize.phasor([0, 1e-10, 2e-10], [0, 1, 0], 2.5e9)


# ---------------------------------------------------------------------------
# Tank, coil and start-up
# ---------------------------------------------------------------------------
class TankTest(unittest.TestCase):
    def test_frequency_with_coil_loss(self):
        inductance, resistance, capacitance = 2e-9, 3.14, 1.6e-12
        expected = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
        self.assertAlmostEqual(characterize.tank_frequency(inductance, resistance, capacitance), expected)
        self.assertLess(expected, 1 / (2 * math.pi * math.sqrt(inductance * capacitance)))

    def test_balance_step_finds_the_coil_loss(self):
        """A load whose G rises with amplitude balances where G = -G_coil."""
        omega = 2 * math.pi * 2.8e9
        loss = characterize.coil_admittance(2e-9, 3.14, omega).real
        slope = 6e-3
        balanced = 1.3
        amplitude = 1.2
        conductance = -loss + slope * (amplitude - balanced)
        response = characterize.Response({1: complex(conductance * amplitude, omega * 1.6e-12 * amplitude),
                                          3: 0j, 5: 0j, 7: 0j}, {}, 0.0)
        drive, capacitance, _, _ = characterize.balance_step(
            response, None, characterize.Drive(2.8e9, amplitude), 2e-9, 3.14, (slope, 0.0))
        self.assertAlmostEqual(drive.amplitude, balanced, places=9)
        self.assertAlmostEqual(capacitance, 1.6e-12, delta=1e-18)

    def test_coil_of_the_project(self):
        inductance, resistance = characterize.coil(characterize.COIL, 85)
        self.assertAlmostEqual(inductance, 2e-9)
        self.assertAlmostEqual(resistance, 3.14 * (1 + 3.9e-3 * 58), places=6)

    def test_garbled_coil_fails(self):
        for text in (".subckt vco_coil a b\nl1 a m 2n\nr1 m x 3\n.ends\n",
                     ".subckt vco_coil a b\nl1 a b x2n\n.ends\n",
                     ".subckt other a b\nl1 a b 2n\n.ends\n"):
            with tempfile.NamedTemporaryFile("w", suffix=".spice") as handle:
                handle.write(text)
                handle.flush()
                with self.assertRaises(MeasureError):
                    characterize.coil(handle.name, 27)

    def test_startup_time_of_a_logistic_envelope(self):
        """G falling linearly to -G_coil at 1 V gives dA/dt = r A (1 - A), a logistic curve."""
        capacitance, loss, temp = 2e-12, 2.5e-3, 27
        start = math.sqrt(2 * characterize.BOLTZMANN * (temp + characterize.KELVIN) / capacitance)
        rate = loss / capacitance
        expected = math.log(0.9 / 0.1 * (1 - start) / start) / rate
        found = characterize.startup_time([(1e-12, -3 * loss)], 1.0, capacitance, loss, temp)
        self.assertAlmostEqual(found / expected, 1, delta=1e-2)

    def test_core_that_cannot_start_fails(self):
        with self.assertRaises(MeasureError):
            characterize.startup_time([(0.01, -1e-3)], 1.0, 2e-12, 2.5e-3, 27)


# ---------------------------------------------------------------------------
# Frequency settling at wake-up
# ---------------------------------------------------------------------------
class SettlingTest(unittest.TestCase):
    def test_known_settling_time(self):
        for settling, first_share in ((21.5e-9, 0.06), (48e-9, -0.3)):
            with self.subTest(settling=settling):
                times, capacitances = settling_trace(settling, first_share)
                found = characterize.capacitance_settling(times, capacitances, 2e-9)
                self.assertAlmostEqual(found / settling, 1, delta=0.02)

    def test_trace_inside_the_band_settles_at_release(self):
        times, _ = settling_trace(20e-9, 0.05)
        capacitances = [2e-12 * (1 + 0.008 * math.exp(-(moment - 2e-9) / 10e-9)) for moment in times]
        self.assertEqual(characterize.capacitance_settling(times, capacitances, 2e-9), 0.0)

    def test_windows_of_a_synthetic_wave(self):
        """8 ns time constant from 5% above 2 pF: out of the 1% band until 8 ln 5 = 12.9 ns."""
        def capacitance(moment):
            return 2e-12 * (1 + 0.05 * math.exp(-max(moment - 2e-9, 0) / 8e-9))

        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drive.dat"
            settling_wave(path, 2.5e9, 1.2, capacitance, 80e-9)
            times, capacitances = characterize.capacitance_trace(path, 2.5e9, 2e-9)
        self.assertAlmostEqual(capacitances[-1] / 2e-12, 1, delta=1e-3)
        found = characterize.capacitance_settling(times, capacitances, 2e-9)
        self.assertAlmostEqual(found / (8e-9 * math.log(5)), 1, delta=0.03)

    def test_unsettled_or_garbled_trace_fails(self):
        slow_times, slow = settling_trace(400e-9, 0.1)
        wobble_times = [2e-9 + 1.45e-9 + k * 2.9e-9 for k in range(50)]
        wobble = [2e-12 * (1 + 0.02 * math.sin(2 * math.pi * moment / 9e-9)) for moment in wobble_times]
        good_times, good = settling_trace(20e-9, 0.05)

        # Excursions in both halves of the final span, sized so that the halves
        # keep equal means and only the band catches them
        late = list(good)
        late[-2] *= 1.04
        late[-6] *= 1.03
        cases = {
            "late excursion": (good_times, late),
            "still drifting": (slow_times, slow),
            "wobbling by 2%": (wobble_times, wobble),
            "too short": (good_times[:6], good[:6]),
            "not finite": (good_times, good[:10] + [math.nan] + good[11:]),
            "negative": (good_times, good[:10] + [-good[10]] + good[11:]),
            "times out of order": (good_times[:10] + [good_times[9]] + good_times[11:], good),
            "lengths differ": (good_times, good[:-1]),
        }
        for name, (times, capacitances) in cases.items():
            with self.subTest(case=name), self.assertRaises(MeasureError):
                characterize.capacitance_settling(times, capacitances, 2e-9)

    def test_trace_without_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drive.dat"
            path.write_text(" time v(tankp) v(tankn)\n0 0.9 0.9\n1e-9 1.0 0.8\n2e-9 0.9 0.9\n")
            with self.assertRaises(MeasureError):
                characterize.capacitance_trace(path, 2.5e9, 0)

    def test_wake_delay_in_either_order(self):
        startups = {"0000": 2.7e-9, "1111": 4.1e-9}
        for settlings, expected in (({"0000": 47.6e-9, "1111": 29.1e-9}, 47.6e-9),
                                    ({"0000": 5.0e-9, "1111": 9.0e-9}, 13.0e-9 + 4.1e-9)):
            for order in (list(settlings), list(reversed(settlings))):
                with self.subTest(settlings=settlings, order=order):
                    delay = characterize.wake_delay(
                        13.0e-9, dict((code, startups[code]) for code in reversed(order)),
                        dict((code, settlings[code]) for code in order))
                    self.assertAlmostEqual(delay, expected, delta=1e-15)
        with self.assertRaises(MeasureError):
            characterize.wake_delay(13.0e-9, startups, {})


# ---------------------------------------------------------------------------
# Parameter set and file
# ---------------------------------------------------------------------------
class ParameterTest(unittest.TestCase):
    def balance(self, code, vtune, capacitance):
        return characterize.Balance(code, vtune, characterize.Drive(2.5e9, 1.0, {3: 0j}), capacitance,
                                    0.0, 0.0, (1.0, 0.0), [])

    def test_steps_and_tables(self):
        mid, grid = 0.9, [0.5, 0.9, 1.3]
        unit = 50e-15
        solved = {("0000", mid): self.balance("0000", mid, 1.5e-12)}
        for bit, code in enumerate(characterize.STEP_CODES):
            solved[(code, mid)] = self.balance(code, mid, 1.5e-12 + unit * 2 ** bit)
        bank = {0.5: 40e-15, 0.9: 0.0, 1.3: -30e-15}
        swept = {}
        for code, share in (("0000", 1.0), ("1000", 1.5), ("0100", 1.25)):
            for vtune in grid:
                swept[(code, vtune)] = self.balance(code, vtune, 2e-12 + share * bank[vtune])
        parameters, tables = characterize.parameters_from(solved, swept, mid, grid)
        for bit in range(4):
            self.assertAlmostEqual(parameters[f"c_step{bit}_f"], unit * 2 ** bit, delta=1e-21)
        for (_, value), expected in zip(tables["varactor_a"], (40e-15, 0.0, -30e-15)):
            self.assertAlmostEqual(value, expected, delta=1e-21)
        for bank_name, share in (("varactor_b", 0.5), ("varactor_c", 0.25)):
            for (vtune, value), expected in zip(tables[bank_name], (40e-15, 0.0, -30e-15)):
                self.assertAlmostEqual(value, share * expected, delta=1e-21)

    def test_missing_step_code_fails(self):
        solved = {("0000", 0.9): self.balance("0000", 0.9, 1.5e-12)}
        with self.assertRaises(MeasureError):
            characterize.parameters_from(solved, {}, 0.9, [0.9])

    def test_file_round_trip(self):
        scalars, tables = characterize.read_parameters(GOOD)
        text = characterize.format_parameters(scalars, tables, ["test"])
        with tempfile.NamedTemporaryFile("w", suffix=".param") as handle:
            handle.write(text)
            handle.flush()
            again, tables_again = characterize.read_parameters(handle.name)
        self.assertEqual(set(again), set(characterize.SCALARS))
        for name in scalars:
            self.assertAlmostEqual(again[name] / scalars[name], 1, places=6)
        self.assertEqual(len(tables_again["varactor_a"]), len(tables["varactor_a"]))

    def test_garbled_files_fail_in_the_reader(self):
        for path in (CASES / "model_missing.param", CASES / "model_garbled.param",
                     CASES / "model_unknown.param", CASES / "model_empty_table.param",
                     CASES / "no_such_file.param"):
            with self.subTest(path=path.name), self.assertRaises(MeasureError):
                characterize.read_parameters(path)

    def test_builder_without_a_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = characterize.main(["--corner", "tt", "--vdd", "1.8", "--temp", "27",
                                        "--header", str(Path(folder) / "missing.spice"),
                                        "--netlist", str(Path(folder) / "missing.spice"),
                                        "--dir", folder, "--out", str(Path(folder) / "out.param")])
            self.assertEqual(status, 1)
            self.assertFalse((Path(folder) / "out.param").exists())


# ---------------------------------------------------------------------------
# SystemVerilog model
# ---------------------------------------------------------------------------
class ModelTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None:
            raise AssertionError("iverilog is not installed")

    def test_frequencies_follow_the_equation(self):
        status, text = run_model(GOOD, ["+vdd=1.8"])
        self.assertEqual(status, 0, text)
        model = model_bench.parse_model_log(text)
        scalars, tables = characterize.read_parameters(GOOD)
        mid = {name: dict(rows)[0.9] for name, rows in tables.items()}
        for code, frequency in model.items():
            bits = [int(character) for character in reversed(code)]
            capacitance = scalars["c_fixed_f"] + mid["varactor_a"]
            capacitance += sum(scalars[f"c_step{bit}_f"] for bit in range(4) if bits[bit])
            capacitance += bits[3] * mid["varactor_b"] + bits[2] * mid["varactor_c"]
            expected = characterize.tank_frequency(scalars["inductance_h"], scalars["resistance_ohm"],
                                                   capacitance)
            self.assertAlmostEqual(frequency / expected, 1, delta=1e-9, msg=code)
        self.assertGreater(model["0000"], model["0001"])
        self.assertGreater(model["0111"], model["1000"])

    def test_vtune_interpolated_and_clamped(self):
        scalars, tables = characterize.read_parameters(GOOD)

        def expected(vtune):
            capacitance = scalars["c_fixed_f"]
            rows = tables["varactor_a"]
            if vtune >= rows[-1][0]:
                capacitance += rows[-1][1]
            else:
                (v0, c0), (v1, c1) = [(a, b) for a, b in zip(rows, rows[1:]) if a[0] <= vtune < b[0]][0]
                capacitance += c0 + (c1 - c0) * (vtune - v0) / (v1 - v0)
            return characterize.tank_frequency(scalars["inductance_h"], scalars["resistance_ohm"],
                                               capacitance)

        for vdd, vtune in ((1.9, 0.95), (1.62, 0.81), (3.2, 1.6)):
            with self.subTest(vtune=vtune):
                status, text = run_model(GOOD, [f"+vdd={vdd}"])
                self.assertEqual(status, 0, text)
                self.assertAlmostEqual(model_bench.parse_model_log(text)["0000"] / expected(vtune), 1,
                                       delta=1e-9)

    def test_wake_and_currents(self):
        status, text = run_model(GOOD, ["+vdd=1.8"])
        self.assertEqual(status, 0, text)
        values = dict(line.split()[:2] for line in text.splitlines()
                      if line.split() and line.split()[0] in ("wake_ps", "powerdown_current_a",
                                                              "running_current_a"))
        self.assertAlmostEqual(float(values["powerdown_current_a"]), 3e-7)
        self.assertAlmostEqual(float(values["running_current_a"]), 5e-3)
        # wake_delay_s is 50 ns; the first rising edge follows within half a period
        self.assertGreater(float(values["wake_ps"]), 50000.0)
        self.assertLess(float(values["wake_ps"]), 50400.0)

    def test_garbled_files_stop_the_model(self):
        cases = {
            "model_missing.param": "has no c_step1_f",
            "model_garbled.param": "is not a number",
            "model_unknown.param": "unknown entry",
            "model_empty_table.param": "empty varactor_c table",
            "no_such_file.param": "cannot open",
        }
        for name, message in cases.items():
            with self.subTest(case=name):
                status, text = run_model(CASES / name)
                self.assertNotEqual(status, 0)
                self.assertIn("FATAL", text)
                self.assertIn(message, text)

    def test_falling_vtune_table_stops_the_model(self):
        path = edited("varactor_a            1.300", "varactor_a            0.850")
        try:
            status, text = run_model(path)
        finally:
            path.unlink()
        self.assertNotEqual(status, 0)
        self.assertIn("does not rise", text)

    def test_model_run_failure_is_a_bench_error(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model_bench.model_frequencies(CASES / "model_garbled.param", 1.8, folder)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
class ComparisonTest(unittest.TestCase):
    def test_largest_error_in_either_order(self):
        transistors = {"0000": 2.8e9, "0101": 2.6e9, "1010": 2.4e9, "1111": 2.3e9}
        model = {"0000": 2.8e9 * 1.002, "0101": 2.6e9 * 0.993, "1010": 2.4e9 * 1.004, "1111": 2.3e9}
        for order in (list(transistors), list(reversed(transistors))):
            errors = model_bench.errors_pct(model, {code: transistors[code] for code in order})
            code, worst = model_bench.largest_error(errors)
            self.assertEqual(code, "0101")
            self.assertAlmostEqual(worst, 0.7, places=9)

    def test_positive_error_wins_when_larger(self):
        errors = {"0000": -0.3, "1111": 0.5}
        self.assertEqual(model_bench.largest_error(errors), ("1111", 0.5))
        self.assertEqual(model_bench.largest_error(dict(reversed(list(errors.items())))), ("1111", 0.5))

    def test_missing_model_code_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.errors_pct({"0000": 2.8e9}, {"0000": 2.8e9, "1111": 2.3e9})
        with self.assertRaises(MeasureError):
            model_bench.largest_error({})

    def test_garbled_model_log_fails(self):
        good = "\n".join(f"code {value:04b} frequency_hz 2.5e9 clock_hz 2.5e9" for value in range(16))
        self.assertEqual(len(model_bench.parse_model_log(good)), 16)
        for text in (good.replace("code 0011 frequency_hz 2.5e9", "code 0011 frequency_hz 2.5x9"),
                     good.replace("clock_hz 2.5e9\ncode 0100", "clock_hz 2.6e9\ncode 0100"),
                     "\n".join(good.splitlines()[:15])):
            with self.assertRaises(MeasureError):
                model_bench.parse_model_log(text)


if __name__ == "__main__":
    unittest.main()
