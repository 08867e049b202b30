#!/usr/bin/env python3
"""Figures of the javboost benches, read from the raw file a deck wrote.

    python3 javboost/measure.py BENCH [RAWFILE]

BENCH is one of ramp, regulate, load20, disable, powerdown, restart, stress.
RAWFILE defaults to $SIGNOFF_DIR/BENCH.raw. Each figure is printed as
`name = value`. A figure that cannot be measured is not printed, and its
reason goes to standard error, so that its row fails. A raw file that cannot
be read whole exits with status 2.
"""
import math
import os
import re
import sys

import numpy as np

VCROSS = 6.3        # V
VLOW = 0.5          # V
TCLK = 25e-9        # s, 40 MHz
WINDOW = 1.5e-6     # s, at the end of the run
# ratings, SKY130 device details ("5.0V/10.5V NMOS FET", "MiM Capacitor")
VGS_MAX, VDS_MAX, VBS_MAX, VMIM_MAX, VFWD_MAX = 5.5, 10.5, 5.5, 5.0, 0.3


class RawError(Exception):
    """A raw file that cannot be read whole."""


def read_raw(path):
    """{name: array} of a real ngspice raw file, binary or ASCII.

    Names are lower case, node voltages without v(...)."""
    with open(path, "rb") as f:
        data = f.read()
    head = {}
    names = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, val = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                nvar = int(head["no. variables"])
            except (KeyError, ValueError):
                raise RawError(f"{path}: no variable count before the variables")
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                words = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: bad variable line {words}")
                names.append(norm(words[1]))
        elif key in ("binary", "values"):
            kind = key
            break
        else:
            head[key] = val.strip()
    if "complex" in head.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    try:
        npts = int(head["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count")
    nvar = len(names)
    if nvar == 0 or npts == 0:
        raise RawError(f"{path}: no data")
    if kind == "binary":
        need = npts * nvar * 8
        if len(data) - pos < need:
            raise RawError(f"{path}: truncated: {len(data) - pos} of {need} data bytes")
        block = np.frombuffer(data, dtype="<f8", count=npts * nvar, offset=pos).reshape(npts, nvar)
        cols = [block[:, i].copy() for i in range(nvar)]
    else:
        toks = data[pos:].decode("latin-1").split()
        # each point: index, then nvar values
        if len(toks) < npts * (nvar + 1):
            raise RawError(f"{path}: truncated: {len(toks)} of {npts * (nvar + 1)} values")
        try:
            table = np.array(toks[: npts * (nvar + 1)], dtype=float).reshape(npts, nvar + 1)
        except ValueError as e:
            raise RawError(f"{path}: unreadable value: {e}")
        if not np.array_equal(table[:, 0], np.arange(npts)):
            raise RawError(f"{path}: points are not numbered 0..{npts - 1}")
        cols = [table[:, i + 1].copy() for i in range(nvar)]
    out = dict(zip(names, cols))
    for name, col in out.items():
        if not np.all(np.isfinite(col)):
            raise RawError(f"{path}: {name} holds nan or inf")
    t = out.get("time")
    if t is None:
        raise RawError(f"{path}: no time vector")
    if np.any(np.diff(t) < 0):
        raise RawError(f"{path}: time runs backwards")
    return out


def norm(name):
    name = name.lower()
    m = re.fullmatch(r"v\((.*)\)", name)
    return m.group(1) if m else name


def vec(raw, *names):
    for n in names:
        if n.lower() in raw:
            return raw[n.lower()]
    raise RawError(f"none of {names} in the raw file")


def crossings(t, v, level, rising=True, after=0.0):
    """Times where v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    a, b = d[:-1], d[1:]
    hit = ((a < 0) & (b >= 0)) if rising else ((a > 0) & (b <= 0))
    out = []
    for i in np.nonzero(hit & (t[1:] >= after))[0]:
        out.append(float(t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i]) if b[i] != a[i] else t[i + 1]))
    return out


def first_crossing(t, v, level, rising=True, after=0.0):
    c = crossings(t, v, level, rising, after)
    return c[0] if c else None


def mean_over(t, v, t0, t1):
    """Trapezoidal mean of v over [t0, t1]."""
    if t1 <= t0:
        raise ValueError("empty span")
    area = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        va, vb = interp(t, v, a, i), interp(t, v, b, i)
        area += 0.5 * (va + vb) * (b - a)
    return area / (t1 - t0)


def interp(t, v, x, i):
    """v at x, for t[i-1] <= x <= t[i]."""
    dt = t[i] - t[i - 1]
    if dt <= 0:
        return v[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / dt


def span_minmax(t, v, t0, t1):
    vals = [v[i] for i in range(len(t)) if t0 <= t[i] <= t1]
    if not vals:
        raise ValueError("no point in span")
    return min(vals), max(vals)


def burst_starts(t, gclk, vhalf, tclk=TCLK):
    """Rising GCLK edges that follow a low stretch longer than 1.5 periods."""
    rises = crossings(t, gclk, vhalf, True)
    falls = crossings(t, gclk, vhalf, False)
    starts = []
    for r in rises:
        prev = [f for f in falls if f < r]
        if prev and r - prev[-1] > 1.5 * tclk:
            starts.append(r)
    return starts


def skip_span(t, gclk, vhalf, window=WINDOW):
    """(t0, t1, n) of the whole skip cycles in the last window of the run,
    or None with fewer than two burst starts there."""
    tend = t[-1]
    starts = [s for s in burst_starts(t, gclk, vhalf) if s >= tend - window]
    if len(starts) < 2:
        return None
    return starts[0], starts[-1], len(starts) - 1


def whole_periods(t, tclk=TCLK, window=WINDOW):
    """The last `window` of the run, cut to whole clock periods."""
    n = int(min(window, t[-1] - t[0]) / tclk)
    if n < 1:
        return None
    return t[-1] - n * tclk, t[-1], n


def enable_edges(t, en, vdd):
    return crossings(t, en, vdd / 2, True), crossings(t, en, vdd / 2, False)


def fig_ramp(raw, vdd):
    """First rising 6.3 V crossing of VOUT after EN's rising edge."""
    t, vout, en = raw["time"], vec(raw, "vout"), vec(raw, "en")
    rises, _ = enable_edges(t, en, vdd)
    if not rises:
        raise RawError("EN never rises")
    tc = first_crossing(t, vout, VCROSS, True, after=rises[0])
    if tc is None:
        note(f"t_cross_us: VOUT stays below {VCROSS} V until {t[-1] * 1e6:.3f} us "
             f"(peak {max(vout):.3f} V)")
        return {}
    return {"t_cross_us": (tc - rises[0]) * 1e6}


def regulation(raw, vdd):
    """Mean, ripple and mean -i(vdd) over the whole skip cycles."""
    t, vout = raw["time"], vec(raw, "vout")
    gclk = vec(raw, "xdut.gclk", "gclk")
    idd = [-x for x in vec(raw, "i(vdd)", "vdd#branch")]
    span = skip_span(t, gclk, vdd / 2)
    out = {}
    if span is None:
        note("regulation: fewer than two burst starts in the last 1.5 us: no whole "
             "skip cycle, so no mean, ripple or supply figure")
        return out, None
    t0, t1, n = span
    lo, hi = span_minmax(t, vout, t0, t1)
    out["vout_mean_v"] = mean_over(t, vout, t0, t1)
    out["ripple_mv"] = (hi - lo) * 1e3
    out["idd_ua"] = mean_over(t, idd, t0, t1) * 1e6
    out["skip_cycles"] = n
    return out, (t0, t1)


def fig_regulate(raw, vdd):
    out, _ = regulation(raw, vdd)
    return out


def fig_load20(raw, vdd):
    """Regulation figures and efficiency, mean(VOUT * Iload) / mean(VDD * IDD)."""
    out, span = regulation(raw, vdd)
    if span is None:
        return out
    t = raw["time"]
    vout = vec(raw, "vout")
    iload = vec(raw, "i(vsink)", "vsink#branch")
    idd = [-x for x in vec(raw, "i(vdd)", "vdd#branch")]
    pout = mean_over(t, [a * b for a, b in zip(vout, iload)], *span)
    pin = mean_over(t, [vdd * i for i in idd], *span)
    if pin <= 0:
        raise RawError("supply power is not positive")
    out["efficiency_pct"] = 100.0 * pout / pin
    out["iload_ua"] = mean_over(t, iload, *span) * 1e6
    del out["idd_ua"]
    return out


def fig_disable(raw, vdd):
    t, vout, en = raw["time"], vec(raw, "vout"), vec(raw, "en")
    _, falls = enable_edges(t, en, vdd)
    if not falls:
        note("t_below_0v5_us: EN never falls (the ramp did not reach 6.3 V)")
        return {}
    tf = falls[0]
    # the last fall through 0.5 V, with no rise after it
    down = crossings(t, vout, VLOW, False, after=tf)
    up = crossings(t, vout, VLOW, True, after=tf)
    if not down or (up and up[-1] > down[-1]):
        note(f"t_below_0v5_us: VOUT is {vout[-1]:.3f} V at the end of the run")
        return {}
    return {"t_below_0v5_us": (down[-1] - tf) * 1e6}


def fig_powerdown(raw, vdd):
    t = raw["time"]
    idd = [-x for x in vec(raw, "i(vdd)", "vdd#branch")]
    span = whole_periods(t, window=0.5e-6)
    if span is None:
        raise RawError("run shorter than one clock period")
    return {"idd_ua": mean_over(t, idd, span[0], span[1]) * 1e6}


def fig_restart(raw, vdd):
    t, vout, en = raw["time"], vec(raw, "vout"), vec(raw, "en")
    rises, falls = enable_edges(t, en, vdd)
    if len(rises) < 2:
        note("t_cross_us: EN never rises a second time (the first ramp did not reach 6.3 V)")
        return {}
    tc = first_crossing(t, vout, VCROSS, True, after=rises[1])
    if tc is None:
        note(f"t_cross_us: VOUT stays below {VCROSS} V after the re-enable")
        return {}
    out = {"t_cross_us": (tc - rises[1]) * 1e6}
    low = [vout[i] for i in range(len(t)) if falls and falls[0] <= t[i] <= rises[1]]
    if low:
        out["vout_at_reenable_v"] = low[-1]
    return out


KIT_DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": ("n5", 4),
    "sky130_fd_pr__pfet_g5v0d10v5": ("p5", 4),
    "sky130_fd_pr__cap_mim_m3_1": ("mim", 2),
    "sky130_fd_pr__cap_mim_m3_2": ("mim", 2),
    "sky130_fd_pr__model__parasitic__diode_pw2dn": ("dio", 2),
    "sky130_fd_pr__model__parasitic__diode_ps2dn": ("dio", 2),
}


