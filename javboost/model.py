#!/usr/bin/env python3
"""javboost's error budget: the pump stepped through each clock cycle, the
skip-mode loop around it, and the regulation window.

    python3 javboost/model.py bench      the model bench (a signoff command bench)
    python3 javboost/model.py blocks     the same without the transistors' regulate run
    python3 javboost/model.py records DIR OUT.md [OUT.png]
                                         sweeps from the model.json files under DIR

The stage gain per half cycle is

    dV = VCLK * C / (C + Cpar) - Io / (f * (C + Cpar))

Node k carries C to its clock and Cpar to ground. A clock edge moves it by
alpha * VCLK, alpha = C / (C + Cpar); in the half cycle that follows, charge
flows from the high node to the low one through the stage's switch and its
start-up diode, and every node follows dV = I dt / (C + Cpar). The switch's
gate is stepped too: the pair pulls it to the next node or to the previous
one, and the edges couple into it through the switch and the extracted
wiring. The charge that runs back while the clocks move is what the gate
lets through, not a fitted share. The Io/(f C) term is what the load draws
from the last node between transfers.
"""
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace as dc_replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from javboost import measure  # noqa: E402

FCLK = 40e6           # Hz
VCROSS = 6.3          # V
STAGES = 5
SUBSTEPS = 200        # integration steps per clock cycle
VTRIP_NOMINAL = 6.5   # V, VREF * 65 / 12


class ModelError(Exception):
    """A block result that is missing or cannot be used."""


# ---------------------------------------------------------------------------
# device laws, fitted to the block runs

@dataclass
class Mos:
    """The EKV interpolation of a long-channel MOSFET, source-referenced,
    with velocity saturation:

        I = 4 n^2 phit^2 k [F(xs) - F(xd)] / (1 + vov / vsat)
        F(x) = ln^2(1 + exp(x / 2)),  xs = vp / phit,  xd = (vp - vds) / phit
        vp = (vgs - vt) / n,  vov = 2 n phit ln(1 + exp(xs / 2))

    which is k vov^2 in saturation and k (2 n vov vds - n^2 vds^2) in triode
    above threshold, and exponential with slope n phit below it. polarity -1
    is a PMOS (every voltage negated)."""
    k: float
    vt: float
    vsat: float
    polarity: int = 1
    n: float = 1.3
    phit: float = 0.02585

    def _law(self, vgs, vds):
        vp = (vgs - self.vt) / self.n
        xs = vp / self.phit
        xd = (vp - vds) / self.phit
        fs = np.logaddexp(0.0, xs / 2) ** 2
        fd = np.logaddexp(0.0, xd / 2) ** 2
        vov = 2 * self.n * self.phit * np.logaddexp(0.0, xs / 2)
        return 4 * self.n ** 2 * self.phit ** 2 * self.k * (fs - fd) / (1 + vov / self.vsat)

    def current(self, vg, va, vb):
        """Current from a to b, either end acting as the source."""
        p = self.polarity
        vg, va, vb = p * vg, p * va, p * vb
        vs = np.minimum(va, vb)
        i = self._law(vg - vs, np.abs(va - vb))
        return p * np.sign(va - vb) * i

    def diode(self, v):
        """Diode-connected, v from drain (and gate) to source."""
        v = np.maximum(v, 0.0)
        return self._law(v, v)


def thermal_voltage(temp_c):
    return 8.617333e-5 * (temp_c + 273.15)


def fit_saturation(v, i, phit, imin=1e-9, imax=1e-3):
    """k, vt, vsat, n of Mos.diode() to a diode-connected sweep, least
    squares in log(i)."""
    v, i = np.abs(v), np.abs(i)
    sel = (i >= imin) & (i <= imax)
    if sel.sum() < 5:
        raise ModelError("diode sweep has too few points in range")
    best = None
    for n in (1.1, 1.2, 1.3, 1.4, 1.5, 1.7):
        for vt in np.arange(0.2, 1.6, 0.01):
            for vsat in (0.3, 0.5, 0.8, 1.2, 2.0, 3.0, 5.0, 1e3):
                law = Mos(1.0, vt, vsat, 1, n, phit)
                shape = law.diode(v[sel])
                if np.any(shape <= 0):
                    continue
                lk = np.mean(np.log(i[sel]) - np.log(shape))
                err = np.sum((lk + np.log(shape) - np.log(i[sel])) ** 2)
                if best is None or err < best[0]:
                    best = (err, math.exp(lk), vt, vsat, n)
    if best is None:
        raise ModelError("diode sweep cannot be fitted")
    _, k, vt, vsat, n = best
    return Mos(k, vt, vsat, 1, n, phit)


def fit_triode(vgs, g, vds, phit):
    """k, vt, vsat, n of Mos to a conductance sweep at small vds, least
    squares on g above a tenth of its peak."""
    sel = g > 0.1 * g.max()
    best = None
    for n in (1.1, 1.2, 1.3, 1.4, 1.5, 1.7):
        for vt in np.arange(0.2, 1.6, 0.01):
            for vsat in (0.3, 0.5, 0.8, 1.2, 2.0, 3.0, 5.0, 1e3):
                shape = Mos(1.0, vt, vsat, 1, n, phit).current(vgs[sel], vds, 0.0) / vds
                k = np.sum(shape * g[sel]) / max(np.sum(shape * shape), 1e-300)
                err = np.sum((k * shape - g[sel]) ** 2)
                if best is None or err < best[0]:
                    best = (err, k, vt, vsat, n)
    _, k, vt, vsat, n = best
    return Mos(k, vt, vsat, 1, n, phit)


# ---------------------------------------------------------------------------
# the pump

