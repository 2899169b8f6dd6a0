import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings
import mismatch
import noise
import psrcap_sweep as sweep
import ringdown
import simrecords as sr


CASES = Path(__file__).resolve().parent / "cases"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# REJECTION CURVES

class CurveTests(unittest.TestCase):
    def test_log_interpolation(self):
        freqs, values = [1e6, 1e7], [0.0, 10.0]
        self.assertAlmostEqual(sweep.at_frequency(freqs, values, 10 ** 6.5), 5.0)
        self.assertAlmostEqual(sweep.at_frequency(freqs, values, 2e6), 10 * math.log10(2))
        with self.assertRaises(sr.RecordError):
            sweep.at_frequency(freqs, values, 2e7)

    def test_band_worst_either_end(self):
        freqs = [1e5, 1e6, 2e6, 5e6, 1e7]
        self.assertAlmostEqual(sweep.band_worst(freqs, [40, 30, 35, 38, 10]), 30)
        self.assertAlmostEqual(sweep.band_worst(freqs, [10, 38, 35, 30, 40]), 30)
        self.assertAlmostEqual(sweep.band_worst(freqs, [40, 39, 20, 38, 40]), 20)

    def test_band_end_between_points(self):
        freqs = [1e5, 1e7]
        self.assertAlmostEqual(sweep.band_worst(freqs, [40, 20], band=(1e6, 5e6)),
                               20 + 20 * (1 - math.log10(5e6 / 1e5) / 2))

    def test_read_curves(self):
        with tempfile.TemporaryDirectory() as folder:
            good = write(folder, "good.txt", " 1e6 30 1e6 31 1e6 20\n 2e6 29 2e6 32 2e6 18\n")
            freqs, (macro, without_psrcap, without_cff) = sweep.read_curves(good)
            self.assertEqual(freqs, [1e6, 2e6])
            self.assertEqual((macro, without_psrcap, without_cff), ([30, 29], [31, 32], [20, 18]))
            for text in ("1e6 30 1e6 31\n2e6 29 2e6 32\n", "1e6 30 2e6 31 1e6 20\n2e6 1 2e6 2 2e6 3\n",
                         "1e6 30 1e6 31 1e6 nan?\n", "2e6 29 2e6 32 2e6 18\n1e6 30 1e6 31 1e6 20\n", ""):
                with self.assertRaises(sr.RecordError, msg=text):
                    sweep.read_curves(write(folder, "bad.txt", text))


# KEEP RULE

class KeepTests(unittest.TestCase):
    def point(self, worst, margin, undershoot):
        return {"worst_db": worst, "pm": {1e-4: margin, 1e-2: margin + 10}, "undershoot_mv": undershoot}

    def test_highest_rejection_in_both_orders(self):
        low, high = self.point(30, 50, 200), self.point(35, 50, 200)
        self.assertIs(sweep.pick([low, high], 45, 300), high)
        self.assertIs(sweep.pick([high, low], 45, 300), high)

    def test_margin_and_undershoot_exclude(self):
        held = self.point(30, 50, 200)
        unstable = self.point(40, 44.9, 200)
        slow = self.point(40, 50, 300.1)
        self.assertIs(sweep.pick([unstable, held, slow], 45, 300), held)
        self.assertEqual(sweep.verdict(unstable, 45, 300), ["margin"])
        self.assertEqual(sweep.verdict(slow, 45, 300), ["undershoot"])
        self.assertIsNone(sweep.pick([unstable, slow], 45, 300))

    def test_margin_is_least_over_loads(self):
        point = {"worst_db": 40, "pm": {1e-4: 60, 1e-3: 40, 1e-2: 60}, "undershoot_mv": 100}
        self.assertEqual(sweep.verdict(point, 45, 300), ["margin"])


# MIM MODEL