def spice_lines(paths):
    """Logical lines of SPICE files: continuations joined, comments dropped."""
    lines = []
    for p in paths:
        with open(p) as f:
            for raw_line in f:
                s = re.sub(r"\s*=\s*", "=", raw_line.split("$ ")[0].rstrip())
                if not s.strip() or s.lstrip().startswith("*"):
                    continue
                if s.lstrip().startswith("+") and lines:
                    lines[-1] += " " + s.lstrip()[1:]
                else:
                    lines.append(s.strip())
    return lines


def parse_netlist(paths):
    """(subckts, top): subckts maps name -> (ports, instance lines)."""
    subckts, top, cur = {}, [], None
    for line in spice_lines(paths):
        words = line.split()
        low = words[0].lower()
        if low == ".subckt":
            cur = words[1].lower()
            subckts[cur] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            cur = None
        elif low.startswith(".") or low.startswith("+"):
            continue
        elif low[0] in "xd":
            (subckts[cur][1] if cur else top).append(words)
    return subckts, top


def flatten(subckts, lines, prefix="", nets=None, out=None):
    """Kit devices as (kind, path, [node names]) with global node names."""
    nets = nets or {}
    out = [] if out is None else out
    for words in lines:
        args = [w for w in words[1:] if "=" not in w]
        name, sub, pins = words[0].lower(), args[-1].lower(), [a.lower() for a in args[:-1]]
        path = prefix + name
        gnames = [nets.get(p, p if p == "0" or not prefix else prefix + p) for p in pins]
        if name[0] == "d":          # a junction diode: anode, cathode
            if len(gnames) != 2:
                raise RawError(f"{path}: diode with {len(gnames)} pins")
            out.append(("dio", path, gnames))
        elif sub in KIT_DEVICES:
            kind, n = KIT_DEVICES[sub]
            if len(gnames) != n:
                raise RawError(f"{path}: {sub} with {len(gnames)} pins")
            out.append((kind, path, gnames))
        elif sub in subckts:
            ports, body = subckts[sub]
            if len(ports) != len(gnames):
                raise RawError(f"{path}: {sub} has {len(ports)} ports, given {len(gnames)}")
            flatten(subckts, body, path + ".", dict(zip(ports, gnames)), out)
        # other kit cells (1.8 V devices, resistors) carry no 5 V rating here
    return out