@dataclass
class Pump:
    """Nodes 0..6 are VIN, N1..N5 and N6, node 7 is VOUT. CKA drives N1, N3
    and N5, CKB drives N2, N4 and N6. Stage k (1..5) moves charge from node
    k-1 to node k through its switch MSk and start-up diode MDk; MSk's gate
    Gk is pulled to node k+1 by MPk and to node k-1 by MNk, both gated by
    node k."""
    c: list                # F, node to its clock (series pairs reduced)
    cpar: list             # F, node to ground
    vclk: float            # V, clock swing at the pump
    t_edge: float          # s, clock edge, 10-90 % stretched to 0-100 %
    t_dead: float          # s, between one clock's fall and the other's rise
    switch: Mos            # MS1..MS5
    diode: Mos             # MD1..MD5
    pair_p: Mos            # MP1..MP5
    pair_n: Mos            # MN1..MN5
    bootstrap: Mos         # MB6
    out: Mos               # output diode, N5 to VOUT
    cgate: np.ndarray      # F, each gate node Gk
    gate_coupling: np.ndarray = None   # 5 x 8, share of a move of node j that reaches Gk
    cload: float = 20e-12  # F at VOUT
    iload: float = 10e-6   # A
    rdiv: float = 6.5e6    # ohm, divider
    vdd: float = 1.8       # V
    supply: Mos = None     # MPIN, VDD to VIN with its gate at 0 V
    cvin: float = 50e-15   # F at VIN
    t_first_edge: float = 5e-9   # s from EN to the first CKA rise

    def alpha(self, k):
        return self.c[k] / (self.c[k] + self.cpar[k])

    def ctot(self, k):
        return self.c[k] + self.cpar[k]


def ideal_stage_gain(pump, k, io=0.0, f=FCLK):
    """The stage-gain equation for node k."""
    return pump.vclk * pump.alpha(k) - io / (f * pump.ctot(k))


def clock_levels(pump, t_in_cycle, f=FCLK):
    """(CKA, CKB) as shares of the swing at a time within a pumped cycle.

    The cycle starts as CKB falls; CKA rises after the dead time, falls at
    half a period, and CKB rises a dead time after that."""
    half = 0.5 / f
    te, td = pump.t_edge, pump.t_dead

    def ramp(x):
        return np.clip(x / te, 0.0, 1.0)

    cka = ramp(t_in_cycle - te - td) - ramp(t_in_cycle - half)
    ckb = 1.0 - ramp(t_in_cycle) + ramp(t_in_cycle - half - te - td)
    return cka, ckb


class State:
    """Node voltages v[0..7], gate voltages g[1..5], the clocks' levels and counters."""

    def __init__(self, pump):
        self.v = np.zeros(8)
        self.v[0] = pump.vdd
        self.g = np.zeros(6)
        self.cka = 0.0
        self.ckb = 0.0
        self.q_forward = np.zeros(6)
        self.q_reverse = np.zeros(6)
        self.q_out = 0.0
        self.peaks = []      # (lowest, highest) VOUT within each cycle
        self.q_supply = 0.0  # from VDD, through MPIN and the clock drivers
        self.q_history = []  # q_supply at each cycle's start


def step(pump, s, dt, cka, ckb):
    """Advance the state by dt with the clocks moving to (cka, ckb)."""
    v, g = s.v, s.g
    ctot = np.array([1.0] + [pump.ctot(k) for k in range(1, 7)] + [pump.cload])
    alpha = np.array([0.0] + [pump.alpha(k) for k in range(1, 7)] + [0.0])
    on_a = np.array([0, 1, 0, 1, 0, 1, 0, 0], dtype=float)
    on_b = np.array([0, 0, 1, 0, 1, 0, 1, 0], dtype=float)
    kick = alpha * pump.vclk * ((cka - s.cka) * on_a + (ckb - s.ckb) * on_b)
    v_start = v.copy()
    dclk = pump.vclk * np.array([0.0, cka - s.cka, ckb - s.ckb, cka - s.cka, ckb - s.ckb,
                                 cka - s.cka, ckb - s.ckb, 0.0])
    high = np.array([0.0, cka, ckb, cka, ckb, cka, ckb, 0.0]) > 0.5
    v += kick
    s.cka, s.ckb = cka, ckb
    if pump.gate_coupling is not None:
        g[1:6] += pump.gate_coupling @ kick
    v_before = v.copy()

    lower, upper, rail = v[0:5], v[1:6], v[2:7]

    # VIN sits behind MPIN: backward Euler on the secant conductances of
    # MPIN and stage 1, as for the gates below
    g_in = -pump.supply.current(0.0, v[0], pump.vdd) / _nonzero(pump.vdd - v[0])
    g_1 = (pump.switch.current(g[1], v[0], v[1]) + pump.diode.diode(v[0] - v[1])) / _nonzero(v[0] - v[1])
    v[0] = (pump.cvin * v[0] + dt * (g_in * pump.vdd + g_1 * v[1])) / (pump.cvin + dt * (g_in + g_1))
    s.q_supply += g_in * (pump.vdd - v[0]) * dt

    # the gate's time constant is tens of ps: backward Euler on the pair's
    # secant conductances, ahead of the switch, keeps it at the node step
    gate = g[1:6]
    g_up = pump.pair_p.current(upper, rail, gate) / _nonzero(rail - gate)
    g_down = pump.pair_n.current(upper, gate, lower) / _nonzero(gate - lower)
    g[1:6] = (pump.cgate * gate + dt * (g_up * rail + g_down * lower)) / (
        pump.cgate + dt * (g_up + g_down))

    i_switch = pump.switch.current(g[1:6], lower, upper)
    i_diode = pump.diode.diode(lower - upper)
    s.q_forward[1:] += np.maximum(i_switch, 0.0) * dt
    s.q_reverse[1:] += np.maximum(-i_switch, 0.0) * dt
    dq = (i_switch + i_diode) * dt
    v[1:6] += dq / ctot[1:6]
    v[1:5] -= dq[1:] / ctot[1:5]

    i_boot = pump.bootstrap.diode(v[5] - v[6])
    i_out = pump.out.diode(v[5] - v[7])
    i_load = pump.iload * math.tanh(max(v[7], 0.0) / 0.1) + max(v[7], 0.0) / pump.rdiv
    v[6] += i_boot * dt / ctot[6]
    v[5] -= (i_boot + i_out) * dt / ctot[5]
    v[7] += (i_out - i_load) * dt / ctot[7]
    s.q_out += i_out * dt
    if pump.gate_coupling is not None:
        g[1:6] += pump.gate_coupling @ (v - v_before)

    # a clock driver that is high draws its capacitors' charge from VDD
    c = np.array([0.0] + list(pump.c[1:7]) + [0.0])
    s.q_supply += float(np.sum(high * c * (dclk - (v - v_start))))


