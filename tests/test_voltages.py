# ---------------------------------------------------------------------------
# test_voltages.py  Known answers for the device-voltage measurement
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

from measure import post_voltages
from measure.post_voltages import Device, MeasureError

LISTING = ROOT / "tests" / "cases" / "voltages_listing.txt"
VDD     = 1.8
POINTS  = 40
CYCLES  = 3
PERIOD  = 0.4e-9

# Every node of the listing's macro devices at a quiet level
QUIET = {
    "vdd":          VDD,
    "xvco.xbuffer.out":  0.9,
    "xvco.xbuffer.in":   0.9,
    "xvco.xcore.drain":  0.9,
    "xvco.xcore.gate":   0.9,
    "xvco.xcore.well":   VDD,
    "xvco.xcore.level":  0.9,
    "xvco.xbias.high":   0.9,
    "xvco.xbias.anode":  0.0,
}


def sine(level, swing):
    return lambda phase: level + swing * math.sin(phase)


def write_window(path, swings, drop=None):
    """One window of node waveforms; swings maps a node to a function of phase."""
    names = [name for name in QUIET if name != drop]
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    for k in range(CYCLES * POINTS + 1):
        phase = 2 * math.pi * k / POINTS
        values = [swings.get(name, lambda _: QUIET[name])(phase) for name in names]
        lines.append(" ".join(f"{value:.12e}" for value in [k * PERIOD / POINTS] + values))
    path.write_text("\n".join(lines) + "\n")


class Folder(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        shutil.copy(LISTING, self.folder / post_voltages.LISTING)

    def write(self, loud=None, window=0, drop=None):
        """All four windows quiet, but one with the swings in loud."""
        for index, (name, _) in enumerate(post_voltages.WINDOWS):
            write_window(self.folder / name, loud if index == window and loud else {}, drop)

    def measure(self):
        terminal, forward = post_voltages.measure(self.folder)
        return terminal[0], forward[0]

    def run_script(self, *options):
        return subprocess.run([sys.executable, str(ROOT / "measure" / "post_voltages.py"),
                               "--dir", str(self.folder), *options],
                              capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
class KnownAnswerTest(Folder):

    def test_opposed_gate_and_drain(self):
        # Gate 0.9 + 1.0 sin, drain 0.9 - 1.1 sin on a grounded NMOS: the
        # drain-gate pair reaches 2.1 V and the drain falls 0.2 V below bulk.
        self.write({"xvco.xbuffer.in": sine(0.9, 1.0), "xvco.xbuffer.out": sine(0.9, -1.1)}, window=1)
        terminal, forward = self.measure()
        self.assertAlmostEqual(terminal.value, 2.1, delta=1e-9)
        self.assertEqual((terminal.device, terminal.terminals), ("xvco.xbuffer.xmn", "d-g"))
        self.assertEqual(terminal.window, post_voltages.WINDOWS[1][1])
        self.assertAlmostEqual(terminal.time, 0.25 * PERIOD, delta=1e-15)
        self.assertAlmostEqual(forward.value, 0.2, delta=1e-9)
        self.assertEqual((forward.device, forward.terminals), ("xvco.xbuffer.xmn", "b-d"))

    def test_figures_printed(self):
        self.write({"xvco.xbuffer.in": sine(0.9, 1.0), "xvco.xbuffer.out": sine(0.9, -1.1)}, window=2)
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[:2], ["terminal_max_v = 2.100000", "forward_max_v = 0.200000"])
        self.assertIn("xvco.xbuffer.xmn d-g 2.100 V, code 1111, VTUNE 0.2 V", result.stdout)

    def test_quiet_circuit(self):
        self.write()
        terminal, forward = self.measure()
        self.assertAlmostEqual(terminal.value, 0.9, delta=1e-9)
        self.assertAlmostEqual(forward.value, 0.0, delta=1e-9)

    def test_saved_nodes_are_the_macro_terminals(self):
        result = self.run_script("--save-list")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), sorted(QUIET))


# ---------------------------------------------------------------------------
# Worst case in both orders
# ---------------------------------------------------------------------------
class OrderTest(Folder):

    def test_nmos_worse(self):
        self.write({"xvco.xbuffer.in": sine(0.9, 1.0), "xvco.xbuffer.out": sine(0.9, -1.0),
                    "xvco.xcore.gate": sine(0.9, 0.8), "xvco.xcore.drain": sine(0.9, -0.8)}, window=0)
        terminal, _ = self.measure()
        self.assertEqual(terminal.device, "xvco.xbuffer.xmn")
        self.assertAlmostEqual(terminal.value, 2.0, delta=1e-9)

    def test_pmos_worse(self):
        self.write({"xvco.xbuffer.in": sine(0.9, 0.8), "xvco.xbuffer.out": sine(0.9, -0.8),
                    "xvco.xcore.gate": sine(0.9, 1.0), "xvco.xcore.drain": sine(0.9, -1.0)}, window=3)
        terminal, _ = self.measure()
        self.assertEqual((terminal.device, terminal.terminals), ("xvco.xcore.xmp", "d-g"))
        self.assertAlmostEqual(terminal.value, 2.0, delta=1e-9)
        self.assertEqual(terminal.window, post_voltages.WINDOWS[3][1])

    def test_ranking_descends(self):
        self.write({"xvco.xbuffer.in": sine(0.9, 0.8), "xvco.xcore.gate": sine(0.9, 1.0)})
        terminal, _ = post_voltages.measure(self.folder)
        self.assertEqual([finding.device for finding in terminal][:2], ["xvco.xcore.xmp", "xvco.xbuffer.xmn"])
        self.assertAlmostEqual(terminal[0].value, 1.9, delta=1e-9)
        self.assertAlmostEqual(terminal[1].value, 1.7, delta=1e-9)


