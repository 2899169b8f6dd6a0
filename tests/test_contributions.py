import math
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import contrib as bench  # noqa: E402
import contributions as record  # noqa: E402
import simrecords as sr  # noqa: E402

NETLIST = (CASES / "contrib_netlist.sp").read_text()


def sides_of(text=NETLIST):
    subckts, _ = bench.parse_netlist(text)
    return bench.resolve(bench.GROUPS, subckts)


# NETLIST

def test_continuation_joined_and_comments_dropped():
    lines = bench.logical_lines("* title\nxa D G\n+ S B model w=1 $ note\n\nxb D G S B model w=2\n")
    assert lines == ["xa D G S B model w=1", "xb D G S B model w=2"]


def test_sides_read_from_the_netlist():
    sides = sides_of()
    pair_a, pair_b = sides["pair"]
    assert (pair_a.count, pair_b.count, pair_a.w, pair_a.l) == (2, 2, 4.0, 2.0)
    assert [unit.name for unit in pair_b.units] == ["xm1b1", "xm1b2"]
    assert sides["second"][0].count == 3
    assert sides["rcm"][0].kind == "resistor" and sides["rcm"][0].ends == ("D1A", "CM")
    top, bottom = sides["divider"]
    assert [unit.name for unit in top.units] == ["xr1", "xr2"]
    assert [unit.name for unit in bottom.units] == ["xr3", "xr4", "xr5"]


def test_sigmas_from_the_kit_constants():
    sides = sides_of()
    pair_a, _ = sides["pair"]
    assert pair_a.unit_sigma == pytest.approx(5.46 / math.sqrt(8))
    assert pair_a.sigma == pytest.approx(5.46 / math.sqrt(8) / math.sqrt(2))
    assert sides["second"][0].sigma == pytest.approx(10.89 / math.sqrt(40) / math.sqrt(3))
    assert sides["mirror"][0].sigma == pytest.approx(3.36 / math.sqrt(6))
    assert sides["psource"][0].sigma == pytest.approx(5.86 / math.sqrt(4) / math.sqrt(2))
    top, bottom = sides["divider"]
    unit = 2.06 / math.sqrt(1.41 * 65)
    assert math.hypot(top.sigma, bottom.sigma) == pytest.approx(unit * math.sqrt(1 / 2 + 1 / 3))


@pytest.mark.parametrize("case", ["contrib_netlist_unequal.sp", "contrib_netlist_branch.sp"])
def test_bad_netlist_fails(case):
    with pytest.raises(bench.BenchError):
        sides_of((CASES / case).read_text())


def test_shared_draw_and_missing_block_fail():
    with pytest.raises(bench.BenchError):
        sides_of(NETLIST.replace("xmsr2 X TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1",
                                 "xmsr2 X TRK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2"))
    start, end = NETLIST.index(".subckt ldo_divider"), NETLIST.index(".ends ldo_divider")
    with pytest.raises(bench.BenchError):
        sides_of(NETLIST[:start] + NETLIST[end + len(".ends ldo_divider"):])


# PERTURBATION

def block(name):
    subckts, _ = bench.parse_netlist(NETLIST)
    subckt = subckts[name]
    return [subckt.header, *subckt.lines, f".ends {name}"]


def test_gate_step_on_one_side_only():
    side = sides_of()["pair"][0]
    lines = bench.perturb(block("ldo_erramp"), side, 1e-3)
    assert "vcontrib1 contrib_gate0 INP dc 0.001" in lines
    assert sum(line.startswith("vcontrib") for line in lines) == 1
    stepped = [line.split()[0] for line in lines if " contrib_gate0 " in f" {line} " and line[0] == "x"]
    assert stepped == ["xm1a1", "xm1a2"]
    assert any(line.startswith("xm1b1 D1B INN ") for line in lines)


def test_series_step_at_the_chain_end():
    side = sides_of()["divider"][1]
    lines = bench.perturb(block("ldo_divider"), side, 45.0)
    assert "rcontrib S0 contrib_series 45" in lines
    assert any(line.startswith("xr3 contrib_series N3 ") for line in lines)
    assert any(line.startswith("xr2 N1 S40 ") for line in lines)


# FIGURES

def fake_values(gains, state_error=None):
    """Printed voltages of a macro with known gains, in mV per mV or per %, half as large at 10 mA."""
    sides = sides_of()
    steps, values = {}, {"base": {"light": 1.5, "full": 1.49, "tlight": 1.5, "tfull": 1.49}}
    for group in bench.GROUPS:
        for side_name, side, gain in zip("ab", sides[group.name], gains[group.name]):
            key = bench.copy_name(group.name, side_name)
            found = {}
            if side.kind == "gate":
                steps[key] = 1e-3
                step = 1.0
            else:
                steps[key] = 20.0
                found["unit"] = 10e3
                step = 20.0 / (side.count * 10e3) * 100
            found["light"] = 1.5 + gain * step * 1e-3
            found["full"] = 1.49 + gain * step * 0.5e-3
            found["tlight"], found["tfull"] = found["light"], found["full"]
            values[key] = found
    if state_error:
        key, error = state_error
        values[key]["tfull"] += error
    return values, sides, steps


GAINS = {group.name: (-1.0, 1.0) for group in bench.GROUPS}
GAINS.update(pair=(-1.665, 1.665), second=(2.5, -2.0), divider=(6.0, -6.0))


