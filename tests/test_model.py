"""Tests of javboost/model.py: cases with answers worked out by hand, tight
enough to catch a factor of 2 in the clock frequency or a capacitance, and
block results that are missing or garbled, which must fail."""
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from javboost import model as m  # noqa: E402

F = 40e6
SQUARE = dict(n=1.0, phit=1e-4)   # the EKV law's square-law limit


def ideal_pump(c=3.6e-12, cpar=0.4e-12, vclk=1.8, vdd=1.8, iload=0.0, cload=2e-12):
    """Five stages with switches that settle in 0.4 ns, no diodes, an
    output diode whose threshold is 0.5 V, and no load but iload. With no
    dead time between the clocks no switch conducts backwards."""
    strong = m.Mos(k=1e-3, vt=0.5, vsat=1e9, **SQUARE)
    none = m.Mos(k=0.0, vt=10.0, vsat=1e3, **SQUARE)
    return m.Pump(c=[0.0] + [c] * 6, cpar=[0.0] + [cpar] * 6, vclk=vclk,
                  t_edge=0.05e-9, t_dead=0.0, switch=strong, diode=none,
                  pair_p=m.Mos(k=1e-4, vt=0.3, vsat=1e9, polarity=-1, **SQUARE),
                  pair_n=m.Mos(k=5e-4, vt=0.3, vsat=1e9, **SQUARE),
                  bootstrap=m.Mos(k=1e-3, vt=0.0, vsat=1e3, **SQUARE),
                  out=m.Mos(k=1e-2, vt=0.5, vsat=1e9, **SQUARE), cgate=5e-15,
                  cload=cload, iload=iload, rdiv=1e15, vdd=vdd,
                  supply=m.Mos(k=1e-2, vt=0.0, vsat=1e9, polarity=-1, **SQUARE), cvin=50e-15)


def test_stage_gain_equation():
    # 1.8 * 3.6/4.0 - 10u / (40M * 4p) = 1.62 - 0.0625
    pump = ideal_pump()
    assert m.ideal_stage_gain(pump, 3, io=10e-6, f=F) == pytest.approx(1.5575, abs=1e-9)
    # a factor of 2 in f or C moves it by 0.03 V or more
    assert abs(m.ideal_stage_gain(pump, 3, io=10e-6, f=2 * F) - 1.5575) > 0.03
    assert abs(m.ideal_stage_gain(ideal_pump(c=7.2e-12), 3, io=10e-6, f=F) - 1.5575) > 0.03


def test_open_circuit_output():
    # ideal switches, no load: each node gains alpha * VCLK, so
    # VOUT -> VDD + 5 * 0.9 * 1.8 - 0.5 = 9.4 V (the output diode's threshold)
    pump = ideal_pump()
    t, vout, _, s = m.run(pump, 3e-6)
    assert vout[-1] == pytest.approx(9.4, abs=0.1)
    # doubling Cpar lowers alpha to 0.818: 8.66 V
    t, vout, _, s = m.run(ideal_pump(cpar=0.8e-12), 3e-6)
    assert vout[-1] == pytest.approx(1.8 + 5 * 1.8 * 3.6 / 4.4 - 0.5, abs=0.1)


def test_loaded_output_drop():
    # with Io drawn from VOUT every stage loses Io/(f Ctot) per cycle: the
    # steady output is lower by about 5 * 10u / (40M * 4p) = 0.31 V plus the
    # output diode's extra drop at 10 uA, (10u/1e-2)^0.5 = 0.03 V
    t, vout, _, _ = m.run(ideal_pump(iload=10e-6), 6e-6)
    assert 9.4 - vout[-1] == pytest.approx(0.31 + 0.03, abs=0.08)


def test_mos_law():
    n = m.Mos(k=1e-4, vt=0.5, vsat=1e9, **SQUARE)
    # triode at small vds: g = 2 k vov
    assert n.current(2.5, 0.01, 0.0) / 0.01 == pytest.approx(2 * 1e-4 * 2.0, rel=0.01)
    # saturation: k vov^2, either end the source, sign from a to b
    assert n.current(2.5, 3.0, 0.0) == pytest.approx(4e-4, rel=1e-6)
    assert n.current(2.5, 0.0, 3.0) == pytest.approx(-4e-4, rel=1e-6)
    p = m.Mos(k=1e-4, vt=0.5, vsat=1e9, polarity=-1, **SQUARE)
    assert p.current(0.0, 2.5, 0.0) == pytest.approx(4e-4, rel=1e-6)


def test_fits_recover_known_laws():
    phit = m.thermal_voltage(27.0)
    law = m.Mos(k=2.4e-4, vt=0.62, vsat=0.8, n=1.3, phit=phit)
    v = np.arange(0.0, 4.0, 0.01)
    fitted = m.fit_saturation(v, law.diode(v), phit)
    sel = law.diode(v) > 1e-8
    assert np.allclose(fitted.diode(v[sel]), law.diode(v[sel]), rtol=0.05)
    sw = m.Mos(k=8e-4, vt=0.9, vsat=2.0, n=1.2, phit=phit)
    vgs = np.arange(0.0, 5.0, 0.02)
    g = sw.current(vgs, 0.05, 0.0) / 0.05
    fitted = m.fit_triode(vgs, g, 0.05, phit)
    sel = g > 0.1 * g.max()
    assert np.allclose(fitted.current(vgs[sel], 0.05, 0.0) / 0.05, g[sel], rtol=0.03)