def _nonzero(x, eps=1e-9):
    return np.where(np.abs(x) < eps, eps, x)


def run(pump, t_end, enabled=None, state=None, f=FCLK, substeps=SUBSTEPS, trace=None):
    """Step the pump and the output for t_end seconds after EN.

    enabled(t, vout) says whether the next whole clock cycle is pumped (skip
    mode); None pumps every cycle. Returns (t, vout, pumped) at every cycle's
    start and the final state."""
    period = 1.0 / f
    dt = period / substeps
    s = state if state is not None else State(pump)
    t = 0.0
    while t < pump.t_first_edge - 1e-15:
        step(pump, s, dt, 0.0, 0.0)
        t += dt
    times, vouts, pumped = [t], [s.v[7]], [False]
    s.q_history.append(s.q_supply)
    cycle_times = np.arange(substeps) * dt + dt
    while t < t_end - 1e-15:
        on = enabled is None or enabled(t, s.v[7])
        hi = lo = s.v[7]
        for x in cycle_times:
            if on:
                cka, ckb = clock_levels(pump, x, f)
                if t == times[0] and x <= pump.t_edge + pump.t_dead:
                    ckb = 0.0      # CKB starts low: the first edge is CKA's rise
            else:
                cka, ckb = s.cka, s.ckb
            step(pump, s, dt, cka, ckb)
            hi, lo = max(hi, s.v[7]), min(lo, s.v[7])
            if trace is not None:
                trace.append((t + x, s.v[7]))
        s.peaks.append((lo, hi))
        s.q_history.append(s.q_supply)
        t += period
        times.append(t)
        vouts.append(s.v[7])
        pumped.append(on)
    return np.array(times), np.array(vouts), np.array(pumped), s


def ramp_time(pump, t_end=3.1e-6):
    """First crossing of VCROSS after EN, in seconds, or None."""
    t, vout, _, _ = run(pump, t_end)
    return measure.first_crossing(t, vout, VCROSS)


# ---------------------------------------------------------------------------
# capacitances of the extracted core

NODE_CLOCK = {"n1": "cka", "n2": "ckb", "n3": "cka", "n4": "ckb", "n5": "cka", "n6": "ckb"}
MIDPOINT = {"n4": "m4", "n5": "m5", "n6": "m6"}


def read_subckt(path, name):
    """Lines of one subcircuit, continuation lines joined, lower case."""
    lines, inside = [], False
    with open(path) as f:
        for raw in f:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines and inside:
                lines[-1] += " " + line[1:]
                continue
            low = line.lower()
            if low.startswith(".subckt") and low.split()[1] == name:
                inside = True
                continue
            if inside and low.startswith(".ends"):
                return lines
            if inside:
                lines.append(low)
    raise ModelError(f"{path}: no subcircuit {name}")


def pump_capacitors(lines, mim_unit):
    """{(a, b): farads} between pairs of nets, MIM units and extracted wiring.

    mim_unit(kind, w, l) gives one unit's capacitance at the corner."""
    caps = {}

    def add(a, b, c):
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + c

    for line in lines:
        words = line.split()
        if words[0].startswith("c"):
            add(words[1], words[2], float(words[3]))
        elif words[0].startswith("x") and "cap_mim" in line:
            kind = next(w for w in words if w.startswith("sky130_fd_pr__cap_mim"))
            params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            add(words[1], words[2], mim_unit(kind, float(params["w"]), float(params["l"])))
    return caps


def gate_coupling(caps, cgate):
    """(share of a move of VIN, N1..N6 or VOUT that reaches each gate Gk,
    each gate's whole capacitance).

    The switch's own gate capacitance couples half to each end while it
    conducts; the extracted wiring adds its own capacitors."""
    names = ["vin", "n1", "n2", "n3", "n4", "n5", "n6", "vout"]
    k = np.zeros((5, 8))
    totals = np.zeros(5)
    for i in range(5):
        gate = f"g{i + 1}"
        total = cgate + sum(c for (a, b), c in caps.items() if gate in (a, b))
        row = np.zeros(8)
        row[i] += 0.5 * cgate
        row[i + 1] += 0.5 * cgate
        for j, n in enumerate(names):
            row[j] += caps.get(tuple(sorted((gate, n))), 0.0)
        k[i] = row / total
        totals[i] = total
    return k, totals


def node_capacitance(caps, node):
    """(C to its clock, Cpar to ground) of a pump node, its midpoint floating."""
    clock = NODE_CLOCK[node]

    def between(a, b):
        return caps.get(tuple(sorted((a, b))), 0.0)

    def total(a, exclude=()):
        return sum(c for (x, y), c in caps.items()
                   if a in (x, y) and not ({x, y} & set(exclude)))

    c_direct = between(node, clock)
    mid = MIDPOINT.get(node)
    if mid is None:
        return c_direct, total(node, exclude=(clock,))
    c_top = between(node, mid)
    c_bottom = between(mid, clock)
    c_mid = total(mid, exclude=(node, clock))
    s = c_top + c_bottom + c_mid
    c_eff = c_top * c_bottom / s + c_direct
    c_par = c_top * c_mid / s + total(node, exclude=(clock, mid))
    return c_eff, c_par


