import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_flow  # noqa: E402


class Reports(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def slacks(self, lines, setup, hold):
        self.write("6_corner_slack.rpt", "".join(line + "\n" for line in lines))
        self.write("6_report.json", json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
        return run_flow.corner_slacks(self.folder, self.folder)

    def test_violations(self):
        self.write("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        self.write("5_route_drc.rpt", "")
        self.assertEqual(run_flow.route_violations(self.folder, self.folder), 0)
        self.write("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 2}))
        self.write("5_route_drc.rpt", "violation type: Short\n  srcs: a b\nviolation type: EOL\n  srcs: c\n")
        self.assertEqual(run_flow.route_violations(self.folder, self.folder), 2)

    def test_violations_disagree_or_missing(self):
        self.write("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        self.write("5_route_drc.rpt", "violation type: Short\n")
        with self.assertRaises(SystemExit):
            run_flow.route_violations(self.folder, self.folder)
        self.write("5_2_route.json", json.dumps({}))
        with self.assertRaises(SystemExit):
            run_flow.route_violations(self.folder, self.folder)

    def test_worst_corner_either_way(self):
        lines = ["slow setup 492.1342", "slow hold 0.2832", "fast setup 497.8065", "fast hold -0.1468"]
        for order in (lines, lines[::-1]):
            found = self.slacks(order, 492.134, -0.147)
            self.assertEqual(min(found[corner, "hold"] for corner in run_flow.CORNERS), -0.1468)
            self.assertEqual(min(found[corner, "setup"] for corner in run_flow.CORNERS), 492.1342)

    def test_slack_garbled_short_or_disagreeing(self):
        cases = [
            (["slow setup 1.0", "slow hold 0.2", "fast setup 2.0", "fast hold nan"], 1.0, 0.2),
            (["slow setup 1.0", "slow hold 0.2", "fast setup 2.0"], 1.0, 0.2),
            (["slow setup 1.0", "slow hold 0.2", "fast setup 2.0", "fast hold 0.3"], 1.0, 0.3),
        ]
        for lines, setup, hold in cases:
            with self.assertRaises(SystemExit):
                self.slacks(lines, setup, hold)

    def test_derate(self):
        self.write("6_1_fill.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
        self.assertAlmostEqual(run_flow.derate_pct(self.folder), 5)
        self.write("6_1_fill.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
                   "set_timing_derate -late -net_delay -clock 1.0200\n")
        self.assertAlmostEqual(run_flow.derate_pct(self.folder), 2)

    def test_derate_partial_or_garbled(self):
        for text in ("set_timing_derate -early 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
                     "set_timing_derate -early 0.9500 [get_cells x]\nset_timing_derate -late 1.0500\n",
                     "set_timing_derate -early 0.9500\n", ""):
            self.write("6_1_fill.sdc", text)
            with self.assertRaises(SystemExit):
                run_flow.derate_pct(self.folder)


if __name__ == "__main__":
    unittest.main()
