# ---------------------------------------------------------------------------
# test_flow.py  Report reading of the stock flow
# ---------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow_reports
from measure.flow_reports import HOLD_SECTION, SETUP_SECTION, MeasureError

CASES = ROOT / "tests" / "cases"


def case(name):
    """A stored case without its first line, which says where it came from."""
    return (CASES / name).read_text().split("\n", 1)[1]


FINISH    = case("flow_finish.rpt")
ROUTE_LOG = case("flow_route.log")
DRC       = case("flow_route_drc.rpt")


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
class SlackTest(unittest.TestCase):
    def test_stored_report(self):
        # Worst hold path comes first in its section, worst setup path last
        self.assertAlmostEqual(flow_reports.worst_slack(FINISH, SETUP_SECTION), 0.26)
        self.assertAlmostEqual(flow_reports.worst_slack(FINISH, HOLD_SECTION), 0.11)

    def test_violation_keeps_its_sign(self):
        text = FINISH.replace("0.16   slack (MET)", "-0.35   slack (VIOLATED)", 1)
        self.assertAlmostEqual(flow_reports.worst_slack(text, HOLD_SECTION), -0.35)

    def test_violation_rounded_to_zero_fails(self):
        text = FINISH.replace("0.11   slack (MET)", "-0.00   slack (VIOLATED)")
        with self.assertRaises(MeasureError):
            flow_reports.worst_slack(text, HOLD_SECTION)

    def test_garbled_report_fails(self):
        garbled = case("flow_finish_garbled.rpt")
        with self.assertRaises(MeasureError):
            flow_reports.worst_slack(garbled, HOLD_SECTION)

    def test_path_without_slack_fails(self):
        text = FINISH.replace("                                  0.64   slack (MET)\n", "")
        with self.assertRaises(MeasureError):
            flow_reports.worst_slack(text, SETUP_SECTION)

    def test_missing_section_fails(self):
        text = FINISH.replace(HOLD_SECTION, "finish report_checks -unconstrained")
        with self.assertRaises(MeasureError):
            flow_reports.worst_slack(text, HOLD_SECTION)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
class RouteTest(unittest.TestCase):
    def test_stored_drc_report(self):
        self.assertEqual(flow_reports.count_violations(DRC), 3)
        self.assertEqual(flow_reports.count_violations(""), 0)

    def test_entry_without_bbox_fails(self):
        lines = DRC.splitlines()
        del lines[5]
        with self.assertRaises(MeasureError):
            flow_reports.count_violations("\n".join(lines))

    def test_last_pass_counts(self):
        self.assertEqual(flow_reports.final_violations(ROUTE_LOG), 0)
        rerun = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 7.\n" \
                            "[INFO DRT-0198] Complete detail routing.\n"
        self.assertEqual(flow_reports.final_violations(rerun), 7)

    def test_unfinished_route_fails(self):
        cut = ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")
        with self.assertRaises(MeasureError):
            flow_reports.final_violations(cut)


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
class MeasureTest(unittest.TestCase):
    def folder(self, finish=FINISH, drc="", log=ROUTE_LOG):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        folder = Path(temporary.name)
        for name, text in ((flow_reports.FINISH_REPORT, finish), (flow_reports.DRC_REPORT, drc),
                           (flow_reports.ROUTE_LOG, log)):
            if text is not None:
                (folder / name).write_text(text)
        return folder

    def test_figures(self):
        folder = self.folder()
        self.assertEqual(flow_reports.measure(folder, folder),
                         [("setup_slack_ns", 0.26), ("hold_slack_ns", 0.11), ("route_violations", 0)])

    def test_missing_report_fails(self):
        for missing in ("finish", "drc", "log"):
            with self.subTest(missing=missing), self.assertRaises(MeasureError):
                folder = self.folder(**{missing: None})
                flow_reports.measure(folder, folder)

    def test_report_and_log_disagreeing_fails(self):
        folder = self.folder(drc=DRC)
        with self.assertRaises(MeasureError):
            flow_reports.measure(folder, folder)


if __name__ == "__main__":
    unittest.main()
