import os
import shutil
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trimsearch as bench  # noqa: E402

STEP = 2.2e-3


class Trim:
    """Mean output of each code, 1.5 V at a fractional code, counting the codes read."""

    def __init__(self, ideal=None, means=None, step=STEP):
        if means is None:
            means = {code: 1.5 + (code - ideal) * step for code in range(32)}
        self.means = means
        self.reads = []

    def __call__(self, code):
        self.reads.append(code)
        return self.means[code]


def nearest_of_all(means):
    return min(means, key=lambda code: abs(means[code] - 1.5))


# SEARCH

@pytest.mark.parametrize("ideal, expected", [(21.3, 21), (16.0, 16), (3.2, 3), (28.9, 29), (0.3, 0), (30.6, 31)])
def test_search_finds_known_code(ideal, expected):
    trim = Trim(ideal)
    code, means = bench.search(trim)
    assert code == expected
    assert trim.reads[0] == 16
    assert len(trim.reads) <= 4
    assert set(means) == set(trim.reads)


@pytest.mark.parametrize("start", [16, 25])
@pytest.mark.parametrize("ideal, expected", [
    (19 + 0.9 / 2.2, 19),  # 19 is 0.9 mV low and 20 is 1.3 mV high
    (20 - 0.9 / 2.2, 20),  # 19 is 1.3 mV low and 20 is 0.9 mV high
])
def test_search_picks_nearer_of_unequal_pair(ideal, expected, start):
    code, means = bench.search(Trim(ideal), start=start)
    assert code == expected
    assert {19, 20} <= set(means)


def test_search_matches_every_code_on_uneven_steps():
    rng = np.random.default_rng(17)
    for _ in range(200):
        steps = rng.uniform(1.6e-3, 2.8e-3, 31)
        levels = np.concatenate([[0.0], np.cumsum(steps)])
        levels += 1.5 - levels[0] - rng.uniform(0.2, 0.8) * levels[-1]
        means = {code: float(level) for code, level in enumerate(levels)}
        trim = Trim(means=means)
        code, _ = bench.search(trim)
        assert code == nearest_of_all(means)
        assert len(trim.reads) <= bench.MOST_READS


@pytest.mark.parametrize("ideal, expected", [(-0.4, 0), (31.4, 31)])
def test_search_takes_range_end_within_half_a_step(ideal, expected):
    assert bench.search(Trim(ideal))[0] == expected


@pytest.mark.parametrize("ideal", [-0.6, 31.6, -12.0, 45.0])
def test_search_fails_where_the_range_ends_short(ideal):
    with pytest.raises(bench.BenchError, match="end of the range"):
        bench.search(Trim(ideal))


def test_search_fails_on_a_reversed_step():
    means = Trim(17.0).means
    means[17] = means[16] - 1e-3
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.search(Trim(means=means))


def test_search_fails_on_a_code_that_does_not_move():
    means = Trim(17.0).means
    means[17] = means[16]
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.search(Trim(means=means))


def test_search_fails_after_most_reads():
    with pytest.raises(bench.BenchError, match="no code found after 2 reads"):
        bench.search(Trim(21.3), most_reads=2)


@pytest.mark.parametrize("value", [float("nan"), None, "1.5"])
def test_search_fails_on_a_value_that_is_no_voltage(value):
    with pytest.raises(bench.BenchError, match="not an output voltage"):
        bench.search(lambda code: value)


def test_bits_of_a_code():
    assert bench.bits(16) == [0, 0, 0, 0, 1]
    assert bench.bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(bench.BenchError):
        bench.bits(32)


# SIMULATOR OUTPUT

def test_read_values_of_an_operating_point():
    values = bench.read_values((CASES / "trimsearch_op.log").read_text(), ["op_light", "op_full"])
    assert values == {"op_light": 1.4961456430, "op_full": 1.4985158485}


@pytest.mark.parametrize("case, message", [("trimsearch_op_garbled.log", "not a number"),
                                           ("trimsearch_op_missing.log", "holds no op_full")])
