import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import path_loop
import simrecords as sr

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold"]
LOADS = [1e-4, 1e-2]

CORE = """.subckt ldo_core VIN VSS VREF VOUT GATE NBIAS X SDN SUP
* FB on INP: OUT rises with INP and the pass inverts
xamp VIN VSS FB VREF GATE NBIAS BAL TRK ldo_erramp
xcomp VIN VSS X GATE NBIAS BAL TRK ldo_comp
xdiv VOUT FB VSS ldo_divider
xslew VIN VSS VOUT GATE NBIAS SDN SUP ldo_slew
.ends ldo_core
"""

DRIVE = """.subckt ldo_drive VIN VSS VREF EN VOUT GATE X
xcore VIN VSS VREF VOUT GATE NBIAS X SDN SUP ldo_core
xbias VIN VSS EN NBIAS GATE VOUT ldo_bias
xsense VOUT SDN SUP ldo_senscap

* ESTIMATED WIRE LOADS
cwnbias NBIAS VSS 0.05p
cwx X VSS 0.1p
cwsdn SDN VSS 0.02p
cwsup SUP VSS 0.02p
.ends ldo_drive
"""


# READING

class LogTests(unittest.TestCase):
    def test_known_values(self):
        found = path_loop.read_log(CASES / "path_loop_with.log", CORNERS, LOADS)
        self.assertEqual(sorted(found), sorted((corner, load) for corner in CORNERS for load in LOADS))
        self.assertEqual(found[("ss_cold", 1e-4)], {"pm_deg": 48.5, "ugf_mhz": 3.9, "dip_db": 0.0})
        self.assertEqual(found[("tt", 1e-2)], {"pm_deg": 59.0, "ugf_mhz": 110.0, "dip_db": 3.0})

    def test_missing_garbled_or_empty_log_fails(self):
        for name in ("path_loop_garbled.log", "path_loop_missing.log", "path_loop_none.log", "absent.log"):
            with self.assertRaises(sr.RecordError, msg=name):
                path_loop.read_log(CASES / name, CORNERS, LOADS)

    def test_load_not_run_fails(self):
        with self.assertRaises(sr.RecordError):
            path_loop.read_log(CASES / "path_loop_with.log", CORNERS, LOADS + [1e-3])


# COST AND TABLE

class CostTests(unittest.TestCase):
    def runs(self):
        return (path_loop.read_log(CASES / "path_loop_with.log", CORNERS, LOADS),
                path_loop.read_log(CASES / "path_loop_without.log", CORNERS, LOADS))

    def test_cost_is_margin_lost(self):
        cost = path_loop.costs(*self.runs())
        self.assertAlmostEqual(cost[("ss_cold", 1e-4)], 1.5)
        self.assertAlmostEqual(cost[("tt", 1e-4)], -2.0)
        self.assertAlmostEqual(cost[("ss_cold", 1e-2)], -0.25)
        self.assertAlmostEqual(cost[("tt", 1e-2)], 0.4)

    def test_worst_in_both_orders(self):
        cost = path_loop.costs(*self.runs())
        for order in (list(cost.items()), list(reversed(cost.items()))):
            self.assertEqual(path_loop.worst(dict(order))[0], ("ss_cold", 1e-4))
        self.assertEqual(path_loop.worst({("a", 1): 0.5, ("b", 2): 0.9})[0], ("b", 2))
        self.assertEqual(path_loop.worst({("b", 2): 0.9, ("a", 1): 0.5})[0], ("b", 2))

    def test_budget_text(self):
        cost = path_loop.costs(*self.runs())
        text = path_loop.verdict_text(cost)
        self.assertIn("at most 1.50 degrees of phase margin, at ss_cold and 0.1 mA", text)
        self.assertIn("exceeded at ss_cold at 0.1 mA (1.50).", text)
        self.assertIn("adds margin, by up to 2.00 degrees at tt and 0.1 mA", text)
        both = path_loop.verdict_text({("tt", 1e-4): 1.25, ("ss_cold", 1e-4): 1.5, ("tt", 1e-2): 0.5})
        self.assertIn("exceeded at tt at 0.1 mA (1.25), ss_cold at 0.1 mA (1.50).", both)
        self.assertNotIn("adds margin", both)
        held = path_loop.verdict_text({("tt", 1e-4): 1.0, ("tt", 1e-2): -3.0})
        self.assertIn("holds at every stability load and corner", held)

    def test_table_rows(self):
        with_path, without = self.runs()
        text = path_loop.table(CORNERS, LOADS, with_path, without, path_loop.costs(with_path, without))
        lines = text.splitlines()
        self.assertEqual(len(lines), 3 + 4 + 1)
        self.assertEqual(lines[3].split(), ["tt", "0.1", "53.00", "51.00", "-2.00", "4.50", "4.80", "0.00", "0.00"])
        self.assertEqual(lines[6].split(), ["ss_cold", "10", "56.00", "55.75", "-0.25", "94.00", "95.00", "2.50",
                                            "2.25"])

    def test_runs_of_other_points_fail(self):
        with_path, without = self.runs()
        del without[("tt", 1e-2)]
        with self.assertRaises(sr.RecordError):
            path_loop.costs(with_path, without)


