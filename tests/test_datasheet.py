import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet as ds

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def entry(row, where, value, unit="mV"):
    return {"row": row, "where": where, "value": value, "unit": unit, "netlist": "schematic"}


# VALUES

class ValuesTests(unittest.TestCase):
    def test_known_answer(self):
        entries = ds.read_values(CASES / "values.csv")
        self.assertEqual(len(entries), 8)
        self.assertEqual(entries[0], entry("pm", "tt iload=0.0001", 50.6545, "deg"))
        summary = ds.summarize([item for item in entries if item["row"] == "pm"])
        self.assertEqual((summary["min"], summary["max"], summary["count"]), (48.8869, 60.8291, 4))
        self.assertEqual(summary["typ"], "50.654 at iload=0.0001, 58.15 at iload=0.01")
        self.assertEqual(summary["corners"], ["ff_hot", "ss_cold", "tt"])

    def test_min_max_either_order(self):
        forward = ds.read_values(CASES / "values.csv")
        forward = [item for item in forward if item["row"] == "load_shift"]
        backward = ds.read_values(CASES / "values_reversed.csv")
        self.assertEqual([item["value"] for item in backward], [item["value"] for item in reversed(forward)])
        for entries in (forward, backward):
            summary = ds.summarize(entries)
            self.assertEqual((summary["min"], summary["typ"], summary["max"]), (-10.465, "-6.765", -4.869))

    def test_unequal_values_both_orders(self):
        rising = [entry("x", "tt", 1.0), entry("x", "ss_cold", 2.5), entry("x", "ff_hot", 7.0)]
        for entries in (rising, rising[::-1]):
            summary = ds.summarize(entries)
            self.assertEqual((summary["min"], summary["max"]), (1.0, 7.0))

    def test_garbled_or_missing_column(self):
        for name in ("values_garbled.csv", "values_short.csv", "values_no_unit.csv", "absent.csv"):
            with self.assertRaises(ds.DatasheetError, msg=name):
                ds.read_values(CASES / name)
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "values.csv"
            empty.write_text("")
            with self.assertRaises(ds.DatasheetError):
                ds.read_values(empty)


# TYPICAL

class TypicalTests(unittest.TestCase):
    def test_single_prints_and_absent(self):
        self.assertEqual(ds.typical([entry("x", "tt", 1.5), entry("x", "ss_cold", 1.4)]), "1.5")
        self.assertEqual(ds.typical([entry("x", "tt", 1.5), entry("x", "tt", 1.49)]),
                         "1.5, 1.49 (in the order printed)")
        self.assertEqual(ds.typical([entry("x", "ff_hot", 0.05)]), "not run at tt")

    def test_samples_give_a_range(self):
        entries = [entry("v", f"tt vdd={vdd} sample {sample}", 1.49 + 0.001 * sample + (vdd == 1.95) * 0.01)
                   for vdd in (1.75, 1.95) for sample in (1, 2, 3)]
        self.assertEqual(ds.typical(entries), "1.491 to 1.503 (6 values over 3 samples at vdd=1.75, vdd=1.95)")


# WRDATA

class WrdataTests(unittest.TestCase):
    def test_known_columns(self):
        times, (vout, load) = ds.read_wrdata(CASES / "wave.txt", 2)
        self.assertEqual(times, [0.0, 1e-6, 2e-6])
        self.assertEqual(vout, [1.5, 1.48, 1.505])
        self.assertEqual(load, [1e-4, 1e-2, 1e-2])

    def test_garbled_empty_or_wrong_count(self):
        for name, count in (("wave_garbled.txt", 2), ("wave_scales.txt", 2), ("wave_empty.txt", 2),
                            ("wave.txt", 3), ("wave.txt", 1), ("absent.txt", 2)):
            with self.assertRaises(ds.DatasheetError, msg=name):
                ds.read_wrdata(CASES / name, count)


# FAST LOAD PLOT

def path_run(folder, kind="schematic"):
    """A fastload run with the path's current, on the netlists of one of the cases."""
    run = Path(folder) / "path_run"
    wave = run / "spec" / "fastload" / ds.PATH_CASE / "fastload_path.txt"
    wave.parent.mkdir(parents=True)
    wave.write_text((CASES / "fastload_path.txt").read_text())
    (run / "netlists").mkdir()
    for netlist in (CASES / kind / "netlists").iterdir():
        (run / "netlists" / netlist.name).write_text(netlist.read_text())
    return run


