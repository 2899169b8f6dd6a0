import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import immunity
import simrecords as sr

CASES = Path(__file__).resolve().parent / "cases"


def text_of(name):
    return (CASES / name).read_text()


class Counted:
    """A made-up response that counts the amplitudes asked for."""

    def __init__(self, response):
        self.response = response
        self.asked = []

    def __call__(self, freq, amp):
        self.asked.append(amp)
        return self.response(amp)


# SIGNOFF OUTPUT

class ReadTests(unittest.TestCase):
    def test_known_shift(self):
        self.assertEqual(immunity.read_shift(text_of("immunity_point.log"), 1e6, 0.5), -24.191)

    def test_failed_unparsed_or_other_runs_fail(self):
        for name in ("immunity_failed.log", "immunity_none.log", "immunity_garbled.log", "immunity_other_amp.log"):
            with self.assertRaises(sr.RecordError, msg=name):
                immunity.read_shift(text_of(name), 1e6, 0.5)
        with self.assertRaises(sr.RecordError):
            immunity.read_shift(text_of("immunity_point.log"), 3e6, 0.5)
        with self.assertRaises(sr.RecordError):
            immunity.read_shift("", 1e6, 0.5)

    def test_two_results_fail(self):
        both = text_of("immunity_point.log") + text_of("immunity_other_amp.log")
        with self.assertRaises(sr.RecordError):
            immunity.read_shift(both, 1e6, 0.5)

    def test_settings_of_fast_points(self):
        slow = immunity.settings(100e6, 0.25)
        self.assertEqual(slow, ["vdd=1.85", "iload=0.001", "freq=100000000.0", "amp=0.25"])
        fast = immunity.settings(1e9, 0.5)
        self.assertEqual(fast[4:], ["tmean=5.4e-06", "window=2e-07", "pace=3"])
        self.assertIn("--at freq=F --at amp=A --at tmean=5.4e-06", immunity.command_text(fast=True))
        self.assertTrue(immunity.command_text().endswith("--at freq=F --at amp=A"))


# BISECTION

class BisectTests(unittest.TestCase):
    def test_monotonic_response(self):
        response = Counted(lambda amp: -400 * amp ** 2)
        result = immunity.bisect(lambda amp: response(1e6, amp), 10)
        crossing = math.sqrt(10 / 400)
        self.assertLess(result["low"], crossing)
        self.assertGreaterEqual(result["high"], crossing)
        self.assertEqual(result["high"] - result["low"], 0.5 / 2 ** immunity.STEPS)
        self.assertLess(result["shift"], 0)
        self.assertEqual(len(response.asked), 1 + immunity.STEPS)
        self.assertEqual(response.asked[0], 0.5)

    def test_top_not_reached(self):
        response = Counted(lambda amp: 150 * amp)
        result = immunity.bisect(lambda amp: response(1e6, amp), 100)
        self.assertIsNone(result["high"])
        self.assertEqual(result["shift"], 75)
        self.assertEqual(response.asked, [0.5])

    def test_shared_runs_and_no_contradiction(self):
        response = Counted(lambda amp: 1000 * amp ** 3)
        point = immunity.sweep(1e6, response)
        self.assertEqual(len(response.asked), len(set(response.asked)))
        self.assertLess(len(point["shifts"]), 1 + 2 * immunity.STEPS)
        for threshold in immunity.SHIFTS_MV:
            crossing = (threshold / 1000) ** (1 / 3)
            result = point["results"][threshold]
            self.assertTrue(result["low"] < crossing <= result["high"], threshold)
            self.assertEqual(point["odd"][threshold], [])

    def test_contradiction_found(self):
        shifts = {0.5: 20.0, 0.375: 3.0, 0.25: 12.0, 0.125: 2.0}
        result = {"low": 0.125, "high": 0.25, "shift": 12.0}
        self.assertEqual(immunity.contradictions(shifts, 10, result), [0.375])
        self.assertEqual(immunity.contradictions({0.5: 5.0, 0.25: 11.0}, 10, {"low": 0.5, "high": None}), [0.25])

    def test_failed_run_stops_the_sweep(self):
        def simulate(freq, amp):
            if amp < 0.3:
                raise sr.RecordError("ngspice: exit code 1")
            return -50.0
        with self.assertRaises(sr.RecordError):
            immunity.sweep(1e6, simulate)


# RECORD

class RecordTests(unittest.TestCase):
    def sweeps(self):
        return [immunity.sweep(1e6, lambda freq, amp: -400 * amp ** 2),
                immunity.sweep(1e9, lambda freq, amp: 4 * amp)]

    def test_more_than_top_said_plainly(self):
        sweeps = self.sweeps()
        table = immunity.table(sweeps)
        row = [line for line in table.splitlines() if line.startswith("1 GHz")][0]
        self.assertEqual(row.count("more than 0.5 V"), 2)
        self.assertIn("neither reached", row)
        self.assertIn("down", [line for line in table.splitlines() if line.startswith("1 MHz")][0])
        data = immunity.plot_data(sweeps, {("ldo_core", "extracted")})
        self.assertEqual(data["curves"]["10 mV"][1], None)
        self.assertAlmostEqual(data["curves"]["10 mV"][0], sweeps[0]["results"][10]["high"])

    def test_record_names_its_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "immunity.rst"
            immunity.write_record(path, self.sweeps(), {("ldo_core", "extracted")}, (2.0, 12.5))
            text = path.read_text()
        self.assertIn("``make immunity`` (scripts/immunity.py)", text)
        self.assertIn("reads +12.50 mV against +2.00 mV", text)
        self.assertIn("other side of 10 mV", text)
        self.assertIn("At 1 GHz that depends on the step", text)
        self.assertIn("the finer step of the check reaches it", text)
        self.assertIn("signoff sim signoff/ldo.toml immunity --corner tt", text)
        self.assertIn("more than 0.5 V", text)

    def test_check_on_the_same_side(self):
        self.assertEqual(immunity.crossed((3.9, 8.0)), [])
        self.assertEqual(immunity.crossed((-3.9, -15.0)), [10])
        self.assertIn("same side of both shifts", immunity.check_text((3.9, 8.0)))


if __name__ == "__main__":
    unittest.main()
