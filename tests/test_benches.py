import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
PROBLEM = re.compile(r"error|not available|failed!|aborted|too small", re.IGNORECASE)


class DeckFailure(Exception):
    pass


def may_fail(bench):
    for entry in CONFIG["bench"]:
        if entry["name"] == bench:
            return entry.get("may_fail", [])
    raise KeyError(bench)


def run_bench(folder, bench, standin, params=None, standin_params=None):
    """Run a bench deck in plain ngspice on a stand-in ldo and return its figures by name."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    for name, value in (params or {}).items():
        deck, count = re.subn(rf"^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", deck, count=1, flags=re.M)
        assert count == 1, name
    (folder / "benches").mkdir()
    (folder / "blocks").mkdir()
    (folder / "benches" / f"{bench}.sp").write_text(deck)
    header = "".join(f".param {name}={value}\n" for name, value in (standin_params or {}).items())
    standins = [standin] if isinstance(standin, str) else standin
    (folder / "blocks" / "ldo_all.sp").write_text(header + "".join((CASES / name).read_text() for name in standins))

    result = subprocess.run([ngspice, "-b", f"{bench}.sp"], cwd=folder / "benches",
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise DeckFailure(f"ngspice exit code {result.returncode}\n{log}")

    # a failed measure that the bench expects is no failure, as in the sign-off
    expected = [re.compile(rf"\b{name}\b") for name in may_fail(bench)]
    problems = [line for line in log.splitlines()
                if PROBLEM.search(line) and not any(name.search(line) for name in expected)]
    if problems:
        raise DeckFailure("\n".join(problems))

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


# LINE STEP

def test_linestep_excursion_of_each_edge(tmp_path):
    figures = run_bench(tmp_path, "linestep", "linestep_standin.sp")
    # high first and larger, high first and smaller, low first and larger, low first and smaller
    assert figures["excursion_mv"] == pytest.approx([30, 25, 12, 40], abs=0.02)


def test_linestep_run_that_stops_fails(tmp_path):
    with pytest.raises(DeckFailure, match="run stopped"):
        run_bench(tmp_path, "linestep", "standin_aborts.sp", standin_params={"t_abort": "7u"})


def test_linestep_missing_block_fails(tmp_path):
    with pytest.raises(DeckFailure, match="ldo_missing"):
        run_bench(tmp_path, "linestep", "standin_missing_block.sp")


# SUPPLY IMMUNITY

@pytest.mark.parametrize("freq, shift_mv", [(1e7, -7), (1e8, 12), (2.5e6, -7)])
def test_immunity_mean_shift(tmp_path, freq, shift_mv):
    # 2.5 periods fit in 1 us at 2.5 MHz, and a mean over them would read 25 mV high
    figures = run_bench(tmp_path, "immunity", "immunity_standin.sp", params={"freq": freq})
    assert figures["shift_mv"] == pytest.approx([shift_mv], abs=0.05)


def test_immunity_below_one_period_fails(tmp_path):
    with pytest.raises(DeckFailure, match="no whole period"):
        run_bench(tmp_path, "immunity", "immunity_standin.sp", params={"freq": 5e5})


def test_immunity_run_that_stops_fails(tmp_path):
    with pytest.raises(DeckFailure, match="run stopped"):
        run_bench(tmp_path, "immunity", "standin_aborts.sp", params={"freq": 1e7},
                  standin_params={"t_abort": "7u"})


def test_immunity_missing_block_fails(tmp_path):
    with pytest.raises(DeckFailure, match="ldo_missing"):
        run_bench(tmp_path, "immunity", "standin_missing_block.sp", params={"freq": 1e7})


# FAST LOAD EDGES

PATH_STANDIN = "fastload_standin_path.sp"

# The output settles lower after the step up in the first stand-in and higher in the second, so
# each extreme is read against the level before its edge in one and the level after it in the other.
# Each has a turning point just past the 100 ns of its burst, which a longer window would count.

def test_fastload_second_excursion_after_the_step_up(tmp_path):
    figures = run_bench(tmp_path, "fastload", ["fastload_standin_up.sp", PATH_STANDIN])
    assert figures["undershoot_mv"] == pytest.approx([175, 56], abs=0.02)
    assert figures["overshoot_mv"] == pytest.approx([102, 202], abs=0.02)
    assert figures["turns"] == [3, 1]


def test_fastload_second_excursion_after_the_step_down(tmp_path):
    figures = run_bench(tmp_path, "fastload", ["fastload_standin_down.sp", PATH_STANDIN])
    assert figures["undershoot_mv"] == pytest.approx([105, 205], abs=0.02)
    assert figures["overshoot_mv"] == pytest.approx([252, 103], abs=0.02)
    assert figures["turns"] == [1, 3]


def wave_rows(folder, name):
    return [[float(item) for item in line.split()]
            for line in (folder / "benches" / name).read_text().splitlines()]


def test_fastload_path_current(tmp_path):
    run_bench(tmp_path, "fastload", ["fastload_standin_up.sp", PATH_STANDIN], params={"path": 1})
    rows = wave_rows(tmp_path, "fastload_path.txt")
    assert all(len(row) == 2 for row in rows)
    path_ua = {round(row[0] * 1e9): row[1] for row in rows}
    # sink 100 uA, then source 40 uA, and nothing between
    assert path_ua[12030] == pytest.approx(-100, abs=0.01)
    assert path_ua[20050] == pytest.approx(40, abs=0.01)
    assert path_ua[16000] == pytest.approx(0, abs=1e-6)


def test_fastload_rows_need_no_path_devices(tmp_path):
    # as on the extracted core, where the path's devices have no names
    figures = run_bench(tmp_path, "fastload", ["fastload_standin_up.sp", "fastload_standin_nopath.sp"])
    assert figures["undershoot_mv"] == pytest.approx([175, 56], abs=0.02)
    assert all(len(row) == 6 for row in wave_rows(tmp_path, "fastload_wave.txt"))
    assert not (tmp_path / "benches" / "fastload_path.txt").exists()


def test_fastload_path_probe_without_path_fails(tmp_path):
    with pytest.raises(DeckFailure, match="xslew"):
        run_bench(tmp_path, "fastload", ["fastload_standin_up.sp", "fastload_standin_nopath.sp"],
                  params={"path": 1})


def test_fastload_run_that_stops_fails(tmp_path):
    with pytest.raises(DeckFailure, match="run stopped"):
        run_bench(tmp_path, "fastload", "standin_aborts.sp", standin_params={"t_abort": "15u"})


def test_fastload_without_gate_net_fails(tmp_path):
    # the linestep stand-in has no GATE net for the bench's probe
    with pytest.raises(DeckFailure, match="gate"):
        run_bench(tmp_path, "fastload", "linestep_standin.sp")


def test_fastload_missing_block_fails(tmp_path):
    with pytest.raises(DeckFailure, match="ldo_missing"):
        run_bench(tmp_path, "fastload", "standin_missing_block.sp")