# ---------------------------------------------------------------------------
# regulation: skip mode, ripple and the error budget

@dataclass
class Loop:
    """The comparator and divider as the loop sees them, referred to VOUT."""
    vref: float            # V
    ratio: float           # FB / VOUT, nominal 12/65
    offset: float          # V at FB, nominal (systematic) offset
    hysteresis: float      # V at FB, trip up less trip down
    delay: float           # s, comparator decision to CMP

    def trip_up(self):
        return (self.vref + self.offset + self.hysteresis / 2) / self.ratio

    def trip_down(self):
        return (self.vref + self.offset - self.hysteresis / 2) / self.ratio


def skip_mode(loop):
    """enabled(t, vout) for run(): CMP with hysteresis and delay; a cycle is
    pumped while CMP was low at its start (the clock gate passes whole cycles)."""
    history = []
    state = {"decision": False}

    def enabled(t, vout):
        history.append((t, vout))
        # CMP now is the decision taken at t - delay
        t_seen = t - loop.delay
        seen = [v for (tt, v) in history if tt <= t_seen]
        if seen:
            v = seen[-1]
            if v > loop.trip_up():
                state["decision"] = True
            elif v < loop.trip_down():
                state["decision"] = False
        while len(history) > 2 and history[1][0] <= t_seen:
            history.pop(0)
        return not state["decision"]

    return enabled


REGULATE_T_END = 5.1e-6   # s, as the regulate bench


def regulate(pump, loop, t_end=REGULATE_T_END, t_settle=2.0e-6, window=1.5e-6):
    """The regulate bench on the model: the first crossing of VCROSS, then
    over whole skip cycles in the last `window` of t_settle after it the mean
    and ripple of VOUT, the share of cycles pumped and the pump's mean supply
    current (MPIN and the clock drivers' capacitor charge). {} when VOUT
    never crosses; no mean when fewer than two bursts start in the window."""
    trace = []
    t, vout, pumped, s = run(pump, t_end, enabled=skip_mode(loop), trace=trace)
    tc = measure.first_crossing(t, vout, VCROSS)
    if tc is None:
        return {}
    out = {"t_cross": tc, "trace": np.array(trace)}
    t1 = tc + t_settle
    starts = [i for i in range(1, len(pumped))
              if pumped[i] and not pumped[i - 1] and t1 - window <= t[i] <= t1]
    if len(starts) < 2:
        return out
    i0, i1 = starts[0], starts[-1]
    peaks = np.array(s.peaks[i0:i1])
    out["mean"] = float(np.mean(vout[i0:i1 + 1]))
    out["ripple"] = float(peaks[:, 1].max() - peaks[:, 0].min())
    out["duty"] = float(np.mean(pumped[i0 + 1:i1 + 1]))
    out["i_pump"] = (s.q_history[i1] - s.q_history[i0]) / (t[i1] - t[i0])
    return out


def supply_current(r, reg):
    """Mean VDD current in regulation: the pump's, the clock generator's own
    switching for the share of cycles pumped, and the comparator's bias."""
    clk = r["clkgen"]
    return (reg["i_pump"] + 1e-6 * clk["idd_ovh_ua"] * reg["duty"]
            + 1e-6 * r["comparator"]["icc_ua"])


def window_3sigma(sigma_offset, sigma_ratio, sigma_noise, ratio, vtrip=VTRIP_NOMINAL):
    """3 sigma of the trip point at VOUT, in volts.

    sigma_offset and sigma_noise are volts at FB, sigma_ratio a fraction of
    the ratio; the three are independent, so they add in quadrature."""
    v_offset = sigma_offset / ratio
    v_ratio = vtrip * sigma_ratio
    v_noise = sigma_noise / ratio
    return 3.0 * math.sqrt(v_offset ** 2 + v_ratio ** 2 + v_noise ** 2)


# ---------------------------------------------------------------------------
# block runs at the bench's corner

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SEEDS = range(1, 31)          # mismatch draws, as the sample rows



def instance_sizes(path, name):
    """{param: value} of one instance line of a circuit file (w, l, ad, ...)."""
    with open(path) as f:
        for line in f:
            words = line.split()
            if words and words[0].lower() == name.lower():
                return {k: float(v) for k, v in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}
    raise ModelError(f"{path}: no instance {name}")


class Blocks:
    """Runs decks on the bench's header and netlist, one folder each."""

    def __init__(self, header, netlist, workdir):
        self.header = open(header).read()
        self.netlist = netlist
        self.workdir = workdir

    def _write(self, name, body, header):
        folder = os.path.join(self.workdir, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write(f"* model bench: {name}\n{header}\n.include {self.netlist}\n{body}\n")
        return folder

    def start(self, name, body, header=None):
        folder = self._write(name, body, header if header is not None else self.header)
        log = open(os.path.join(folder, "run.log"), "w")
        env = dict(os.environ, ROOT=ROOT)   # for the decks' nested $ROOT includes
        return folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                        stdout=log, stderr=subprocess.STDOUT)

    def finish(self, name, folder, proc, need=()):
        rc = proc.wait()
        text = open(os.path.join(folder, "run.log")).read()
        figures = {}
        for line in text.splitlines():
            m = FIGURE.match(line)
            if m:
                figures[m.group(1).lower()] = float(m.group(2))
        if rc != 0:
            raise ModelError(f"{name}: ngspice exited {rc} ({folder}/run.log)")
        missing = [k for k in need if k not in figures]
        if missing:
            raise ModelError(f"{name}: no {', '.join(missing)} in {folder}/run.log")
        return folder, figures

    def run(self, name, body, need=(), header=None):
        folder, proc = self.start(name, body, header)
        return self.finish(name, folder, proc, need)

    def mismatch_header(self, seed):
        """The header with the kit's mismatch switched on and a seed of its own."""
        h = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0", ".param MC_MM_SWITCH=1", self.header)
        h2 = re.sub(r"(?im)^(\.option\s+.*?)\bseed\s*=\s*\d+", rf"\1seed={seed}", h)
        if h2 == h:
            h2 = h + f"\n.option seed={seed}\n"
        if "MC_MM_SWITCH=1" not in h2:
            raise ModelError("header: no MC_MM_SWITCH to switch on")
        return h2


