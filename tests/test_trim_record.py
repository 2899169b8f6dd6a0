import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import simrecords as sr  # noqa: E402
import trim_record as tr  # noqa: E402


def test_trim_log_levels_add_up():
    code0, steps = tr.read_trim_log(CASES / "trim_log.log")
    assert code0 == pytest.approx(1.465)
    assert steps[0] == pytest.approx(2.0) and steps[-1] == pytest.approx(2.3)
    levels = tr.levels(code0, steps)
    assert len(levels) == 32
    # 31 steps from 2.00 to 2.30 mV sum to 66.65 mV
    assert levels[-1] - levels[0] == pytest.approx(66.65e-3)
    assert levels[1] - levels[0] == pytest.approx(2.0e-3)


@pytest.mark.parametrize("case", ["trim_log_short.log", "trim_log_garbled.log", "trim_log_none.log"])
def test_trim_log_incomplete_fails(case):
    with pytest.raises(sr.RecordError):
        tr.read_trim_log(CASES / case)


def test_model_levels_hold_code_16_and_rise():
    netlist = ROOT / "blocks" / "ldo_divider.sp"
    levels, unit, step = tr.model_levels(netlist, 1.5)
    assert levels[16] == pytest.approx(1.5)
    assert all(b > a for a, b in zip(levels, levels[1:]))
    assert 10e3 < unit < 20e3 and 40 < step < 100


def test_values_grouped_by_corner_and_spread_picks_farthest():
    values = tr.read_values(CASES / "trim_run", "vout_trimmed")
    assert sorted(values) == ["ss_cold", "tt"]
    assert len(values["tt"]) == 3
    mean, sigma, (where, worst) = tr.spread(values["tt"])
    assert mean == pytest.approx((1.501 + 1.499 + 1.497) / 3)
    assert worst == pytest.approx(1.497) and where == "tt sample 2"
    # the farthest value wins in either order
    assert tr.spread(list(reversed(values["tt"])))[2][1] == pytest.approx(1.497)


def test_values_missing_row_or_run_fails():
    with pytest.raises(sr.RecordError):
        tr.read_values(CASES / "trim_run", "vout_spread_light")
    with pytest.raises(sr.RecordError):
        tr.read_values(CASES / "no_such_run", "vout")