# ---------------------------------------------------------------------------
# Junction signs
# ---------------------------------------------------------------------------
class JunctionTest(Folder):

    def test_nmos_drain_below_bulk(self):
        self.write({"xvco.xbuffer.out": sine(0.9, -1.15)})
        _, forward = self.measure()
        self.assertEqual((forward.device, forward.terminals), ("xvco.xbuffer.xmn", "b-d"))
        self.assertAlmostEqual(forward.value, 0.25, delta=1e-9)

    def test_nmos_drain_above_bulk_is_reverse(self):
        self.write({"xvco.xbuffer.out": sine(1.4, 0.5)})
        _, forward = self.measure()
        self.assertAlmostEqual(forward.value, 0.0, delta=1e-9)

    def test_pmos_drain_above_well(self):
        self.write({"xvco.xcore.drain": sine(0.9, 1.1)})
        _, forward = self.measure()
        self.assertEqual((forward.device, forward.terminals), ("xvco.xcore.xmp", "d-b"))
        self.assertAlmostEqual(forward.value, 0.2, delta=1e-9)

    def test_pmos_drain_below_well_is_reverse(self):
        self.write({"xvco.xcore.drain": sine(0.4, 0.4)})
        _, forward = self.measure()
        self.assertAlmostEqual(forward.value, 0.0, delta=1e-9)

    def test_well_below_substrate(self):
        # Source, drain and well of the slice dip to -0.15 V together.
        self.write({"xvco.xcore.level": sine(0.8, 0.95)})
        _, forward = self.measure()
        self.assertEqual((forward.device, forward.terminals), ("xvco.xcore.xvar", "substrate-well"))
        self.assertAlmostEqual(forward.value, 0.15, delta=1e-9)

    def test_diode_forward(self):
        self.write({"xvco.xbias.anode": sine(1.8, 0.28)})
        _, forward = self.measure()
        self.assertEqual((forward.device, forward.terminals), ("xvco.xbias.xd.d1", "a-c"))
        self.assertAlmostEqual(forward.value, 0.28, delta=1e-9)

    def test_junction_terminals(self):
        nmos = Device("n", "nmos", True, {"d": "d", "g": "g", "s": "s", "b": "b"})
        pmos = Device("p", "pmos", True, {"d": "d", "g": "g", "s": "s", "b": "b"})
        self.assertEqual(nmos.junctions(), [("b-d", "b", "d"), ("b-s", "b", "s")])
        self.assertEqual(pmos.junctions(), [("d-b", "d", "b"), ("s-b", "s", "b"),
                                            ("substrate-well", "0", "b")])


# ---------------------------------------------------------------------------
# Device selection
# ---------------------------------------------------------------------------
class SelectionTest(Folder):

    def test_listing(self):
        devices = {device.name: device for device in post_voltages.read_listing(LISTING)}
        self.assertEqual(sorted(devices), ["xvco.xbias.xd.d1", "xvco.xbias.xmhv", "xvco.xbuffer.xmn",
                                           "xvco.xcore.xmp", "xvco.xcore.xvar"])
        self.assertEqual([devices[name].kind for name in sorted(devices)],
                         ["diode", "nmos", "nmos", "pmos", "pmos"])
        self.assertEqual([devices[name].rated for name in sorted(devices)], [False, False, True, True, True])
        self.assertEqual(devices["xvco.xcore.xmp"].nodes,
                         {"d": "xvco.xcore.drain", "g": "xvco.xcore.gate", "s": "vdd", "b": "xvco.xcore.well"})

    def test_high_voltage_device_judged_only_for_junctions(self):
        self.write({"xvco.xbias.high": sine(0.9, 2.5)})
        terminal, forward = self.measure()
        self.assertAlmostEqual(terminal.value, 0.9, delta=1e-9)
        self.assertEqual((forward.device, forward.terminals), ("xvco.xbias.xmhv", "b-d"))
        self.assertAlmostEqual(forward.value, 1.6, delta=1e-9)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------
class FailureTest(Folder):

    def assertFails(self, pattern, *options):
        result = self.run_script(*options)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, pattern)

    def test_missing_listing(self):
        self.write()
        (self.folder / post_voltages.LISTING).unlink()
        self.assertFails("voltages_listing.txt: file missing")
        self.assertFails("file missing", "--save-list")

    def test_listing_without_macro(self):
        self.write()
        (self.folder / post_voltages.LISTING).write_text("Error: no circuit loaded\n")
        self.assertFails("no MOS device under xvco")

    def test_unknown_polarity(self):
        self.write()
        listing = self.folder / post_voltages.LISTING
        listing.write_text(listing.read_text() + "    14 : m.xvco.x1 a b c d xvco.x1:zz_model l=1\n")
        self.assertFails("cannot tell NMOS from PMOS")

    def test_short_mos_line(self):
        self.write()
        listing = self.folder / post_voltages.LISTING
        listing.write_text(listing.read_text() + "    14 : m.xvco.x2.msky130_fd_pr__nfet_01v8 a b\n")
        self.assertFails("four nodes and a model expected")

    def test_missing_window(self):
        self.write()
        (self.folder / post_voltages.WINDOWS[2][0]).unlink()
        self.assertFails("voltages_code15_low.dat: file missing")

    def test_missing_node(self):
        self.write(drop="xvco.xcore.well")
        self.assertFails("lacks xvco.xcore.well")

    def test_garbled_window(self):
        self.write()
        path = self.folder / post_voltages.WINDOWS[1][0]
        path.write_text(path.read_text().replace("e-01", "e-O1", 1))
        self.assertFails("not a number")


if __name__ == "__main__":
    unittest.main()