def deck_body(path):
    """A committed deck without its title line, $ROOT filled in."""
    with open(os.path.join(ROOT, path)) as f:
        lines = f.read().splitlines()[1:]
    return "\n".join(lines).replace("$ROOT", ROOT)


def device_deck(vdd):
    """DC sweeps of the pump's devices at their schematic sizes, and MSk's gate capacitance."""
    pump = os.path.join(ROOT, "circuit/jb_pump.sp")
    out = os.path.join(ROOT, "circuit/jb_output.sp")

    def size(path, name):
        p = instance_sizes(path, name)
        return " ".join(f"{k}={p[k]:g}" for k in ("w", "l", "ad", "as", "pd", "ps"))

    n = "sky130_fd_pr__nfet_g5v0d10v5"
    p = "sky130_fd_pr__pfet_g5v0d10v5"
    return f"""
vsw dsw 0 0.05
vgsw gsw 0 0
xsw dsw gsw 0 0 {n} {size(pump, 'XMS1')}
vdi ddi 0 0
xdi ddi ddi 0 0 {n} {size(pump, 'XMD1')}
vpp dpp 0 0
xpp dpp dpp 0 0 {p} {size(pump, 'XMP1')}
vnn dnn 0 0
xnn dnn dnn 0 0 {n} {size(pump, 'XMN1')}
vbt dbt 0 0
xbt dbt dbt 0 0 {n} {size(pump, 'XMB6')}
vod dod 0 0
vob bod 0 -0.3
xod dod dod 0 bod {n} {size(out, 'XMD')}
vin sin 0 0.05
vgin gin 0 0
xin 0 gin sin sin {p} {size(pump, 'XMPIN')}
vcg cg 0 dc 3 ac 1
xcg 0 cg 0 0 {n} {size(pump, 'XMS1')}
.control
set num_threads=1
dc vgsw 0 5 0.02
wrdata switch.txt i(vsw)
dc vdi 0 4 0.01
wrdata diode.txt i(vdi)
dc vpp 0 -4 -0.01
wrdata pair_p.txt i(vpp)
dc vnn 0 4 0.01
wrdata pair_n.txt i(vnn)
dc vbt 0 4 0.01
wrdata bootstrap.txt i(vbt)
dc vod 0 3 0.01
wrdata out.txt i(vod)
dc vgin 0.05 {-vdd - 1.2:.2f} -0.01
wrdata supply.txt i(vin)
ac lin 1 1e6 1e6
let cgate_ff = 1e15*abs(imag(i(vcg)))/(2*pi*1e6)
echo "cgate_ff = $&cgate_ff"
.endc
.end
"""


def mim_deck(kinds):
    """AC capacitance of one unit of each (kind, w, l)."""
    lines, meas = [], []
    for i, (kind, w, l) in enumerate(kinds):
        lines.append(f"v{i} a{i} 0 dc 0 ac 1\nx{i} a{i} 0 {kind} w={w:g} l={l:g}")
        meas.append(f"let c{i}_ff = 1e15*abs(imag(i(v{i})))/(2*pi*1e6)\necho \"c{i}_ff = $&c{i}_ff\"")
    return "\n".join(lines) + "\n.control\nset num_threads=1\nac lin 1 1e6 1e6\n" + \
        "\n".join(meas) + "\n.endc\n.end\n"


def load_sweep(folder, name):
    path = os.path.join(folder, name)
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise ModelError(f"{path}: {e}")
    if data.ndim != 2 or data.shape[0] < 10:
        raise ModelError(f"{path}: too few points")
    return data[:, 0], data[:, 1]


def wire(name):
    """A wire estimate of circuit/javboost.sp, in farads."""
    with open(os.path.join(ROOT, "circuit/javboost.sp")) as f:
        for line in f:
            words = line.split()
            if words and words[0].lower() == name:
                return float(words[3].lower().rstrip("f")) * 1e-15
    raise ModelError(f"circuit/javboost.sp: no {name}")


def divider_load(caps):
    """Capacitance the divider's MIM chain puts on VOUT (VOUT-MID-FB-VSS in series)."""
    def between(a, b):
        return caps.get(tuple(sorted((a, b))), 0.0)
    chain = [between("vout", "mid"), between("mid", "fb"), between("fb", "vss")]
    if min(chain) <= 0:
        raise ModelError("divider: no MIM chain VOUT-MID-FB-VSS in the netlist")
    return 1.0 / sum(1.0 / c for c in chain)