def test_read_values_fails_on_bad_output(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_values((CASES / case).read_text(), ["op_light", "op_full"])


def test_read_values_fails_on_a_repeat():
    text = (CASES / "trimsearch_op.log").read_text()
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.read_values(text + "op_full = 1.5\n", ["op_light", "op_full"])


def test_transient_operating_point_fails():
    with pytest.raises(bench.BenchError, match="Transient op"):
        bench.check_log((CASES / "trimsearch_op_transient.log").read_text(), "case")
    bench.check_log((CASES / "trimsearch_op.log").read_text(), "case")


def test_settled_values_of_both_transients():
    windows = {**bench.UNTRIMMED_WINDOWS, **bench.TRIMMED_WINDOWS}
    values = bench.settled_values((CASES / "trimsearch_measure.log").read_text(), windows)
    assert values == {"untrimmed_light": 1.496148, "untrimmed_full": 1.498516, "light_low": 1.498218,
                      "full_low": 1.500422, "full_high": 1.501272, "light_high": 1.498617}


@pytest.mark.parametrize("case, message", [("trimsearch_measure_moving.log", "light_high moves by \\+50.0 uV"),
                                           ("trimsearch_measure_nan.log", "not finite")])
def test_settled_values_fail_on_bad_output(case, message):
    windows = {**bench.UNTRIMMED_WINDOWS, **bench.TRIMMED_WINDOWS}
    with pytest.raises(bench.BenchError, match=message):
        bench.settled_values((CASES / case).read_text(), windows)


def test_operating_point_off_its_transient_fails():
    bench.check_state("op", 1.49610, 1.49615)
    with pytest.raises(bench.BenchError, match="another state"):
        bench.check_state("op", 1.49600, 1.49615)
    with pytest.raises(bench.BenchError, match="not regulating"):
        bench.check_state("op", 2.4e-6)


def figures_from(search_light, measure_light):
    untrimmed = {"untrimmed_light": search_light, "untrimmed_full": 1.4985}
    measured = {"untrimmed_light": measure_light, "untrimmed_full": 1.4985, "light_low": 1.5001,
                "full_low": 1.5002, "full_high": 1.5003, "light_high": 1.5004}
    loads = {16: (search_light, 1.4985), 17: (1.4983, 1.5006), 18: (1.5005, 1.5028)}
    means = {code: sum(pair) / 2 for code, pair in loads.items()}
    return bench.figures(untrimmed, 17, means, loads, measured)


def test_figures_of_one_draw():
    values = figures_from(1.496148, 1.496149)
    assert values["trim_code"] == 17
    assert values["draw_difference_uv"] == pytest.approx(1.0)
    assert values["trim_error_mv"] == pytest.approx(-0.55)
    assert values["vout_trimmed_full_high_v"] == 1.5003


def test_figures_of_two_draws_fail():
    with pytest.raises(bench.BenchError, match="different draws"):
        figures_from(1.496148, 1.496158)


# SESSIONS

def fake_ngspice(folder, script):
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


ECHOES = 'while read line; do case "$line" in "echo "*) echo "${line#echo }";; esac; done\n'


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice stopped"),
    ("echo 'Error: no such device or model name vtrim0'\n" + ECHOES, "no such device"),
    ("echo 'Note: Transient op started'\n" + ECHOES, "Transient op"),
    (ECHOES, "holds no"),
])
def test_failed_search_session_fails(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "search.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.run_search(deck)


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'doAnalyses: TRAN:  Timestep too small'\n",
                                    "echo 'No. of Data Rows : 1'\n"])
def test_failed_measurement_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "measure.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_measurement(deck)


def test_bench_exits_non_zero_without_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, ECHOES)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as leaving:
        bench.main()
    assert leaving.value.code not in (0, None)


# STAND-IN IN NGSPICE

def standin_run(folder, monkeypatch, standin_code, temp):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    monkeypatch.setattr(bench, "UPPER_BLOCKS", [])
    header = folder / "header.spice"
    header.write_text(f".option seed=1\n.temp {temp}\n.param vref=0.9\n.param standin_code={standin_code}\n")
    netlist = CASES / "trimsearch_standin.sp"
    untrimmed, code, means, loads = bench.run_search(
        bench.write_deck(folder / "search.sp", bench.fixture("* search", header, netlist)))
    measured = bench.run_measurement(
        bench.write_deck(folder / "measure.sp", bench.fixture("* measure", header, netlist),
                         bench.untrimmed_commands() + bench.trimmed_commands(code, temp)))
    return bench.figures(untrimmed, code, means, loads, measured)


def test_standin_code_and_trimmed_outputs(tmp_path, monkeypatch):
    # the mean of 0.1 and 10 mA sits 0.505 mV under the no-load output, so code 22 is nearer than 21
    values = standin_run(tmp_path, monkeypatch, 21.3, 85)
    assert values["trim_code"] == 22
    assert values["vout_untrimmed_search_v"] == pytest.approx(1.5 - 5.3 * STEP - 1e-5, abs=1e-6)
    assert values["draw_difference_uv"] == 0
    expected = {"light_low": (1.75, 1e-4), "full_low": (1.75, 1e-2), "full_high": (1.95, 1e-2),
                "light_high": (1.95, 1e-4)}
    for name, (vdd, load) in expected.items():
        vout = 1.5 + 0.7 * STEP + 5e-3 * (vdd - 1.8) + 20e-6 * (85 - 27) - 0.1 * load
        assert values[f"vout_trimmed_{name}_v"] == pytest.approx(vout, abs=1.5e-6)


def test_standin_out_of_range_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="end of the range"):
        standin_run(tmp_path, monkeypatch, 40, 27)