def node_v(raw, node, npts):
    if node in ("0", "gnd"):
        return np.zeros(npts)
    if node not in raw:
        raise RawError(f"node {node} is not in the raw file")
    return np.asarray(raw[node])


def stress(raw, devices):
    """Worst share of rating over every g5v0d10v5 device and MIM, and the
    worst forward bias of a well junction, which counts against 0.3 V."""
    npts = len(raw["time"])
    worst = (0.0, "none")
    fwd = (-math.inf, "none")
    for kind, path, nodes in devices:
        v = [node_v(raw, n, npts) for n in nodes]
        if kind == "mim":
            worst = max(worst, (float(np.max(np.abs(v[0] - v[1]))) / VMIM_MAX, f"{path} plates"))
            continue
        if kind == "dio":   # anode, cathode: forward when a > c
            fwd = max(fwd, (float(np.max(v[0] - v[1])), path))
            continue
        d, g, s, b = v
        sign = 1.0 if kind == "n5" else -1.0
        lo = np.minimum(d, s) if sign > 0 else np.maximum(d, s)
        hi = np.maximum(d, s) if sign > 0 else np.minimum(d, s)
        # the source is the lower terminal of an NMOS and the higher of a
        # PMOS. the gate is rated 5.5 V to it but 10.5 V to the drain, as the
        # device is drain-extended.
        cand = [
            (float(np.max(np.abs(g - lo))) / VGS_MAX, f"{path} Vgs"),
            (float(np.max(np.abs(g - hi))) / VDS_MAX, f"{path} Vgd"),
            (float(np.max(np.abs(d - s))) / VDS_MAX, f"{path} Vds"),
            (float(np.max(sign * (lo - b))) / VBS_MAX, f"{path} Vsb"),
            (float(np.max(sign * (hi - b))) / VDS_MAX, f"{path} Vdb"),
        ]
        worst = max([worst] + cand)
        fwd = max(fwd, (float(np.max(sign * (b - lo))), f"{path} body"))
    total = max(worst, (fwd[0] / VFWD_MAX, f"{fwd[1]} forward"))
    return {"rating_ratio": total[0], "device_ratio": worst[0], "well_fwd_v": fwd[0]}, total[1]