def characterise(blocks, vdd, vref, temp, with_transistors=True):
    """Every block result the model takes, from runs at this corner."""
    r = {}
    phit = thermal_voltage(temp)
    regulate = None
    if with_transistors:
        regulate = blocks.start("regulate", deck_body("benches/regulate.sp"))

    # devices
    folder, fig = blocks.run("devices", device_deck(vdd), need=("cgate_ff",))
    v, i = load_sweep(folder, "switch.txt")
    r["switch"] = fit_triode(v, -i / 0.05, 0.05, phit)
    v, i = load_sweep(folder, "diode.txt")
    r["diode"] = fit_saturation(v, i, phit)
    v, i = load_sweep(folder, "pair_p.txt")
    r["pair_p"] = dc_replace(fit_saturation(v, i, phit), polarity=-1)
    v, i = load_sweep(folder, "pair_n.txt")
    r["pair_n"] = fit_saturation(v, i, phit)
    v, i = load_sweep(folder, "bootstrap.txt")
    r["bootstrap"] = fit_saturation(v, i, phit)
    v, i = load_sweep(folder, "out.txt")
    r["out"] = fit_saturation(v, i, phit)
    v, i = load_sweep(folder, "supply.txt")
    r["supply"] = dc_replace(fit_triode(0.05 - v, -i / 0.05, 0.05, phit), polarity=-1)
    r["cgate"] = fig["cgate_ff"] * 1e-15

    # capacitors: one unit of each kind at this corner, then the netlists
    pump_lines = read_subckt(blocks.netlist, "jb_pump")
    div_lines = read_subckt(blocks.netlist, "jb_divider")
    kinds = sorted({(next(w for w in ln.split() if w.startswith("sky130_fd_pr__cap_mim")),
                     float(dict(re.findall(r"(\w+)=([0-9.eE+-]+)", ln))["w"]),
                     float(dict(re.findall(r"(\w+)=([0-9.eE+-]+)", ln))["l"]))
                    for ln in pump_lines + div_lines if "cap_mim" in ln})
    _, fig = blocks.run("mim", mim_deck(kinds), need=[f"c{i}_ff" for i in range(len(kinds))])
    unit = {k: fig[f"c{i}_ff"] * 1e-15 for i, k in enumerate(kinds)}

    def mim_unit(kind, w, l):
        return unit[(kind, w, l)]

    caps = pump_capacitors(pump_lines, mim_unit)
    r["gate_coupling"], r["cgate_total"] = gate_coupling(caps, r["cgate"])
    nodes = [node_capacitance(caps, f"n{k}") for k in range(1, 7)]
    r["c"] = [0.0] + [c for c, _ in nodes]
    r["cpar"] = [0.0] + [p for _, p in nodes]
    r["cpar"][5] += wire("cwn5")
    r["cdiv"] = divider_load(pump_capacitors(div_lines, mim_unit))

    # the drawn pump's first 0.5 us, beside the model's, and its clock edges
    _, f = blocks.run("pump_start", deck_body("benches/blocks/pump_start.sp"),
                      need=("vout_500n_v", "edge_ns", "dead_mid_ns"))
    r["pump_start"] = f

    # clock generator, comparator, noise
    _, clk = blocks.run("clkgen", deck_body("benches/blocks/clkgen.sp"),
                        need=("swing_cka_v", "edge_cka_rise_ns", "edge_cka_fall_ns",
                              "dead_rise_ns", "dead_fall_ns"))
    r["clkgen"] = clk
    _, cmp_ = blocks.run("comparator", deck_body("benches/blocks/comparator.sp"),
                         need=("hyst_mv", "delay_rise_ns", "delay_fall_ns", "icc_ua"))
    r["comparator"] = cmp_
    _, nd = blocks.run("divider_noise", deck_body("benches/blocks/divider_noise.sp"),
                       need=("vn_fb_uv",))
    _, nc = blocks.run("comparator_noise", deck_body("benches/blocks/comparator_noise.sp"),
                       need=("vn_in_uv",))
    r["noise_fb_uv"] = math.hypot(nd["vn_fb_uv"], nc["vn_in_uv"])

    # mismatch draws
    offsets, ratios = [], []
    for seed in SEEDS:
        h = blocks.mismatch_header(seed)
        _, f = blocks.run(f"offset_{seed}", deck_body("benches/blocks/comparator_offset.sp"),
                          need=("offset_mv",), header=h)
        offsets.append(f["offset_mv"])
        _, f = blocks.run(f"ratio_{seed}", deck_body("benches/blocks/divider_ratio.sp"),
                          need=("ratio_err_pct", "ratio_err_6v5_pct"), header=h)
        ratios.append(f["ratio_err_pct"])
    _, f = blocks.run("ratio_nominal", deck_body("benches/blocks/divider_ratio.sp"),
                      need=("ratio_err_6v5_pct", "idiv_ua"))
    r["ratio_nominal_pct"] = f["ratio_err_6v5_pct"]
    r["idiv_ua"] = f["idiv_ua"]
    r["offsets_mv"] = np.array(offsets)
    r["ratios_pct"] = np.array(ratios)

    # the transistors
    if regulate is not None:
        folder, _ = blocks.finish("regulate", *regulate)
        raw = measure.read_raw(os.path.join(folder, "regulate.raw"))
        r["transistors_ramp"] = measure.fig_ramp(raw, vdd).get("t_cross_us")
        r["transistors"], _ = measure.regulation(raw, vdd)
    return r


def pump_from(r, vdd, block=False):
    """The pump at this corner as the whole IP loads it, or as the pump block
    bench does (20 pF and 11 uA, GCLK 10 ns after EN). The clocks are linear
    ramps of jb_clkgen's 10-90 % edge into its block bench load (the pump
    capacitors with their top plates held), stretched to 0-100 %, with the
    block bench's dead time between them."""
    clk = r["clkgen"]
    edge = 1.25e-9 * 0.5 * (clk["edge_cka_rise_ns"] + clk["edge_cka_fall_ns"])
    dead = 1e-9 * 0.5 * (clk["dead_rise_ns"] + clk["dead_fall_ns"])
    load = dict(cload=20e-12, iload=11e-6, rdiv=1e15, t_first_edge=10e-9) if block else \
        dict(cload=20e-12 + wire("cwout") + r["cdiv"], iload=10e-6,
             rdiv=VTRIP_NOMINAL / (r["idiv_ua"] * 1e-6), t_first_edge=5e-9)
    return Pump(c=r["c"], cpar=r["cpar"], vclk=clk["swing_cka_v"], t_edge=edge, t_dead=dead,
                switch=r["switch"], diode=r["diode"], pair_p=r["pair_p"], pair_n=r["pair_n"],
                bootstrap=r["bootstrap"], out=r["out"], cgate=r["cgate_total"],
                gate_coupling=r.get("gate_coupling"), vdd=vdd, supply=r["supply"], **load)


