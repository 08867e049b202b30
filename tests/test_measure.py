"""Known-waveform tests of javboost/measure.py: each signal has an answer
worked out by hand, tight enough to catch a factor of 2, a doubled ripple, a
wrong-sign edge, and a worst picked in either order; truncated and garbled raw
files must fail."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from javboost import measure as m  # noqa: E402
from rawfile import write_raw  # noqa: E402

VDD = 1.8
DT = 0.5e-9


def times(t1, dt=DT):
    return [i * dt for i in range(int(round(t1 / dt)) + 1)]


def en_wave(t, rise=100e-9, fall=None, rise2=None):
    out = []
    for x in t:
        on = x >= rise and (fall is None or x < fall or (rise2 is not None and x >= rise2))
        out.append(VDD if on else 0.0)
    return out


def regulation_wave(t, period=400e-9, burst=100e-9, vlo=6.4, vhi=6.6, t_on=0.0):
    """VOUT rises linearly during each burst (GCLK toggling) and falls
    linearly between bursts: a sawtooth between vlo and vhi."""
    vout, gclk = [], []
    for x in t:
        if x < t_on:
            vout.append(0.0)
            gclk.append(0.0)
            continue
        ph = (x - t_on) % period
        if ph < burst:
            vout.append(vlo + (vhi - vlo) * ph / burst)
            gclk.append(VDD if (ph % 25e-9) < 12.5e-9 else 0.0)
        else:
            vout.append(vhi - (vhi - vlo) * (ph - burst) / (period - burst))
            gclk.append(0.0)
    return vout, gclk


# ------------------------------------------------------------------ ramp
def test_crossing_known_slope(tmp_path):
    t = times(2e-6)
    vout = [max(0.0, 10e6 * (x - 100e-9)) for x in t]   # 10 V/us from 100 ns
    p = tmp_path / "ramp.raw"
    write_raw(p, {"time": t, "vout": vout, "en": en_wave(t)})
    figs = m.fig_ramp(m.read_raw(p), VDD)
    assert figs["t_cross_us"] == pytest.approx(0.63, abs=0.002)


def test_crossing_ignores_falling_edge(tmp_path):
    # VOUT starts high, falls through 6.3 V at 0.3 us (a falling edge, not
    # the crossing), bottoms out, then rises through 6.3 V at 1.2 us.
    t = times(2e-6)
    vout = [7.0 - 2.333e6 * x if x < 0.6e-6 else 5.6 + 1.0e6 * (x - 0.6e-6) * 7 / 6 for x in t]
    p = tmp_path / "ramp.raw"
    write_raw(p, {"time": t, "vout": vout, "en": en_wave(t)})
    tc = m.fig_ramp(m.read_raw(p), VDD)["t_cross_us"]
    assert tc == pytest.approx(1.2 - 0.1, abs=0.005)


def test_no_crossing_prints_nothing(tmp_path):
    t = times(1e-6)
    p = tmp_path / "ramp.raw"
    write_raw(p, {"time": t, "vout": [5.0 * x / 1e-6 for x in t], "en": en_wave(t)})
    assert m.fig_ramp(m.read_raw(p), VDD) == {}


# ------------------------------------------------------------- regulation
def reg_raw(path, vlo, vhi, idd=200e-6, iload=10e-6):
    t = times(3e-6)
    vout, gclk = regulation_wave(t, vlo=vlo, vhi=vhi)
    write_raw(path, {"time": t, "vout": vout, "en": en_wave(t, rise=0.0),
                     "xdut.gclk": gclk, "i(vdd)": [-idd] * len(t),
                     "i(vsink)": [iload] * len(t)})
    return m.read_raw(path)


def test_mean_and_ripple_known(tmp_path):
    figs = m.fig_regulate(reg_raw(tmp_path / "r.raw", 6.4, 6.6), VDD)
    assert figs["vout_mean_v"] == pytest.approx(6.5, abs=0.002)
    assert figs["ripple_mv"] == pytest.approx(200.0, abs=2.0)
    assert figs["idd_ua"] == pytest.approx(200.0, rel=1e-3)
    assert figs["skip_cycles"] >= 2


def test_doubled_ripple_is_doubled(tmp_path):
    a = m.fig_regulate(reg_raw(tmp_path / "a.raw", 6.4, 6.6), VDD)["ripple_mv"]
    b = m.fig_regulate(reg_raw(tmp_path / "b.raw", 6.3, 6.7), VDD)["ripple_mv"]
    assert b == pytest.approx(2 * a, rel=0.02)


def test_no_skip_cycle_prints_nothing(tmp_path):
    t = times(3e-6)
    gclk = [VDD if (x % 25e-9) < 12.5e-9 else 0.0 for x in t]   # never stops
    p = tmp_path / "c.raw"
    write_raw(p, {"time": t, "vout": [6.0] * len(t), "en": en_wave(t, rise=0.0),
                  "xdut.gclk": gclk, "i(vdd)": [-1e-4] * len(t)})
    assert m.fig_regulate(m.read_raw(p), VDD) == {}


def test_efficiency_known(tmp_path):
    # 6.5 V mean at 20 uA against 1.8 V at 200 uA: 130 uW / 360 uW = 36.1 %
    figs = m.fig_load20(reg_raw(tmp_path / "e.raw", 6.4, 6.6, idd=200e-6, iload=20e-6), VDD)
    assert figs["efficiency_pct"] == pytest.approx(100 * 6.5 * 20 / (1.8 * 200), rel=0.01)
    assert figs["vout_mean_v"] == pytest.approx(6.5, abs=0.002)


# ------------------------------------------------------- disable, restart
def test_disable_time_known(tmp_path):
    t = times(3e-6)
    fall = 1.0e-6
    # 6.5 V until EN falls, then an exponential with tau 200 ns: below 0.5 V
    # after 200 ns * ln(13) = 0.513 us
    vout = [6.5 if x < fall else 6.5 * math.exp(-(x - fall) / 200e-9) for x in t]
    p = tmp_path / "d.raw"
    write_raw(p, {"time": t, "vout": vout, "en": en_wave(t, fall=fall)})
    figs = m.fig_disable(m.read_raw(p), VDD)
    assert figs["t_below_0v5_us"] == pytest.approx(0.2 * math.log(13), abs=0.002)


def test_restart_measured_from_second_enable(tmp_path):
    t = times(5e-6)
    r2 = 2.0e-6
    vout = [max(0.0, 10e6 * (x - 100e-9)) if x < 1.0e-6 else
            (0.2 if x < r2 else 0.2 + 5e6 * (x - r2)) for x in t]
    p = tmp_path / "s.raw"
    write_raw(p, {"time": t, "vout": vout, "en": en_wave(t, fall=1.0e-6, rise2=r2)})
    figs = m.fig_restart(m.read_raw(p), VDD)
    assert figs["t_cross_us"] == pytest.approx(6.1 / 5, abs=0.002)   # 1.22 us


def test_powerdown_mean_current(tmp_path):
    t = times(1.005e-6, dt=0.1e-9)
    # 1 uA steady plus a clock-rate spike that averages to 0.5 uA
    idd = [-(1e-6 + (0.5e-6 * 2 if (x % 25e-9) < 12.5e-9 else 0.0)) for x in t]
    p = tmp_path / "p.raw"
    write_raw(p, {"time": t, "vout": [0.0] * len(t), "en": [0.0] * len(t), "i(vdd)": idd})
    assert m.fig_powerdown(m.read_raw(p), VDD)["idd_ua"] == pytest.approx(1.5, abs=0.02)


# ------------------------------------------------------------ stress
NETLIST = """* stress test netlist
.subckt cellx a b c
xm1 a b c c sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xc1 a c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
x1 n1 n2 0 cellx
x2 n3 n4 0 cellx
dj1 n2 n4 jb_pw2dn area=10 pj=10
"""


def stress_case(tmp_path, v1, v3):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    t = [0.0, 1e-9, 2e-9]
    raw = tmp_path / "stress.raw"
    write_raw(raw, {"time": t, "n1": [0.0, v1, 0.0], "n2": [0.0] * 3,
                    "n3": [0.0, v3, 0.0], "n4": [0.0] * 3})
    return m.fig_stress(m.read_raw(raw), VDD, [str(net)])


def test_stress_worst_in_either_order(tmp_path):
    # a 4.0 V drain on one cell and 2.0 V on the other: the MIM (4.0 / 5.0)
    # is the worst share, whichever instance holds it
    a = stress_case(tmp_path, 4.0, 2.0)["rating_ratio"]
    b = stress_case(tmp_path, 2.0, 4.0)["rating_ratio"]
    assert a == pytest.approx(0.8, abs=1e-6)
    assert b == pytest.approx(0.8, abs=1e-6)


ONE_NFET = """* one switch
xm1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
"""


def one_nfet(tmp_path, vd, vg, vs):
    net = tmp_path / "run.sp"
    net.write_text(ONE_NFET)
    raw = tmp_path / "stress.raw"
    write_raw(raw, {"time": [0.0, 1e-9], "d": [0.0, vd], "g": [0.0, vg], "s": [0.0, vs]})
    return m.fig_stress(m.read_raw(raw), VDD, [str(net)])["rating_ratio"]


def test_stress_gate_to_drain_is_drain_rated(tmp_path):
    # gate 0 V, drain 6.6 V, source 0 V (a discharge switch that is off):
    # 6.6 of the drain's 10.5 V, not 6.6 of the gate's 5.5 V
    assert one_nfet(tmp_path, 6.6, 0.0, 0.0) == pytest.approx(6.6 / 10.5, abs=1e-6)
    # the same terminals swapped: the lower terminal is the source
    assert one_nfet(tmp_path, 0.0, 0.0, 6.6) == pytest.approx(6.6 / 10.5, abs=1e-6)


def test_stress_gate_below_both_terminals(tmp_path):
    # gate 0 V under a switch whose terminals both sit at 6.05 V: 6.05 V gate
    # to source, 1.1 of 5.5 V; body at 0 V: 6.05 V of source-body, 1.1 too
    assert one_nfet(tmp_path, 6.05, 0.0, 6.05) == pytest.approx(6.05 / 5.5, abs=1e-6)


def test_stress_junction_diode_forward(tmp_path):
    # the diode dj1 (anode n2, cathode n4): n2 held 0.2 V above n4
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    raw = tmp_path / "stress.raw"
    write_raw(raw, {"time": [0.0, 1e-9], "n1": [0.0, 1.0], "n2": [0.0, 0.2],
                    "n3": [0.0, 1.0], "n4": [0.0, 0.0]})
    figs = m.fig_stress(m.read_raw(raw), VDD, [str(net)])
    assert figs["well_fwd_v"] == pytest.approx(0.2, abs=1e-6)


def test_stress_forward_bias_counts(tmp_path):
    # the drain 0.45 V below its body (body at 0): 0.45 V forward, 1.5 of 0.3 V
    figs = stress_case(tmp_path, -0.45, 1.0)
    assert figs["well_fwd_v"] == pytest.approx(0.45, abs=1e-6)
    assert figs["rating_ratio"] == pytest.approx(1.5, abs=1e-6)


# ------------------------------------------------------- broken raw files
def test_ascii_raw_reads_the_same(tmp_path):
    t = times(2e-6)
    vout = [max(0.0, 10e6 * (x - 100e-9)) for x in t]
    p = tmp_path / "a.raw"
    write_raw(p, {"time": t, "vout": vout, "en": en_wave(t)}, binary=False)
    assert m.fig_ramp(m.read_raw(p), VDD)["t_cross_us"] == pytest.approx(0.63, abs=0.002)


def test_truncated_raw_fails(tmp_path):
    t = times(1e-6)
    p = tmp_path / "t.raw"
    write_raw(p, {"time": t, "vout": [1.0] * len(t), "en": en_wave(t)})
    data = p.read_bytes()
    p.write_bytes(data[: len(data) - 100])
    with pytest.raises(m.RawError):
        m.read_raw(p)


def test_truncated_ascii_raw_fails(tmp_path):
    t = times(1e-6)
    p = tmp_path / "t.raw"
    write_raw(p, {"time": t, "vout": [1.0] * len(t), "en": en_wave(t)}, binary=False)
    data = p.read_bytes()
    p.write_bytes(data[: len(data) // 2])
    with pytest.raises(m.RawError):
        m.read_raw(p)


def test_garbled_raw_fails(tmp_path):
    p = tmp_path / "g.raw"
    p.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(m.RawError):
        m.read_raw(p)


def test_garbled_ascii_value_fails(tmp_path):
    t = times(1e-7)
    p = tmp_path / "g.raw"
    write_raw(p, {"time": t, "vout": [1.0] * len(t)}, binary=False)
    p.write_bytes(p.read_bytes().replace(b"1.000000000000e+00", b"1.0000000x0000e+00", 1))
    with pytest.raises(m.RawError):
        m.read_raw(p)


def test_missing_raw_exits_nonzero(tmp_path):
    r = subprocess.run([sys.executable, "javboost/measure.py", "ramp", str(tmp_path / "none.raw")],
                       cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "t_cross_us" not in r.stdout