# PATH REMOVAL

class RemovalTests(unittest.TestCase):
    def test_removes_path_and_sense_loads(self):
        drive = path_loop.without_path(DRIVE, "ldo_drive.sp")
        for name in ("xsense", "cwsdn", "cwsup", "SDN", "SUP"):
            self.assertNotIn(name, drive)
        for name in ("xbias", "cwnbias", "cwx", ".ends ldo_drive"):
            self.assertIn(name, drive)
        self.assertIn("xcore VIN VSS VREF VOUT GATE NBIAS X ldo_core\n", drive)
        core = path_loop.without_path(CORE, "ldo_core.sp")
        for name in ("xslew", "SDN", "SUP"):
            self.assertNotIn(name, core)
        self.assertIn(".subckt ldo_core VIN VSS VREF VOUT GATE NBIAS X\n", core)
        self.assertIn("* FB on INP: OUT rises with INP and the pass inverts\n", core)
        for name in ("xamp", "xcomp", "xdiv", ".ends ldo_core"):
            self.assertIn(name, core)

    def test_missing_or_doubled_instance_fails(self):
        for file, text in (("ldo_drive.sp", DRIVE), ("ldo_core.sp", CORE)):
            for name in path_loop.REMOVED[file]:
                missing = "".join(line for line in text.splitlines(True) if not line.startswith(name + " "))
                with self.assertRaises(sr.RecordError, msg=name):
                    path_loop.without_path(missing, file)
        doubled = DRIVE.replace("xsense VOUT SDN SUP ldo_senscap\n",
                                "xsense VOUT SDN SUP ldo_senscap\nxsense VOUT SDN SUP ldo_senscap\n")
        with self.assertRaises(sr.RecordError):
            path_loop.without_path(doubled, "ldo_drive.sp")
        with self.assertRaises(sr.RecordError):
            path_loop.without_path(CORE, "ldo_drive.sp")

    def test_sense_net_left_fails(self):
        with self.assertRaises(sr.RecordError):
            path_loop.without_path(DRIVE.replace("cwx X VSS 0.1p", "cwx SDN VSS 0.1p"), "ldo_drive.sp")
        with self.assertRaises(sr.RecordError):
            path_loop.without_path(CORE.replace("xdiv VOUT FB VSS", "xdiv VOUT SUP VSS"), "ldo_core.sp")

    def test_run_check(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            cells, deck = folder / "cells.spice", folder / "run.sp"
            cells.write_text("* cells\n" + CORE)
            deck.write_text("* run\n" + DRIVE + ".end\n")
            self.assertTrue(path_loop.run_has_path(folder))
            cells.write_text("* cells\n" + path_loop.without_path(CORE, "ldo_core.sp"))
            deck.write_text("* run\n" + path_loop.without_path(DRIVE, "ldo_drive.sp") + ".end\n")
            self.assertFalse(path_loop.run_has_path(folder))
            # the path without its sense capacitors
            deck.write_text("* run\n" + DRIVE + ".end\n")
            with self.assertRaises(sr.RecordError):
                path_loop.run_has_path(folder)
            cells.unlink()
            with self.assertRaises(sr.RecordError):
                path_loop.run_has_path(folder)


if __name__ == "__main__":
    unittest.main()