def loop_from(r, vref):
    cmp_ = r["comparator"]
    return Loop(vref=vref, ratio=12 / 65 * (1 + r["ratio_nominal_pct"] / 100),
                offset=1e-3 * float(np.mean(r["offsets_mv"])),
                hysteresis=1e-3 * cmp_["hyst_mv"],
                delay=1e-9 * 0.5 * (cmp_["delay_rise_ns"] + cmp_["delay_fall_ns"]))


def figures(r, vdd, vref):
    pump, loop = pump_from(r, vdd), loop_from(r, vref)
    out = {}
    reg = regulate(pump, loop)
    tc, mean, ripple = reg.get("t_cross"), reg.get("mean"), reg.get("ripple")
    if "trace" in reg and os.environ.get("SIGNOFF_DIR"):
        np.savetxt(os.path.join(os.environ["SIGNOFF_DIR"], "model_vout.txt"), reg["trace"][::4],
                   fmt="%.6e", header="time_s vout_v (model, regulate bench's stimulus from EN)")
    sigma_offset = 1e-3 * float(np.std(r["offsets_mv"], ddof=1))
    sigma_ratio = 1e-2 * float(np.std(r["ratios_pct"], ddof=1))
    sigma_noise = 1e-6 * r["noise_fb_uv"]
    window = window_3sigma(sigma_offset, sigma_ratio, sigma_noise, loop.ratio)
    t, vout, _, s = run(pump_from(r, vdd, block=True), 0.5e-6 + 25e-9)
    out["pump_start_model_v"] = float(np.interp(0.5e-6, t, vout))
    out["pump_start_transistors_v"] = r["pump_start"]["vout_500n_v"]
    out["reverse_pct"] = 100 * float(np.sum(s.q_reverse) / np.sum(s.q_forward))
    out["edge_ns"] = 1e9 * pump.t_edge
    out["dead_ns"] = 1e9 * pump.t_dead
    out["pump_edge_ns"] = r["pump_start"]["edge_ns"]
    out["alpha_min"] = min(pump.alpha(k) for k in range(1, 6))
    out["stage_gain_v"] = ideal_stage_gain(pump, 3)
    out["vclk_v"] = pump.vclk
    out["sigma_offset_mv"] = sigma_offset * 1e3
    out["sigma_ratio_pct"] = sigma_ratio * 1e2
    out["noise_fb_uv"] = r["noise_fb_uv"]
    out["window_3sigma_mv"] = window * 1e3
    out["trip_v"] = 0.5 * (loop.trip_up() + loop.trip_down())
    if tc is not None:
        out["ramp_model_us"] = tc * 1e6
    if mean is not None:
        out["mean_model_v"] = mean
        out["ripple_model_mv"] = ripple * 1e3
        out["idd_model_ua"] = 1e6 * supply_current(r, reg)
    t_tr = r.get("transistors_ramp")
    tr = r.get("transistors") or {}
    if t_tr is not None:
        out["ramp_transistors_us"] = t_tr
        if tc is not None:
            out["ramp_error_pct"] = 100 * abs(tc * 1e6 - t_tr) / t_tr
            out["ramp_error_signed_pct"] = 100 * (tc * 1e6 - t_tr) / t_tr
        elif t_tr < REGULATE_T_END * 1e6:
            # the model stays below VCROSS over the whole run: its crossing
            # is later than the run's end, so the error is at least this
            out["ramp_model_after_us"] = REGULATE_T_END * 1e6
            out["ramp_error_pct"] = 100 * (REGULATE_T_END * 1e6 - t_tr) / t_tr
    if "vout_mean_v" in tr:
        out["mean_transistors_v"] = tr["vout_mean_v"]
        out["ripple_transistors_mv"] = tr["ripple_mv"]
        out["idd_transistors_ua"] = tr["idd_ua"]
        out["vout_low_3sigma_v"] = tr["vout_mean_v"] - window
        out["vout_high_3sigma_v"] = tr["vout_mean_v"] + window
    return out


def to_json(r):
    """The block results as plain JSON: fitted laws, arrays as lists."""
    out = {}
    for k, v in r.items():
        if isinstance(v, Mos):
            out[k] = {"mos": [v.k, v.vt, v.vsat, v.polarity, v.n, v.phit]}
        elif isinstance(v, np.ndarray):
            out[k] = v.tolist()
        elif isinstance(v, (list, tuple)):
            out[k] = [float(x) for x in v]
        elif isinstance(v, dict):
            out[k] = {a: float(b) for a, b in v.items()}
        elif v is None:
            out[k] = None
        else:
            out[k] = float(v)
    return out


def from_json(d):
    r = {}
    for k, v in d.items():
        if isinstance(v, dict) and "mos" in v:
            k_, vt, vsat, pol, n, phit = v["mos"]
            r[k] = Mos(k_, vt, vsat, int(pol), n, phit)
        elif k in ("gate_coupling", "cgate_total", "offsets_mv", "ratios_pct"):
            r[k] = np.array(v)
        else:
            r[k] = v
    return r