def test_known_gains_and_output_sigmas():
    values, sides, steps = fake_values(GAINS)
    out = bench.figures(values, bench.GROUPS, sides, steps)
    pair_a, pair_b = sides["pair"]
    assert out["pair_gain_a_light"] == pytest.approx(-1.665)
    assert out["pair_gain_light"] == pytest.approx(-1.665)
    assert out["pair_gain_full"] == pytest.approx(-0.8325)
    assert out["pair_out_light_mv"] == pytest.approx(1.665 * math.hypot(pair_a.sigma, pair_b.sigma))
    second_a, second_b = sides["second"]
    assert out["second_gain_light"] == pytest.approx(2.25)
    assert out["second_out_light_mv"] == pytest.approx(math.hypot(2.5 * second_a.sigma, 2.0 * second_b.sigma))
    assert out["divider_gain_light"] == pytest.approx(6.0)
    assert out["divider_sigma_pct"] == pytest.approx(2.06 / math.sqrt(1.41 * 65) * math.sqrt(1 / 2 + 1 / 3))
    assert out["error_light_mv"] == pytest.approx(0.0) and out["load_shift_mv"] == pytest.approx(-10.0)
    total = math.sqrt(sum(out[f"{group.name}_out_light_mv"] ** 2 for group in bench.GROUPS))
    assert out["total_light_mv"] == pytest.approx(total)
    assert out["total_full_mv"] == pytest.approx(total / 2)


@pytest.mark.parametrize("key", ["pair_a", "divider_b"])
def test_operating_point_off_its_transient_fails(key):
    values, sides, steps = fake_values(GAINS, state_error=(key, 2e-3))
    with pytest.raises(bench.BenchError):
        bench.figures(values, bench.GROUPS, sides, steps)
    values, sides, steps = fake_values(GAINS, state_error=(key, 0.2e-3))
    assert bench.figures(values, bench.GROUPS, sides, steps)["state_error_mv"] == pytest.approx(0.2)


# SIMULATOR OUTPUT

def test_read_prints_known_values():
    found = bench.read_prints((CASES / "contrib_op.log").read_text(), ["light", "unit", "full", "tlight", "tfull"])
    assert found["light"] == pytest.approx(1.5055084362)
    assert found["unit"] == pytest.approx(11102.31663)
    assert found["tfull"] == pytest.approx(1.498552)


@pytest.mark.parametrize("case", ["contrib_op_garbled.log", "contrib_op_missing.log"])
def test_read_prints_fails_on_bad_log(case):
    with pytest.raises(bench.BenchError):
        bench.read_prints((CASES / case).read_text(), ["light", "unit", "full", "tlight", "tfull"])


def fake_ngspice(folder, script):
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: no such vector light'\n",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'\n"])
def test_failed_simulation_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "contrib_base.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(deck)


def test_bench_exits_non_zero_on_extracted_core(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'light = 1.5'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo_core VIN VSS\nxm1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ldo_core\n")
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(netlist))]:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as leaving:
        bench.main()
    assert leaving.value.code not in (0, None)


# RECORD

def test_read_printed_known_values():
    found = sr.read_printed(CASES / "contrib_printed.log")
    assert found == {"vout_light_v": 1.50548, "vout_full_v": 1.49855, "pair_sigma_mv": 1.365,
                     "pair_gain_light": -1.66494}


@pytest.mark.parametrize("case", ["contrib_printed_nan.log", "contrib_printed_twice.log", "contrib_no_such.log"])
def test_read_printed_fails_on_bad_log(case):
    with pytest.raises(sr.RecordError):
        sr.read_printed(CASES / case)


def test_case_log_follows_signoff_line():
    text = (CASES / "contrib_sim.txt").read_text()
    assert record.case_log(text, "build/x", "tt") == Path("build/x/spec/contrib/tt/command.log")
    assert record.case_log(text, "build/x", "tt vdd=1.95") == Path("build/x/spec/contrib/tt_vdd_1.95/command.log")
    for where in ("ss_cold", "ff_hot"):
        with pytest.raises(sr.RecordError):
            record.case_log(text, "build/x", where)


def printed(gains):
    values, sides, steps = fake_values(gains)
    return bench.figures(values, bench.GROUPS, sides, steps)


def test_read_case_takes_every_group():
    case = record.read_case(printed(GAINS), "tt")
    assert case["groups"]["pair"]["gain_light"] == pytest.approx(-1.665)
    assert case["groups"]["divider"]["unit"] == "pct"
    assert case["groups"]["pair"]["units_a"] == 2
    assert case["total_full"] == pytest.approx(case["total_light"] / 2)


def test_read_case_fails_on_missing_or_wrong_figure():
    found = printed(GAINS)
    del found["cg_out_full_mv"]
    with pytest.raises(sr.RecordError):
        record.read_case(found, "tt")
    found = printed(GAINS)
    found["total_light_mv"] *= 2
    with pytest.raises(sr.RecordError):
        record.read_case(found, "tt")


def test_largest_in_either_order():
    light = dict(GAINS, mirror=(9.0, -9.0), second=(4.0, -3.0))
    heavy = dict(light, cg=(20.0, -20.0))
    cases = [record.read_case(printed(light), "a"), record.read_case(printed(heavy), "b")]
    for ordered in (cases, cases[::-1]):
        ranked = [name for name, _ in record.largest(ordered, "light")]
        assert ranked == ["mirror", "cg", "second"]
    shares = dict(record.largest(cases, "light", count=len(bench.GROUPS)))
    assert sum(shares.values()) == pytest.approx(1.0)


def test_describe_from_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    text = record.describe(path)
    assert text["pair"] == ("2 and 2 of 4/2 nfet_01v8_lvt", "xm1a1..xm1a2 against xm1b1..xm1b2")
    assert text["divider"] == ("2 over 3 of 1.41/65 res_high_po", "xr1..xr2 against xr3..xr5")
    assert text["load"][1] == "xm2a against xm2b"
    with pytest.raises(sr.RecordError):
        record.describe(tmp_path / "missing.spice")