class MimTests(unittest.TestCase):
    def model(self, folder, switch="0", body="wc = {w+sw_cap_mim_dw*1e6}\ncarea = {sw_cap_mim_ca*wc*lc}\n"):
        parameters = write(folder, "parameters_cap_nom.spice",
                           ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
                           ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
        models = write(folder, "models_capacitors.spice", f".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1\n{body}.ends\n")
        deck = write(folder, "run.sp", f".param MC_PR_SWITCH={switch}\n.param corner_factor=1\n"
                                       f".include {parameters}\n.include {models}\n")
        return sweep.MimModel(deck)

    def test_value_and_resize(self):
        with tempfile.TemporaryDirectory() as folder:
            mim = self.model(folder)
            self.assertAlmostEqual(mim.pf((39, 39)), 2e-3 * 39.15 ** 2)
            self.assertAlmostEqual(mim.pf((10, 40)), 2e-3 * 10.15 * 40.15)
            self.assertEqual(mim.pf(None), 0)
            for target in (1.0, 3.0, 20.0):
                size = mim.resize((29, 29), target)
                self.assertAlmostEqual(mim.pf(size), target, delta=0.01)
            wide = mim.resize((10, 40), 4.0)
            self.assertAlmostEqual(wide[1] / wide[0], 4, delta=0.01)
            self.assertIsNone(mim.resize((29, 29), 0))

    def test_refuses_other_forms(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(sr.RecordError):
                self.model(folder, switch="1")
            with self.assertRaises(sr.RecordError):
                self.model(folder, body="c1 c0 c1 c = {camimc*w*l}\n")


# BLOCK COPIES

class CopyTests(unittest.TestCase):
    BLOCK = ".subckt ldo_ccap VOUT VIN X\nxcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=39 l=39\n" \
            "xcff VIN X sky130_fd_pr__cap_mim_m3_1 w=29 l=29\n.ends ldo_ccap\n"

    def test_resize_one_instance(self):
        text = sweep.with_size(self.BLOCK, "xcff", (20.5, 21))
        self.assertIn("xcff VIN X sky130_fd_pr__cap_mim_m3_1 w=20.5 l=21", text)
        self.assertIn("xcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=39 l=39", text)
        self.assertEqual(sweep.read_size(text, "xcff"), (20.5, 21))

    def test_remove_and_missing(self):
        text = sweep.with_size(self.BLOCK, "xcff", None)
        self.assertNotIn("xcff", text)
        self.assertIn("xcc", text)
        with self.assertRaises(sr.RecordError):
            sweep.read_size(text, "xcff")


# SIGNOFF OUTPUT

class FigureTests(unittest.TestCase):
    def test_plain_mismatch_and_none(self):
        text = ("ringdown tt: t_up_high=none, dev_up_mv=76.957\n"
                "loop tt iload=0.0001 mismatch: pm_deg=47.6..53.5(sigma 1.77)\n"
                "row pm, met on the schematic: 50.4 deg (at least 45) at tt iload=0.0001\n")
        figures = sr.parse_figures(text)
        self.assertEqual(figures[("ringdown", "tt", False)]["t_up_high"], (None, None, None))
        self.assertEqual(figures[("ringdown", "tt", False)]["dev_up_mv"], (76.957, 76.957, None))
        self.assertEqual(figures[("loop", "tt iload=0.0001", True)]["pm_deg"], (47.6, 53.5, 1.77))
        self.assertEqual(len(figures), 2)

    def test_garbled_figure(self):
        with self.assertRaises(sr.RecordError):
            sr.parse_figures("psr tt vdd=1.8: psr_1meg_db=38.2dB\n")

    def test_wave(self):
        with tempfile.TemporaryDirectory() as folder:
            times, volts = ringdown.read_wave(write(folder, "wave.txt", " 1e-9 1.5\n 2e-9 1.49\n"))
            self.assertEqual((times, volts), ([1e-9, 2e-9], [1.5, 1.49]))
            for text in ("1e-9 1.5 3\n2e-9 1.4\n", "2e-9 1.5\n1e-9 1.4\n", "1e-9\n"):
                with self.assertRaises(sr.RecordError, msg=text):
                    ringdown.read_wave(write(folder, "bad.txt", text))


class TableTests(unittest.TestCase):
    HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

    def test_rows_and_misses(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "table.md", self.HEADER
                         + "| Undershoot | at most 300 | 302.43 | mV | x | 1 | 2 | missed on the schematic |\n"
                         + "| Wake-up | at most 10 | 1.2 | us | x | 1 | 2 | met on the schematic |\n")
            rows = crossings.read_table(path)
            self.assertEqual([crossings.missed(row) for row in rows], [True, False])
            self.assertEqual(rows[0]["Worst"], "302.43")
            self.assertEqual(crossings.verdict(rows[0]), "missed")
            self.assertEqual(crossings.verdict({"Status": "missed on the schematic (stretch)"}), "missed (stretch)")

    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(sr.RecordError):
                crossings.read_table(write(folder, "empty.md", self.HEADER))
            with self.assertRaises(sr.RecordError):
                crossings.read_table(write(folder, "other.md", "| Row | Worst |\n|---|---|\n| a | 1 |\n"))


class SampleTests(unittest.TestCase):
    def test_counts_and_seeds(self):
        with tempfile.TemporaryDirectory() as folder:
            for number in (1, 2):
                for setting in ("iload_0.0001", "iload_0.01"):
                    run = Path(folder) / f"tt_{setting}_sample_{number}"
                    run.mkdir()
                    write(run, "run.sp", f"* run\n.option seed={number} \n")
            self.assertEqual(mismatch.count_samples(folder), {"tt iload=0.0001": 2, "tt iload=0.01": 2})
            write(Path(folder) / "tt_iload_0.01_sample_2", "run.sp", ".option seed=7\n")
            with self.assertRaises(sr.RecordError):
                mismatch.count_samples(folder)


# NOISE DENSITY

class NoiseTests(unittest.TestCase):
    def one_over_f(self, per_decade, low=1.0, high=1e7):
        """1 uV/rtHz at 1 Hz falling as 1/sqrt(f), so the power is 1e-12/f V^2/Hz."""
        count = round(per_decade * math.log10(high / low))
        freqs = [low * 10 ** (index / per_decade) for index in range(count + 1)]
        return freqs, [1e-6 / math.sqrt(freq) for freq in freqs]

    def test_flat_density(self):
        freqs, density = noise.read_density(CASES / "noise_density_flat.txt")
        self.assertEqual((len(freqs), freqs[0], density[0]), (26, 10.0, 1e-7))
        self.assertAlmostEqual(noise.integrate_rms(freqs, density, 10, 100e3), 1e-7 * math.sqrt(99990),
                               delta=1e-12)
        self.assertAlmostEqual(noise.integrate_rms(freqs, density, 20, 50e3), 1e-7 * math.sqrt(49980),
                               delta=1e-12)
        self.assertAlmostEqual(noise.density_at(freqs, density, 1234), 1e-7)
        self.assertEqual(noise.points_per_decade(freqs), 5)

    def test_one_over_f_density(self):
        for per_decade in (1, 20):
            freqs, density = self.one_over_f(per_decade)
            self.assertAlmostEqual(noise.integrate_rms(freqs, density, 10, 100e3),
                                   1e-6 * math.sqrt(math.log(1e4)), delta=1e-12)
            self.assertAlmostEqual(noise.integrate_rms(freqs, density, 30, 30e3),
                                   1e-6 * math.sqrt(math.log(1e3)), delta=1e-12)
            self.assertAlmostEqual(noise.density_at(freqs, density, 31.6), 1e-6 / math.sqrt(31.6), delta=1e-15)

    def test_rising_density(self):
        # white noise shaped by a zero, power 1e-16 f V^2/Hz, which integrates to 0.5e-16 f^2
        freqs = [10.0, 1e3, 1e5]
        density = [math.sqrt(1e-16 * freq) for freq in freqs]
        self.assertAlmostEqual(noise.integrate_rms(freqs, density, 10, 1e5),
                               math.sqrt(0.5e-16 * (1e10 - 100)), delta=1e-12)

    def test_band_outside_data(self):
        freqs, density = self.one_over_f(20, low=10, high=1e5)
        with self.assertRaises(sr.RecordError):
            noise.integrate_rms(freqs, density, 5, 100e3)
        with self.assertRaises(sr.RecordError):
            noise.integrate_rms(freqs, density, 10, 200e3)
        with self.assertRaises(sr.RecordError):
            noise.density_at(freqs, density, 1e6)

    def test_missing_or_garbled_file(self):
        for name in ("noise_density_truncated.txt", "noise_density_nan.txt", "no_such_file.txt"):
            with self.assertRaises(sr.RecordError, msg=name):
                noise.read_density(CASES / name)
        with tempfile.TemporaryDirectory() as folder:
            for text in ("", "1e3 1e-7\n", "1e3 1e-7\n1e2 1e-7\n", "1e3 1e-7\n1e4 -1e-7\n",
                         "1e3 1e-7 3\n1e4 1e-7\n", "0 1e-7\n1e4 1e-7\n"):
                with self.assertRaises(sr.RecordError, msg=text):
                    noise.read_density(write(folder, "bad.txt", text))

    def printed(self, freqs, density, **changes):
        found = {name: 1e9 * noise.density_at(freqs, density, freq) for freq, _, name in noise.POINTS}
        found["integ_10_100k_uv"] = 1e6 * noise.integrate_rms(freqs, density, *noise.BAND)
        found.update(changes)
        return found

    def test_printed_figures_against_file(self):
        freqs, density = self.one_over_f(20, low=10, high=1e7)
        found = self.printed(freqs, density)
        self.assertAlmostEqual(noise.check_density(found, freqs, density), found["integ_10_100k_uv"])
        for name in ("onoise_10k_nv", "integ_10_100k_uv"):
            with self.assertRaises(sr.RecordError, msg=name):
                noise.check_density(self.printed(freqs, density, **{name: 2 * found[name]}), freqs, density)
        with self.assertRaises(sr.RecordError):
            noise.check_density(found, freqs[:-20], density[:-20])

    def test_resistor_verdict(self):
        figures = {"rtest_nv": 15.9, "thermal_nv": 15.9, "rtest_kohm": 15.25}
        self.assertIn("makes its thermal noise", noise.resistor_text(dict(figures, res_noise_ratio=1.0)))
        self.assertIn("silent", noise.resistor_text(dict(figures, res_noise_ratio=0.0)))
        self.assertIn("differs", noise.resistor_text(dict(figures, res_noise_ratio=0.5)))

    def test_missing_figure(self):
        values = {name: (1.0, 1.0, None) for name in noise.FIGURES}
        self.assertEqual(noise.check_figures(values)["res_noise_ratio"], 1.0)
        for name, value in (("integ_10_100k_uv", None), ("onoise_1k_nv", float("nan"))):
            with self.assertRaises(sr.RecordError, msg=name):
                noise.check_figures(dict(values, **{name: (value, value, None)}))
        del values["rtest_nv"]
        with self.assertRaises(sr.RecordError):
            noise.check_figures(values)


if __name__ == "__main__":
    unittest.main()