class FastloadTests(unittest.TestCase):
    def test_windows_about_each_edge(self):
        times, (vout, gate, _) = ds.read_wrdata(CASES / "fastload_wave.txt", 3)
        (up, up_times, (up_vout, _)), (down, down_times, (_, down_gate)) = ds.edge_windows(times, [vout, gate])
        self.assertEqual((up, down), ("0.1 to 10 mA at 12 us", "10 to 0.1 mA at 20 us"))
        self.assertEqual([round(time, 6) for time in up_times], [-0.05, 0.0, 0.5])
        self.assertEqual(up_vout, [1.505, 1.504, 1.3])
        self.assertEqual([round(time, 6) for time in down_times], [-0.05, 0.3])
        self.assertEqual(down_gate, [0.768, 0.97])

    def test_path_current_from_a_schematic_run(self):
        with tempfile.TemporaryDirectory() as folder:
            times, path = ds.path_current(path_run(folder))
            (_, _, (up_path,)), (_, _, (down_path,)) = ds.edge_windows(times, [path])
            self.assertEqual(up_path, [0.03, 0.03, -70.0])
            self.assertEqual(down_path, [0.01, 0.2])

    def test_path_current_from_an_extracted_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ds.DatasheetError, "--schematic"):
                ds.path_current(path_run(folder, "extracted"))

    def test_window_without_points_fails(self):
        times, vectors = ds.read_wrdata(CASES / "fastload_wave.txt", 3)
        with self.assertRaises(ds.DatasheetError):
            ds.edge_windows(times, vectors, edges=[("late", 25e-6)])

    def test_drawn_from_a_run_and_old_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            wave = Path(folder) / "spec" / "fastload" / "tt" / "fastload_wave.txt"
            wave.parent.mkdir(parents=True)
            wave.write_text((CASES / "fastload_wave.txt").read_text())
            schematic = path_run(folder)
            out = Path(folder) / "fastload.png"
            ds.draw_fastload(folder, "a test run", out, schematic)
            self.assertGreater(out.stat().st_size, 1000)
            # the bench wrote the path's current beside VOUT while ldo_slew was schematic
            wave.write_text((CASES / "fastload_wave_old.txt").read_text())
            with self.assertRaises(ds.DatasheetError):
                ds.draw_fastload(folder, "a test run", out, schematic)
            wave.write_text((CASES / "fastload_wave.txt").read_text())
            (schematic / "spec" / "fastload" / ds.PATH_CASE / "fastload_path.txt").unlink()
            with self.assertRaises(ds.DatasheetError):
                ds.draw_fastload(folder, "a test run", out, schematic)
            wave.unlink()
            with self.assertRaises(ds.DatasheetError):
                ds.draw_fastload(folder, "a test run", out, schematic)


# NETLISTS

class NetlistTests(unittest.TestCase):
    def test_kinds(self):
        self.assertEqual(ds.netlist_kind(CASES / "extracted"), ("extracted", ["ldo_core"]))
        self.assertEqual(ds.netlist_kind(CASES / "schematic"), ("schematic", []))

    def test_unreadable_or_empty(self):
        with self.assertRaises(ds.DatasheetError):
            ds.netlist_kind(CASES / "garbled")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "netlists").mkdir()
            with self.assertRaises(ds.DatasheetError):
                ds.netlist_kind(folder)


# TABLE ROWS

class TableTests(unittest.TestCase):
    specs = [{"name": "load_shift", "about": "Output change", "figure": "tran.load_shift_mv",
              "min": -8, "max": 8, "unit": "mV"},
             {"name": "model_psr", "about": "Model against transistors", "figure": "model.psr_error_db",
              "max": 3, "unit": "dB"},
             {"name": "psr_gain_2m", "about": "Gain, stretch", "figure": "psr.psr_gain_2meg_db",
              "min": 10, "unit": "dB", "stretch": True}]
    report = {"checks": {"spec": {
        "items": [{"name": "load_shift", "status": "fail", "text": "-10.465 mV", "pending": "bound"},
                  {"name": "model_psr", "status": "fail", "text": "there is no [[bench]] named model yet",
                   "pending": "not built"}],
        "notes": ["stretch row psr_gain_2m, missed on the schematic: -1.03325 dB (at least 10) at tt"]}}}

    def test_rows_missing_and_stretch(self):
        entries = [entry("load_shift", "ff_hot", -10.465), entry("load_shift", "tt", -6.765),
                   entry("psr_gain_2m", "tt", -1.03325, "dB")]
        rows = ds.table_rows(self.specs, entries, self.report, ("extracted", ["ldo_core"]))
        shift, model, gain = rows
        self.assertEqual((shift["min"], shift["typ"], shift["max"]), ("-10.465", "-6.765", "-6.765"))
        self.assertEqual((shift["limit"], shift["kind"], shift["status"]), ("-8 to 8", "extracted", "missed, pending"))
        self.assertEqual((model["min"], model["typ"], model["max"], model["kind"]), ("", "", "", "model"))
        self.assertEqual(model["status"], "not measured (there is no [[bench]] named model yet), pending")
        self.assertEqual((gain["status"], gain["limit"]), ("missed (stretch)", "at least 10"))

    def test_unknown_row_unit_or_status(self):
        kind = ("schematic", [])
        with self.assertRaises(ds.DatasheetError):
            ds.table_rows(self.specs, [entry("other", "tt", 1.0)], self.report, kind)
        with self.assertRaises(ds.DatasheetError):
            ds.table_rows(self.specs, [entry("load_shift", "tt", 1.0, "V")], self.report, kind)
        with self.assertRaises(ds.DatasheetError):
            ds.table_rows(self.specs, [], {"checks": {"spec": {"items": [], "notes": []}}}, kind)


if __name__ == "__main__":
    unittest.main()


# PROVENANCE

class ProvenanceTests(unittest.TestCase):
    def test_changed_inputs(self):
        source = "tests/cases/datasheet/values.csv"
        digest = ds.hashlib.sha256((ds.sr.ROOT / source).read_bytes()).hexdigest()
        self.assertEqual(ds.changed_inputs({"inputs": {source: digest}}), [])
        self.assertEqual(ds.changed_inputs({"inputs": {source: "0" * 64}}), [source])
        self.assertEqual(ds.changed_inputs({"inputs": {"tests/cases/no_such_file": digest}}),
                         ["tests/cases/no_such_file"])

    def test_run_on_other_files_fails(self):
        report = {"name": "ldo", "inputs": {"tests/cases/no_such_file": "0" * 64}}
        with self.assertRaises(ds.DatasheetError):
            ds.provenance_text("build/signoff/ldo", report)