def bench(with_transistors=True):
    env = os.environ
    try:
        header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
        vdd, vref = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"])
        temp = float(env["SIGNOFF_TEMP"])
    except KeyError as e:
        print(f"model: {e.args[0]} is not set: run as a signoff command bench", file=sys.stderr)
        return 2
    try:
        r = characterise(Blocks(header, netlist, workdir), vdd, vref, temp, with_transistors)
        with open(os.path.join(workdir, "model.json"), "w") as f:
            json.dump({"vdd": vdd, "vref": vref, "temp": temp,
                       "blocks": to_json(r)}, f, indent=1)
        out = figures(r, vdd, vref)
    except (ModelError, measure.RawError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if "ramp_model_after_us" in out:
        print(f"model: VOUT stays below {VCROSS} V for the whole {out['ramp_model_after_us']:.1f} us "
              "run, so ramp_error_pct is a lower bound")
    needed = ["window_3sigma_mv"]
    if with_transistors:
        needed += ["ramp_error_pct", "vout_low_3sigma_v", "vout_high_3sigma_v"]
    missing = [k for k in needed if k not in out]
    if missing:
        print(f"model: no {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


def sweep_load(r, vdd, vref, loads=(0e-6, 5e-6, 10e-6, 15e-6, 20e-6, 25e-6, 30e-6)):
    """Ramp time, regulated mean and efficiency against the load current."""
    loop = loop_from(r, vref)
    rows = []
    for iload in loads:
        pump = pump_from(r, vdd)
        pump.iload = iload
        reg = regulate(pump, loop)
        row = {"iload_ua": iload * 1e6, "t_cross_us": None, "mean_v": None,
               "ripple_mv": None, "idd_ua": None, "efficiency_pct": None}
        if "t_cross" in reg:
            row["t_cross_us"] = reg["t_cross"] * 1e6
        if "mean" in reg:
            idd = supply_current(r, reg)
            row.update(mean_v=reg["mean"], ripple_mv=reg["ripple"] * 1e3, idd_ua=idd * 1e6,
                       efficiency_pct=100 * reg["mean"] * iload / (vdd * idd))
        rows.append(row)
    return rows


def records(folder, out_md, out_png):
    """Sweeps of the model from every model.json under folder: load at each
    point, and the 10 uA figures against supply and temperature."""
    points, failed = [], []
    for dirpath, _, files in sorted(os.walk(folder)):
        label = os.path.basename(dirpath)
        if "model.json" in files:
            with open(os.path.join(dirpath, "model.json")) as f:
                d = json.load(f)
            points.append((label, d))
        elif "command.log" in files:
            with open(os.path.join(dirpath, "command.log")) as f:
                said = [ln.strip() for ln in f if ln.startswith("model:")]
            why = said[-1].replace(ROOT + "/", "") if said else "no model.json and no reason in command.log"
            for sub, _, names in os.walk(dirpath):
                if "run.log" in names:
                    with open(os.path.join(sub, "run.log"), errors="replace") as f:
                        stop = [ln.strip() for ln in f if "Timestep too small" in ln]
                    if stop:
                        why += "; " + stop[0]
            failed.append((label, why))
    if not points:
        raise ModelError(f"{folder}: no model.json")
    lines = ["# Model records", "",
             "Generated by `make records` (javboost/model.py records); do not edit.",
             "Every figure on this page comes from the model (javboost/model.py), with",
             "its parameters fitted to block runs at each point (the model_blocks",
             "bench, schematic blocks and the extracted pump core); none is a",
             "transistor-level result of the whole IP.", ""]
    curves = []
    for label, d in points:
        r = from_json(d["blocks"])
        curves.append((label, d, sweep_load(r, d["vdd"], d["vref"])))
    lines += ["## At 10 uA, against corner, supply and temperature", "",
              "| point | VDD (V) | T (C) | ramp to 6.3 V (us) | mean (V) | ripple (mV) | supply (uA) | efficiency (%) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for label, d, rows in curves:
        row = next(x for x in rows if abs(x["iload_ua"] - 10) < 1e-6)
        lines.append(f"| {label} | {d['vdd']:.2f} | {d['temp']:.0f} | " + " | ".join(
            "none" if row[k] is None else f"{row[k]:.{n}f}"
            for k, n in (("t_cross_us", 3), ("mean_v", 3), ("ripple_mv", 0),
                         ("idd_ua", 0), ("efficiency_pct", 1))) + " |")
    for label, why in failed:
        lines.append(f"| {label} | | | no fit: {why} | | | | |")
    lines.append("")
    for label, d, rows in curves:
        lines += [f"## Against load: {label}, {d['vdd']:.2f} V, {d['temp']:.0f} C", "",
                  "| load (uA) | ramp to 6.3 V (us) | mean (V) | ripple (mV) | supply (uA) | efficiency (%) |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for row in rows:
            cells = [f"{row['iload_ua']:.0f}"] + [
                "none" if row[k] is None else f"{row[k]:.{n}f}"
                for k, n in (("t_cross_us", 3), ("mean_v", 3), ("ripple_mv", 0),
                             ("idd_ua", 0), ("efficiency_pct", 1))]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    with open(out_md, "w") as f:
        f.write("\n".join(lines))
    if out_png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, axes = plt.subplots(1, 3, figsize=(11, 3.4))
        for label, d, rows in curves:
            x = [row["iload_ua"] for row in rows]
            for ax, key in zip(axes, ("t_cross_us", "mean_v", "efficiency_pct")):
                y = [np.nan if row[key] is None else row[key] for row in rows]
                ax.plot(x, y, marker="o", ms=3, label=label)
        for ax, title in zip(axes, ("ramp to 6.3 V (us)", "mean VOUT (V)", "efficiency (%)")):
            ax.set_xlabel("load (uA)")
            ax.set_title(title, fontsize=9)
            ax.grid(alpha=0.3)
        axes[0].legend(fontsize=7)
        fig.suptitle("model (javboost/model.py), 20 pF load", fontsize=9)
        fig.tight_layout()
        fig.savefig(out_png, dpi=80)
    return 0


def main(argv):
    if len(argv) == 2 and argv[1] == "bench":
        return bench()
    if len(argv) == 2 and argv[1] == "blocks":
        return bench(with_transistors=False)
    if len(argv) in (4, 5) and argv[1] == "records":
        try:
            return records(argv[2], argv[3], argv[4] if len(argv) == 5 else None)
        except ModelError as e:
            print(f"model: {e}", file=sys.stderr)
            return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
