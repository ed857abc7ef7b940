# ---------------------------------------------------------------------------
# test_merge_fingers.py  Known merges of extracted MOS fingers
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers


def merged_lines(case):
    text, _, _ = merge_fingers.merge((CASES / case).read_text())
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def devices(lines):
    """Instance lines by name, as nodes, model and numeric parameters."""
    found = {}
    for tokens in lines:
        if tokens[0].startswith("X"):
            first = next(index for index, token in enumerate(tokens) if "=" in token)
            values = {name: float(value) for name, value in (token.split("=") for token in tokens[first:])}
            found[tokens[0]] = (tokens[1:first - 1], tokens[first - 1], values)
    return found


def capacitors(lines):
    return {tokens[0]: (set(tokens[1:3]), float(tokens[3])) for tokens in lines if tokens[0].startswith("C")}


def run(*arguments):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
        code = merge_fingers.main([str(argument) for argument in arguments])
    return code, errors.getvalue()


class Merge(unittest.TestCase):
    def test_swapped_finger(self):
        found = devices(merged_lines("merge_swapped.spice"))
        self.assertEqual(list(found), ["X0"])
        nodes, model, values = found["X0"]
        self.assertEqual(nodes, ["out", "gate", "vss", "vss"])
        self.assertEqual(model, "sky130_fd_pr__nfet_01v8")
        self.assertAlmostEqual(values["w"], 10)
        self.assertAlmostEqual(values["l"], 0.15)
        self.assertEqual(values["nf"], 2)

        # the second finger's source junction is on out, the merged drain
        self.assertAlmostEqual(values["ad"], 9)
        self.assertAlmostEqual(values["as"], 6)
        self.assertAlmostEqual(values["pd"], 90)
        self.assertAlmostEqual(values["ps"], 60)

    def test_majority_orientation(self):
        found = devices(merged_lines("merge_passives.spice"))
        nodes, model, values = found["X0"]
        self.assertEqual(nodes, ["tankp", "tankn", "tail", "vss"])
        self.assertAlmostEqual(values["w"], 20)
        self.assertEqual(values["nf"], 4)
        self.assertAlmostEqual(values["ad"], 1.9)
        self.assertAlmostEqual(values["as"], 2.0)
        self.assertAlmostEqual(values["pd"], 15.4)
        self.assertAlmostEqual(values["ps"], 15.5)

    def test_kept_apart(self):
        found = devices(merged_lines("merge_apart.spice"))
        self.assertEqual(sorted(found), ["X0", "X1", "X2", "X3", "X4", "X5"])
        for nodes, model, values in found.values():
            self.assertEqual(values["nf"], 1)
        self.assertEqual(found["X1"][0][1], "other")
        self.assertAlmostEqual(found["X2"][2]["l"], 0.5)
        self.assertAlmostEqual(found["X3"][2]["w"], 3)

    def test_passives_and_capacitors(self):
        lines = merged_lines("merge_passives.spice")
        found = devices(lines)
        self.assertEqual(sorted(found), ["X0", "X3", "X4", "X5"])
        self.assertEqual(found["X3"][:2], (["tankp", "gate"], "sky130_fd_pr__cap_mim_m3_1"))
        self.assertEqual(found["X4"][2], {"l": 19, "w": 19})
        self.assertEqual(found["X5"][:2], (["gate", "tune", "vss"], "sky130_fd_pr__res_high_po_0p35"))

        wiring = capacitors(lines)
        self.assertEqual(sorted(wiring), ["Cw0", "Cw1", "Cw3"])
        self.assertEqual(wiring["Cw0"][0], {"tankp", "tankn"})
        self.assertAlmostEqual(wiring["Cw0"][1], 1.0e-13, delta=1e-20)
        self.assertAlmostEqual(wiring["Cw1"][1], 2.5e-15, delta=1e-22)
        self.assertAlmostEqual(wiring["Cw3"][1], 1.5e-15, delta=1e-22)

    def test_port_line_kept(self):
        text = (CASES / "merge_passives.spice").read_text()
        merged, devices_in, devices_out = merge_fingers.merge(text)
        self.assertIn(".subckt cell tankp tankn tail vdd vss tune\n", merged)
        self.assertTrue(merged.endswith(".ends cell\n"))
        self.assertEqual((devices_in, devices_out), (6, 4))


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = Path(self.folder.name) / "merged.spice"

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self, source, message):
        code, errors = run(source, self.output)
        self.assertEqual(code, 1)
        self.assertIn(message, errors)
        self.assertFalse(self.output.exists())

    def test_missing_file(self):
        self.assertFails(CASES / "merge_nonexistent.spice", "No such file")

    def test_garbled_number(self):
        self.assertFails(CASES / "merge_garbled.spice", "line 4: '4#0' is not a number")

    def test_truncated(self):
        self.assertFails(CASES / "merge_truncated.spice", "no .ends found")

    def test_unknown_element(self):
        self.assertFails(CASES / "merge_unknown.spice", "line 4: cannot parse 'R0 out vss 10'")

    def test_empty_file(self):
        empty = Path(self.folder.name) / "empty.spice"
        empty.write_text("")
        self.assertFails(empty, "no .subckt found")

    def test_written(self):
        code, errors = run(CASES / "merge_swapped.spice", self.output)
        self.assertEqual((code, errors), (0, ""))
        self.assertIn("nf=2", self.output.read_text())


if __name__ == "__main__":
    unittest.main()
