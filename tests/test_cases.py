"""javboost/measure.py on raw files that ngspice wrote (tests/cases/)."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from javboost import measure as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def case(name):
    return m.read_raw(os.path.join(CASES, f"{name}.raw"))


def test_case_formats():
    # sawtooth.raw is ngspice's default binary, supply.raw its ascii
    with open(os.path.join(CASES, "sawtooth.raw"), "rb") as f:
        assert b"\nBinary:\n" in f.read(1000)
    with open(os.path.join(CASES, "supply.raw"), "rb") as f:
        assert b"\nValues:\n" in f.read(1000)


def test_case_raw_files_are_small():
    for name in os.listdir(CASES):
        if name.endswith(".raw"):
            assert os.path.getsize(os.path.join(CASES, name)) < 50_000, name


def test_rc_crossing():
    # tau ln(10 / 3.7) with tau 1 us. Trapezoidal integration at a 2 ns step
    # is accurate to well under a step, so one step is the tolerance.
    raw = case("rc_cross")
    assert len(raw["time"]) > 700
    tc = m.fig_ramp(raw, VDD)["t_cross_us"]
    assert tc == pytest.approx(1.0 * math.log(10 / 3.7), abs=0.002)


def test_sawtooth_regulation():
    # skip cycles from 425.5 ns to 1225.5 ns, two whole triangle periods.
    # The triangle's corners are breakpoints, so its extremes are sampled.
    # A missed corner would cost up to 10 mV, the rise in one 5 ns step,
    # so the 1 mV tolerances still catch it.
    figs = m.fig_regulate(case("sawtooth"), VDD)
    assert figs["skip_cycles"] == 2
    assert figs["vout_mean_v"] == pytest.approx(6.5, abs=1e-3)
    assert figs["ripple_mv"] == pytest.approx(200.0, abs=1.0)
    assert figs["idd_ua"] == pytest.approx(200.0, rel=1e-3)


def test_sawtooth_span():
    raw = case("sawtooth")
    t0, t1, n = m.skip_span(raw["time"], raw["gclk"], VDD / 2)
    assert n == 2
    assert t0 == pytest.approx(425.5e-9, abs=0.05e-9)
    assert t1 == pytest.approx(1225.5e-9, abs=0.05e-9)


def test_supply_mean_current():
    # 20 whole clock periods at the end of the run; every edge is a
    # breakpoint, so the trapezoidal mean is exact but for rounding
    raw = case("supply")
    assert m.fig_powerdown(raw, VDD)["idd_ua"] == pytest.approx(1.5, rel=1e-3)


def test_burst_starts():
    # a start crosses 0.9 V 0.5 ns into its 1 ns edge, and ngspice lands on
    # both corners of the edge, so 0.05 ns is ample
    raw = case("bursts")
    starts = m.burst_starts(raw["time"], raw["gclk"], VDD / 2)
    periods = [10, 15, 30, 44, 50, 64, 75]
    assert len(starts) == len(periods)
    for s, p in zip(starts, periods):
        assert s == pytest.approx(25e-9 * p + 0.5e-9, abs=0.05e-9)


def test_burst_skip_cycles():
    # the last 1.5 us of the 2 us run holds the starts at periods 30 to 75
    raw = case("bursts")
    t0, t1, n = m.skip_span(raw["time"], raw["gclk"], VDD / 2)
    assert n == 4
    assert t0 == pytest.approx(750.5e-9, abs=0.05e-9)
    assert t1 == pytest.approx(1875.5e-9, abs=0.05e-9)
