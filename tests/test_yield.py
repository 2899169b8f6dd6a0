import importlib
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import simrecords as sr

# yield is a keyword, so the script is imported by name
yield_record = importlib.import_module("yield")

CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = 1.475, 1.525


def gathered(name="yield_values.csv", samples=4):
    values = yield_record.read_values(CASES / name, "tt")
    return yield_record.gather(values, "tt", samples)


# VALUES

class ValuesTests(unittest.TestCase):
    def test_known_answer(self):
        found = gathered()
        self.assertEqual(found["1.75", "vout_light_v"], [1.500, 1.510, 1.520, 1.530])
        self.assertEqual(found["1.75", "vout_full_v"], [1.470, 1.490, 1.490, 1.490])

        light = yield_record.summarize(found["1.75", "vout_light_v"], LOW, HIGH)
        self.assertAlmostEqual(light["mean"], 1.515, places=9)
        self.assertAlmostEqual(light["sigma"], (5e-4 / 3) ** 0.5, places=9)
        self.assertAlmostEqual(light["plus4"], 1.515 + 4 * (5e-4 / 3) ** 0.5, places=9)
        self.assertEqual((light["samples"], light["outside"]), (4, 1))

        full = yield_record.summarize(found["1.75", "vout_full_v"], LOW, HIGH)
        self.assertAlmostEqual(full["mean"], 1.485, places=9)
        self.assertAlmostEqual(full["sigma"], 0.01, places=9)
        self.assertAlmostEqual(full["minus3"], 1.455, places=9)
        self.assertEqual(full["outside"], 1)

        edges = yield_record.summarize(found["1.95", "vout_light_v"], LOW, HIGH)
        self.assertEqual(edges["outside"], 0)

    def test_outside_both_sides_both_orders(self):
        values = [1.474, 1.500, 1.526, 1.525, 1.475]
        for ordered in (values, values[::-1]):
            self.assertEqual(yield_record.summarize(ordered, LOW, HIGH)["outside"], 2)

    def test_garbled_fails(self):
        with self.assertRaises(sr.RecordError):
            yield_record.read_values(CASES / "yield_garbled.csv", "tt")

    def test_truncated_fails(self):
        with self.assertRaises(sr.RecordError):
            yield_record.read_values(CASES / "yield_truncated.csv", "tt")

    def test_missing_and_wrong_header_fail(self):
        with self.assertRaises(sr.RecordError):
            yield_record.read_values(CASES / "yield_none.csv", "tt")
        with tempfile.TemporaryDirectory() as folder:
            for text in ("", "row,where,value,unit\nvout,tt vdd=1.75 sample 1,1.5,V\n",
                         "row,where,value,unit,netlist\nvout,tt vdd=1.75,1.5,V,schematic\n",
                         "row,where,value,unit,netlist\nvout,tt vdd=1.75 sample 1,nan,V,schematic\n"):
                path = Path(folder) / "values.csv"
                path.write_text(text)
                with self.assertRaises(sr.RecordError, msg=text):
                    yield_record.read_values(path, "tt")

    def test_other_corner_fails(self):
        with self.assertRaises(sr.RecordError):
            yield_record.read_values(CASES / "yield_values.csv", "ff_hot")

    def test_sample_count(self):
        with self.assertRaises(sr.RecordError):
            gathered(samples=300)
        with self.assertRaises(sr.RecordError):
            gathered(samples=3)

    def test_one_value_gives_no_sigma(self):
        with self.assertRaises(sr.RecordError):
            yield_record.summarize([1.5], LOW, HIGH)


# LOADS BY NAME

class LogTests(unittest.TestCase):
    def test_known_answer(self):
        logged = yield_record.read_log(CASES / "yield_run.log")
        self.assertEqual(logged, {"vout_light_v": 1.506493, "vout_full_v": 1.496284})
        named = yield_record.by_load([1.506493, 1.496284], logged, "case")
        self.assertEqual(named, logged)

    def test_swapped_pair_fails(self):
        logged = yield_record.read_log(CASES / "yield_run.log")
        with self.assertRaises(sr.RecordError):
            yield_record.by_load([1.496284, 1.506493], logged, "case")

    def test_log_without_a_load_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("vout_v = 1.5064930000e+00\nvout_light_v = 1.5064930000e+00\n")
            with self.assertRaises(sr.RecordError):
                yield_record.read_log(path)
            with self.assertRaises(sr.RecordError):
                yield_record.read_log(Path(folder) / "none.log")

    def test_printed_range(self):
        yield_record.check_range([1.50, 1.52, 1.48], (1.48, 1.52, 0.01), "case")
        for printed in ((1.49, 1.52, 0.01), (1.48, 1.51, 0.01), (None, None, None)):
            with self.assertRaises(sr.RecordError, msg=printed):
                yield_record.check_range([1.50, 1.52, 1.48], printed, "case")


if __name__ == "__main__":
    unittest.main()