def test_subthreshold_slope():
    # below threshold the current rises e-fold every n * phit
    law = m.Mos(k=1e-4, vt=0.8, vsat=1e3, n=1.4, phit=0.02585)
    i1, i2 = law.diode(0.40), law.diode(0.40 + 1.4 * 0.02585)
    assert i2 / i1 == pytest.approx(math.e, rel=0.02)


def test_series_pair_capacitance():
    # two 8 pF MIMs in series through a midpoint with 0.5 pF to ground:
    # C = 8*8/16.5 = 3.879 pF to the clock, Cpar = 8*0.5/16.5 = 0.242 pF
    caps = {("m4", "n4"): 8e-12, ("ckb", "m4"): 8e-12, ("m4", "vss"): 0.5e-12}
    c, cpar = m.node_capacitance(caps, "n4")
    assert c == pytest.approx(8 * 8 / 16.5 * 1e-12, rel=1e-6)
    assert cpar == pytest.approx(8 * 0.5 / 16.5 * 1e-12, rel=1e-6)


def test_regulation_between_trips():
    # skip mode holds VOUT about the trip points: the mean sits between the
    # lower trip and the upper trip plus one cycle's step into 20 pF
    pump = ideal_pump(iload=10e-6, cload=20e-12)
    loop = m.Loop(vref=1.2, ratio=12 / 65, offset=0.0, hysteresis=0.01, delay=10e-9)
    reg = m.regulate(pump, loop, t_end=8e-6)
    assert "mean" in reg
    assert loop.trip_down() < reg["mean"] < loop.trip_up() + 0.15
    assert 0 < reg["ripple"] < 0.4
    assert 0 < reg["duty"] < 1


def test_window_adds_in_quadrature():
    # 2 mV at FB is 10.83 mV at VOUT, 0.2 % of 6.5 V is 13 mV: 3 * 16.92 mV
    w = m.window_3sigma(2e-3, 2e-3, 0.0, 12 / 65)
    assert w == pytest.approx(3 * math.hypot(2e-3 * 65 / 12, 13e-3), rel=1e-6)


class DoneProcess:
    def __init__(self, rc):
        self.rc = rc

    def wait(self):
        return self.rc


def blocks_in(tmp_path, log):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3\n")
    b = m.Blocks(str(header), str(tmp_path / "cells.spice"), str(tmp_path))
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    return b, str(folder)


def test_missing_figure_fails(tmp_path):
    b, folder = blocks_in(tmp_path, "swing_cka_v = 1.8\n")
    with pytest.raises(m.ModelError):
        b.finish("clkgen", folder, DoneProcess(0), need=("swing_cka_v", "dead_rise_ns"))


def test_failed_run_fails(tmp_path):
    b, folder = blocks_in(tmp_path, "swing_cka_v = 1.8\n")
    with pytest.raises(m.ModelError):
        b.finish("clkgen", folder, DoneProcess(1), need=("swing_cka_v",))


def test_garbled_figure_is_not_read(tmp_path):
    b, folder = blocks_in(tmp_path, "swing_cka_v = 1.8.3\ndead_rise_ns = nan\n")
    with pytest.raises(m.ModelError):
        b.finish("clkgen", folder, DoneProcess(0), need=("swing_cka_v",))
    with pytest.raises(m.ModelError):
        b.finish("clkgen", folder, DoneProcess(0), need=("dead_rise_ns",))


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "diode.txt").write_text("0.0 1e-9\n0.1 garbled\n")
    with pytest.raises(m.ModelError):
        m.load_sweep(str(tmp_path), "diode.txt")
    with pytest.raises(m.ModelError):
        m.load_sweep(str(tmp_path), "missing.txt")


def test_mismatch_header(tmp_path):
    b, _ = blocks_in(tmp_path, "")
    h = b.mismatch_header(7)
    assert ".param MC_MM_SWITCH=1" in h and "seed=7" in h and "seed=1 " not in h


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert m.bench() == 2


def test_no_crossing_gives_a_lower_bound():
    # block results of the model bench at ss (tests/cases/model_ss.json), where
    # the model stays below 6.3 V for the whole regulate run
    with open(os.path.join(os.path.dirname(__file__), "cases", "model_ss.json")) as f:
        d = json.load(f)
    out = m.figures(m.from_json(d["blocks"]), d["vdd"], d["vref"])
    assert "ramp_model_us" not in out
    t_tr = d["blocks"]["transistors_ramp"]
    assert out["ramp_model_after_us"] == pytest.approx(5.1)
    assert out["ramp_error_pct"] == pytest.approx(100 * (5.1 - t_tr) / t_tr)
    assert out["vout_low_3sigma_v"] < d["blocks"]["transistors"]["vout_mean_v"] < out["vout_high_3sigma_v"]