def fig_stress(raw, vdd, netlists):
    subckts, top = parse_netlist(netlists)
    devices = flatten(subckts, top)
    if not any(k == "n5" for k, _, _ in devices):
        raise RawError("no g5v0d10v5 device found in the netlist")
    out, where = stress(raw, devices)
    note(f"stress: worst is {where}; {len(devices)} rated devices read")
    out["rated_devices"] = len(devices)
    return out


FIGURES = {
    "ramp": fig_ramp, "regulate": fig_regulate, "load20": fig_load20,
    "disable": fig_disable, "powerdown": fig_powerdown, "restart": fig_restart,
}


def note(msg):
    print(f"measure: {msg}", file=sys.stderr)


def main(argv):
    if len(argv) < 2 or argv[1] not in list(FIGURES) + ["stress"]:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    rundir = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if len(argv) > 2 else os.path.join(rundir, f"{bench}.raw")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        raw = read_raw(path)
        if bench == "stress":
            nets = [os.path.join(rundir, f) for f in ("run.sp", "cells.spice")
                    if os.path.exists(os.path.join(rundir, f))]
            if not nets:
                raise RawError("no netlist beside the raw file")
            figs = fig_stress(raw, vdd, nets)
        else:
            figs = FIGURES[bench](raw, vdd)
    except (RawError, OSError) as e:
        print(f"measure: {e}", file=sys.stderr)
        return 2
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
