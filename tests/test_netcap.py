import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import netcap  # noqa: E402

NETLIST = """* test cell
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 a vss 2e-15
Cw1 b a 0.5f
Cw2 vss b 3.0e-15
.ends cell
"""


class Netcap(unittest.TestCase):

    def test_sums_both_ends(self):
        total = netcap.wiring(NETLIST)
        self.assertAlmostEqual(total["a"] * 1e15, 2.5)
        self.assertAlmostEqual(total["b"] * 1e15, 3.5)
        self.assertAlmostEqual(total["vss"] * 1e15, 5.0)

    def test_order_of_nodes_does_not_matter(self):
        swapped = NETLIST.replace("Cw1 b a", "Cw1 a b")
        self.assertEqual(netcap.wiring(swapped), netcap.wiring(NETLIST))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            netcap.wiring(NETLIST.replace("0.5f", "half"))

    def test_short_line_fails(self):
        with self.assertRaises(ValueError):
            netcap.wiring(NETLIST.replace("Cw2 vss b 3.0e-15", "Cw2 vss"))

    def test_missing_net_and_area_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "cell.spice").write_text(NETLIST)
            (folder / "report.json").write_text(json.dumps({"figures": {"cell.area_um2": 12.5}}))
            netcap.main([str(folder / "cell.spice"), str(folder / "report.json"), "cell", "a"])
            with self.assertRaises(ValueError):
                netcap.main([str(folder / "cell.spice"), str(folder / "report.json"), "cell", "c"])
            with self.assertRaises(ValueError):
                netcap.main([str(folder / "cell.spice"), str(folder / "report.json"), "other", "a"])


if __name__ == "__main__":
    unittest.main()
