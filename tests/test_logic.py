# ---------------------------------------------------------------------------
# test_logic.py  Log parsing of the band-search benches
# ---------------------------------------------------------------------------
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import logic_bench
from measure.logic_bench import MeasureError


# ---------------------------------------------------------------------------
# Synthetic logs
# ---------------------------------------------------------------------------
def logic_log(failed=(), cases=None, failures=None):
    names = [f"sweep {2.30 + 0.01 * step:.2f} GHz" for step in range(41)]
    names += ["clk_div held still", "kept-code wake"]
    lines = ["band 0000 count  1783.05"]
    for name in names:
        verdict = "FAIL" if name in failed else "pass"
        lines.append(f"case {name:<34} {verdict}  target 1600 nearest 0111, done 1 fail 0 code 0111")
    lines.append(f"cases = {len(names) if cases is None else cases}")
    lines.append(f"failures = {len(failed) if failures is None else failures}")
    return "\n".join(lines) + "\n"


def search_log(targets=41, misses="2", excursion="0.2731"):
    lines = [f"target {2.30 + 0.01 * step:.3f} code 0111 vtune_needed 0.{7000 + step}"
             for step in range(targets)]
    lines += [f"search_misses = {misses}", f"vtune_excursion_max_v = {excursion}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
class FigureTest(unittest.TestCase):
    def test_known_values(self):
        text = "cases = 3\nfailures = 12\nvtune_excursion_max_v = 0.2731\n"
        self.assertEqual(logic_bench.figure(text, "failures"), 12)
        self.assertAlmostEqual(logic_bench.figure(text, "vtune_excursion_max_v", float), 0.2731)

    def test_missing_line_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.figure("cases = 3\n", "failures")

    def test_garbled_value_fails(self):
        for value in ("3x", "", "1 2", "0.5"):
            with self.subTest(value=value), self.assertRaises(MeasureError):
                logic_bench.figure(f"failures = {value}\n", "failures")

    def test_repeated_line_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.figure("failures = 0\nfailures = 0\n", "failures")

    def test_not_a_number_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.figure("vtune_excursion_max_v = nan\n", "vtune_excursion_max_v", float)


class LogicLogTest(unittest.TestCase):
    def test_passing_log(self):
        self.assertEqual(logic_bench.parse_logic_log(logic_log()), 0)

    def test_failing_cases_counted(self):
        failed = ("sweep 2.41 GHz", "kept-code wake")
        self.assertEqual(logic_bench.parse_logic_log(logic_log(failed)), 2)

    def test_count_disagreeing_with_case_lines_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.parse_logic_log(logic_log(("kept-code wake",), failures=0))
        with self.assertRaises(MeasureError):
            logic_bench.parse_logic_log(logic_log(cases=44))

    def test_missing_sweep_case_fails(self):
        text = logic_log().replace("case sweep 2.55 GHz", "xcase sweep 2.55 GHz")
        with self.assertRaises(MeasureError):
            logic_bench.parse_logic_log(text.replace("cases = 43", "cases = 42"))

    def test_garbled_case_line_fails(self):
        text = logic_log().replace("kept-code wake                     pass", "kept-code wake passed")
        with self.assertRaises(MeasureError):
            logic_bench.parse_logic_log(text)

    def test_truncated_log_fails(self):
        text = logic_log()
        with self.assertRaises(MeasureError):
            logic_bench.parse_logic_log(text[: text.index("cases =")])


class ResetLogTest(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(logic_bench.parse_reset_log("reset, no clock  pd 1\nreset_unknowns = 3\n"), 3)

    def test_out_of_range_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.parse_reset_log("reset_unknowns = 9\n")

    def test_missing_line_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.parse_reset_log("reset, no clock  pd 1\n")


class SearchLogTest(unittest.TestCase):
    def test_known_values(self):
        figures = logic_bench.parse_search_log(search_log())
        self.assertEqual(figures["search_misses"], 2)
        self.assertAlmostEqual(figures["vtune_excursion_max_v"], 0.2731)

    def test_missing_target_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.parse_search_log(search_log(targets=40))

    def test_garbled_target_line_fails(self):
        text = search_log().replace("code 0111 vtune_needed 0.7005", "code 01x1 vtune_needed 0.7005")
        with self.assertRaises(MeasureError):
            logic_bench.parse_search_log(text)

    def test_garbled_figures_fail(self):
        for misses, excursion in (("two", "0.27"), ("2", "0.27V"), ("2", "-0.1"), ("42", "0.27")):
            with self.subTest(misses=misses, excursion=excursion), self.assertRaises(MeasureError):
                logic_bench.parse_search_log(search_log(misses=misses, excursion=excursion))

    def test_missing_figure_fails(self):
        text = search_log().replace("search_misses = 2\n", "")
        with self.assertRaises(MeasureError):
            logic_bench.parse_search_log(text)


@unittest.skipUnless(shutil.which("iverilog"), "iverilog is not installed")
class SimulateTest(unittest.TestCase):
    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "broken.sv"
            broken.write_text("module broken; initial $display(\"x\" endmodule\n")
            with self.assertRaises(MeasureError):
                logic_bench.simulate("broken", [broken], folder)

    def test_fatal_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stop = Path(folder) / "stop.sv"
            stop.write_text("module stop; initial $fatal(1, \"no parameters\"); endmodule\n")
            with self.assertRaises(MeasureError):
                logic_bench.simulate("stop", [stop], folder)

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                logic_bench.simulate("absent", [Path(folder) / "absent.sv"], folder)


if __name__ == "__main__":
    unittest.main()
