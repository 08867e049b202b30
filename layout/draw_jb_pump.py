# Draws jb_pump (circuit/jb_pump.sp) with klayout.db into build/layout/jb_pump.gds
# and prints the drawn well areas for circuit/javboost.sp's .param lines.
#   $PYTHON_EXE layout/draw_jb_pump.py [OUT.gds]
import os
import sys

import klayout.db as db

# one stage; {prev} is N(k-1) (VIN in stage 1), {node} Nk, {next} N(k+1).
# region: pw (the stage's p-well), nw (its n-well), sub (substrate row, body VSS)
STAGE = [
    # name   type  w     l    fingers drain     gate      source   region
    ("MS",   "n",  4,    0.5, 1,      "{prev}", "{gate}", "{node}", "pw"),
    ("MN",   "n",  2,    0.5, 1,      "{gate}", "{node}", "{prev}", "pw"),
    ("MD",   "n",  4,    0.5, 1,      "{prev}", "{prev}", "{node}", "pw"),
    ("MWA",  "n",  0.42, 0.5, 1,      "{prev}", "{node}", "{pw}",   "pw"),
    ("MWB",  "n",  0.42, 0.5, 1,      "{node}", "{prev}", "{pw}",   "pw"),
    ("MP",   "p",  0.42, 0.5, 1,      "{gate}", "{node}", "{next}", "nw"),
    ("MWC",  "p",  2,    0.5, 1,      "{prev}", "{next}", "{nw}",   "nw"),
    ("MWD",  "p",  16,   0.5, 4,      "{next}", "{prev}", "{nw}",   "nw"),
    ("MX",   "n",  2,    1,   1,      "{node}", "ENB",    "VSS",    "sub"),
    ("MXP",  "n",  0.42, 2,   1,      "{pw}",   "ENB",    "VSS",    "sub"),
]

# bootstrap diode of stage 5 in its own p-well PW6
BOOTSTRAP = [
    ("MB6",  "n",  1,    0.5, 1,      "N5",     "N5",     "N6",     "pw6"),
    ("MWA6", "n",  0.42, 0.5, 1,      "N5",     "N6",     "PW6",    "pw6"),
    ("MWB6", "n",  0.42, 0.5, 1,      "N6",     "N5",     "PW6",    "pw6"),
    ("MX6",  "n",  0.42, 2,   1,      "N6",     "ENB",    "VSS",    "sub"),
    ("MXP6", "n",  0.42, 2,   1,      "PW6",    "ENB",    "VSS",    "sub"),
]

# enable inverter, input switch and VIN pull-down, left of stage 1
INPUT = [
    ("MPIN", "p",  60,   0.5, 15,     "VIN",    "ENB",    "VDD",    "vdd"),
    ("MENP", "p",  4,    0.5, 1,      "ENB",    "EN",     "VDD",    "vdd"),
    ("MENN", "n",  2,    0.5, 1,      "ENB",    "EN",     "VSS",    "sub"),
    ("MXIN", "n",  1,    0.5, 1,      "VIN",    "ENB",    "VSS",    "sub"),
]

# pump capacitors by node: clock, side of the schematic's MIM, stacked pair.
# Each is four equal units in a 2 x 2 array on one bottom plate; a stacked
# pair is cap_mim_m3_1 (clock to Mk) under cap_mim_m3_2 (Mk to Nk).
CAPS = {1: ("CKA", 42.3, False), 2: ("CKB", 42.3, False), 3: ("CKA", 42.3, False),
        4: ("CKB", 59.8, True), 5: ("CKA", 59.8, True), 6: ("CKB", 17.2, True)}
UNIT_GAP = 1.2
SHIFT = 1.1             # upper unit right of the lower one, clear of its via3 strip
HOLD_UM = 1356          # each midpoint-hold resistor, res_xhigh_po w=0.35
HOLD_LEGS = 26
HOLD_SPLITS = (5, 13, 19)   # legs after which the serpentine is cut: four devices a hold
HOLD_BEND_UM = 0.4      # length that Magic's extraction adds for each bend

# channel tracks (metal2), bottom to top; Gk, PWk, NWk share a row
TRACKS = ["VSS", "VDD", "EN", "ENB", "VIN", "N1", "N2", "N3", "N4", "N5", "N6",
          "G", "PW", "NW", "PW6"]
PORTS = ["VDD", "VSS", "EN", "CKA", "CKB", "N5", "PW1", "PW2", "PW3", "PW4", "PW5",
         "NW1", "NW2", "NW3", "NW4", "NW5", "PW6"]

PITCH = 68.0            # stage column
TRACK_Y0, TRACK_STEP = 5.6, 0.7
WMAX = 4.0              # widest finger; sets the well outlines
CAP_Y = 38.2            # bottom of every capacitor array
CKA_Y, CKB_Y = 30.0, 102.0
TERM_Y = 36.0           # resistor terminal stacks, between the CKA bus and the plates
DESC_Y = 28.2           # via3 of the node descents, below the CKA bus

L = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "npc": (95, 20), "urpm": (79, 20), "polyres": (66, 13),
    "capm": (89, 44), "cap2m": (97, 44),
    "m2.label": (69, 5), "m2.pin": (69, 16), "m3.label": (70, 5), "m3.pin": (70, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("jb_pump")
index = {name: layout.layer(*ld) for name, ld in L.items()}


# drawing helpers
def nm(value):
    return int(round(value * 200)) * 5


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(box(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def contacts(length, pitch=0.36, margin=0.06, size=0.17):
    """offsets of a centred row of cuts"""
    n = max(1, int((length - 2 * margin - size) / pitch) + 1)
    first = (length - (n - 1) * pitch - size) / 2
    return [first + i * pitch for i in range(n)]


class Frame:
    """y measured from y0 in direction sy; the stage wells are mirrored over the channel"""

    def __init__(self, y0, sy):
        self.y0, self.sy = y0, sy

    def y(self, v):
        return self.y0 + self.sy * v

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.y(y1), x2, self.y(y2))


implants = {"nsdm": db.Region(), "psdm": db.Region()}


def implant(fr, layer, x1, y1, x2, y2):
    implants[layer] += db.Region(box(x1, fr.y(y1), x2, fr.y(y2)))


def contact_column(fr, xc, y_lo, y_hi):
    """licon and mcon column on diffusion or tap with li over it; returns where its strap starts"""
    ys = contacts(y_hi - y_lo)
    for y in ys:
        fr.rect("licon", xc - 0.085, y_lo + y, xc + 0.085, y_lo + y + 0.17)
        fr.rect("mcon", xc - 0.085, y_lo + y, xc + 0.085, y_lo + y + 0.17)
    fr.rect("li", xc - 0.085, y_lo + ys[0] - 0.1, xc + 0.085, y_lo + ys[-1] + 0.27)
    return y_lo + ys[0] - 0.06


class Row:
    """devices and taps left to right in one frame; every terminal gets a metal1 strap to its track"""

    def __init__(self, fr):
        self.fr, self.straps, self.ndiff = fr, [], []

    def strap(self, x1, y_start, net):
        self.straps.append((x1, x1 + 0.26, self.fr.y(y_start), net))

    def mos(self, x, kind, w, l, fingers, drain, gate, source):
        fr, wf = self.fr, w / fingers
        gates, cur = [], x + 0.29
        for i in range(fingers):
            gates.append(cur)
            cur += l + (0.32 if i < fingers - 1 else 0)
        right = cur + 0.29
        fr.rect("diff", x, 0, right, wf)
        implant(fr, "nsdm" if kind == "n" else "psdm", x - 0.125, -0.125, right + 0.125, wf + 0.125)
        if kind == "n":
            self.ndiff.append((x, right, wf))
        for i, left in enumerate([x] + [g + l for g in gates]):
            if i == 0:
                xc, x1 = x + 0.145, x
            elif i == fingers:
                xc, x1 = right - 0.145, right - 0.26
            else:
                xc = left + 0.16
                x1 = xc - 0.13
            y0 = contact_column(fr, xc, 0, wf)
            self.strap(x1, y0, source if i % 2 == 0 else drain)
        for g in gates:
            fr.rect("poly", g, -0.13, g + l, wf + 0.485)
        if fingers > 1:
            fr.rect("poly", gates[0], wf + 0.155, gates[-1] + l, wf + 0.485)
        xc = gates[fingers // 2] + l / 2
        fr.rect("licon", xc - 0.085, wf + 0.235, xc + 0.085, wf + 0.405)
        fr.rect("mcon", xc - 0.085, wf + 0.235, xc + 0.085, wf + 0.405)
        fr.rect("npc", xc - 0.185, wf + 0.135, xc + 0.185, wf + 0.505)
        fr.rect("li", xc - 0.085, wf + 0.14, xc + 0.085, wf + 0.5)
        self.strap(xc - 0.13, wf + 0.175, gate)
        return right

    def tap(self, x, kind, net, h=WMAX):
        fr = self.fr
        fr.rect("tap", x, 0, x + 0.41, h)
        implant(fr, "psdm" if kind == "p" else "nsdm", x - 0.125, -0.125, x + 0.535, h + 0.125)
        self.strap(x + 0.075, contact_column(fr, x + 0.205, 0, h), net)
        return x + 0.41

    def place(self, x, devices, nets, first_tap=None, last_tap=None):
        """0.38 um from a tap, 0.3 um between devices; returns the right edge"""
        if first_tap:
            x = self.tap(x, *first_tap) + 0.38
        for i, (name, kind, w, l, fingers, drain, gate, source, _) in enumerate(devices):
            if i:
                x += 0.3
            x = self.mos(x, kind, w, l, fingers, drain.format(**nets), gate.format(**nets),
                         source.format(**nets))
        if last_tap:
            x = self.tap(x + 0.38, *last_tap)
        return x


def track_y(net):
    row = net[:-1] if net[:-1] in ("G", "PW", "NW") and net[-1] in "12345" else net
    return TRACK_Y0 + TRACK_STEP * TRACKS.index(row)


def guard_ring(x1, y1, x2, y2):
    """VSS p+ ring on li, tied to the VSS track at its lower right corner"""
    for a, b, c, d in [(x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2),
                       (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)]:
        rect("tap", a, b, c, d)
        implants["psdm"] += db.Region(box(a - 0.125, b - 0.125, c + 0.125, d + 0.125))
        rect("li", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
        horizontal = (c - a) > (d - b)
        for p in contacts(((c - a) if horizontal else (d - b)) - 0.82, pitch=1.0):
            if horizontal:
                rect("licon", a + 0.41 + p, b + 0.12, a + 0.58 + p, b + 0.29)
            else:
                rect("licon", a + 0.12, b + 0.41 + p, a + 0.29, b + 0.58 + p)
    for cx, cy in [(x1 + 0.205, y1 + 0.205), (x2 - 0.205, y1 + 0.205),
                   (x1 + 0.205, y2 - 0.205), (x2 - 0.205, y2 - 0.205)]:
        rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect("mcon", x2 - 0.29, y1 + 0.12, x2 - 0.12, y1 + 0.29)
    well_row.straps.append((x2 - 0.335, x2 - 0.075, y1 + 0.35, "VSS"))


# channel, substrate row below it, stage wells above it (mirrored)
sub = Frame(0.0, 1)
ring_out = WMAX + 0.505 + 0.35 + 1.03 + 0.4          # n-well edge toward the channel
guard_far = ring_out + 0.5 + 0.41
dnw_y = TRACK_Y0 + TRACK_STEP * (len(TRACKS) - 1) + 1.1 + guard_far
well = Frame(dnw_y, -1)
hole_lo, hole_hi = -0.5, WMAX + 0.855
sub_row, well_row = Row(sub), Row(well)
wells = {}

# stages: deep n-well with its p-well(s) and n-well ring, guard ring, substrate devices
for k in range(1, 6):
    x0 = (k - 1) * PITCH
    nets = {"prev": f"N{k - 1}" if k > 1 else "VIN", "node": f"N{k}", "next": f"N{k + 1}",
            "gate": f"G{k}", "pw": f"PW{k}", "nw": f"NW{k}"}
    table = STAGE + (BOOTSTRAP if k == 5 else [])
    by_region = {name: [d for d in table if d[8] == name] for name in ("pw", "pw6", "nw", "sub")}

    dnw_left = x0 + 3.0
    holes, left = [], dnw_left + 1.03
    for devices, net in [(by_region["pw"], f"PW{k}"), (by_region["pw6"], "PW6")]:
        if not devices:
            continue
        if holes:
            left += 1.0                                   # n-well strip between the p-wells
        right = well_row.place(left + 0.25, devices, nets, first_tap=("p", net)) + 0.45
        holes.append((net, left, right))
        left = right
    right = well_row.place(left + 0.4, by_region["nw"], nets, last_tap=("n", f"NW{k}"))
    dnw = db.Region(box(dnw_left, well.y(hole_lo - 1.03), right + 0.6, well.y(hole_hi + 1.03)))
    hole_region = db.Region()
    for net, a, b in holes:
        hole = db.Region(box(a, well.y(hole_lo), b, well.y(hole_hi)))
        hole_region += hole
        wells[net] = (hole.area() * 1e-6, hole.perimeter() * 1e-3)
    nwell = dnw.sized(nm(0.4)) - hole_region
    top.shapes(index["dnwell"]).insert(dnw)
    top.shapes(index["nwell"]).insert(nwell)
    wells[f"NW{k}"] = (dnw.area() * 1e-6, dnw.perimeter() * 1e-3)

    g = nwell.bbox()
    guard_ring(g.left * 1e-3 - 0.91, g.bottom * 1e-3 - 0.91, g.right * 1e-3 + 0.91, g.top * 1e-3 + 0.91)

    sub_row.place(x0 + 30.0, by_region["sub"], nets, first_tap=("p", "VSS"), last_tap=("p", "VSS"))

# input block: VDD n-well with its taps, then the substrate devices
x = -34.0
x_end = sub_row.place(x, [d for d in INPUT if d[8] == "vdd"], {},
                      first_tap=("n", "VDD"), last_tap=("n", "VDD"))
rect("nwell", x - 0.6, -0.6, x_end + 0.6, WMAX + 0.9)
sub_row.place(x_end + 1.6, [d for d in INPUT if d[8] == "sub"], {},
              first_tap=("p", "VSS"), last_tap=("p", "VSS"))

# implants; thick-oxide marker over everything, HVNTM over the n+ diffusion
for name, region in implants.items():
    top.shapes(index[name]).insert(region.merged().sized(nm(0.19)).sized(-nm(0.19)))
bb = (top.bbox_per_layer(index["nwell"]) + top.bbox_per_layer(index["tap"])
      + top.bbox_per_layer(index["diff"]))
rect("hvi", bb.left * 1e-3 - 0.6, bb.bottom * 1e-3 - 0.6, bb.right * 1e-3 + 0.6, bb.top * 1e-3 + 0.6)
hvntm = db.Region()
for row in (sub_row, well_row):
    for x1, x2, wf in row.ndiff:
        hvntm += db.Region(box(x1 - 0.185, row.fr.y(-0.185), x2 + 0.185, row.fr.y(wf + 0.185)))
top.shapes(index["hvntm"]).insert(hvntm.merged().sized(nm(0.35)).sized(-nm(0.35)))

# straps to the channel
landings = {}           # net -> x of every via on its track
for row in (sub_row, well_row):
    for x1, x2, y, net in row.straps:
        yc = track_y(net)
        rect("m1", x1, y, x2, yc + (0.16 if y < yc else -0.16))
        xc = (x1 + x2) / 2
        rect("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        landings.setdefault(net, []).append(xc)


# capacitor column helpers
def descend(net, x, y_top):
    """metal3 from a via3 at y_top down to the net's track"""
    yc = track_y(net)
    rect("m3", x - 0.2, yc - 0.2, x + 0.2, y_top + 0.2)
    rect("via3", x - 0.1, y_top - 0.1, x + 0.1, y_top + 0.1)
    rect("via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
    landings.setdefault(net, []).append(x)


def stack(x, y, up_to):
    """resistor terminal from li up to metal3, or metal4"""
    for i in range(3):
        rect("mcon", x - 0.085, y - 0.55 + i * 0.36, x + 0.085, y - 0.38 + i * 0.36)
    rect("m1", x - 0.175, y - 0.65, x + 0.175, y + 0.45)
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if up_to == "m4":
        rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def hold_resistors(x0, y0):
    """two serpentine resistors side by side, joined at the bottom of their middle
    legs; all three ends are at the bottom. Each is cut into four devices joined
    on li, because the kit's model puts half of a device's body capacitance on
    each of its ends and one device a hold would load N4-N6 with all of it.
    Returns the x of every leg."""
    bends = HOLD_LEGS - 1 - len(HOLD_SPLITS)
    leg = round((HOLD_UM - bends * HOLD_BEND_UM) / HOLD_LEGS / 0.005) * 0.005
    xs = [x0 + 1.1 * i for i in range(2 * HOLD_LEGS)]
    y_body0 = y0 + 0.08
    y_body1 = y_body0 + 2.0 + leg
    cuts = [h * HOLD_LEGS + j for h in range(2) for j in HOLD_SPLITS]
    ends = {0, HOLD_LEGS - 1, HOLD_LEGS, 2 * HOLD_LEGS - 1}
    ends |= {i for c in cuts for i in (c, c + 1)}
    for i, xc in enumerate(xs):
        rect("poly", xc - 0.175, y_body0 + 2.0, xc + 0.175, y_body1)
        rect("polyres", xc - 0.175, y_body0 + 2.0, xc + 0.175, y_body1)
        if i in ends:
            rect("poly", xc - 0.175, y0, xc + 0.175, y_body0 + 2.0)
            rect("licon", xc - 0.095, y_body0, xc + 0.095, y_body0 + 2.0)
            rect("li", xc - 0.175, y0, xc + 0.175, y_body0 + 2.08)

    # bends inside the body, at the top after an even leg and at the bottom after an odd one
    for i, (a, b) in enumerate(zip(xs, xs[1:])):
        j = i % HOLD_LEGS
        if j == HOLD_LEGS - 1 or i in cuts:
            rect("li", a - 0.175, y0, b + 0.175, y_body0 + 2.08)           # midpoint or cut
            continue
        y = y_body1 - 0.35 if j % 2 == 0 else y_body0 + 2.0
        rect("poly", a - 0.175, y, b + 0.175, y + 0.35)
        rect("polyres", a - 0.175, y, b + 0.175, y + 0.35)
    x1, y1, x2, y2 = xs[0] - 0.175, y0, xs[-1] + 0.175, y_body1
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    rect("urpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect("psdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    return xs


def units(cx, cy, unit, step):
    return [(cx + i * step, cy + j * (unit + UNIT_GAP)) for j in range(2) for i in range(2)]


def mim_array(cx, cy, unit, stacked):
    """capm units on one metal3 bottom plate; their top plates are joined on metal4.
    A stacked array puts a cap2m unit over each, joined on metal5. Returns the
    right edge of the array."""
    step = unit + UNIT_GAP + (SHIFT if stacked else 0)
    right = cx + step + unit + (SHIFT if stacked else 0)
    height = 2 * unit + UNIT_GAP
    rect("m3", cx - 0.2, cy - 0.2, cx + step + unit + 0.2, cy + height + 0.2)
    for ux, uy in units(cx, cy, unit, step):
        rect("capm", ux, uy, ux + unit, uy + unit)
        if stacked:
            cuts = [(xv, uy + j) for xv in (ux + 0.2, ux + 0.6) for j in contacts(unit, 0.6, 0.3, 0.2)]
        else:
            cuts = [(ux + i, uy + j) for i in contacts(unit, 1.2, 0.3, 0.2) for j in contacts(unit, 1.2, 0.3, 0.2)]
        for xv, yv in cuts:
            rect("via3", xv, yv, xv + 0.2, yv + 0.2)
    if not stacked:
        rect("m4", cx + 0.195, cy + 0.195, right - 0.195, cy + height - 0.195)
        return right
    rect("m4", cx + 0.1, cy - 0.3, right + 0.3, cy + height + 0.3)
    for ux, uy in units(cx + SHIFT, cy, unit, step):
        rect("cap2m", ux, uy, ux + unit, uy + unit)
        for i in contacts(unit, 2.4, 0.6, 0.8):
            for j in contacts(unit, 2.4, 0.6, 0.8):
                rect("via4", ux + i, uy + j, ux + i + 0.8, uy + j + 0.8)
    rect("m5", cx + SHIFT + 0.08, cy + 0.08, right - 0.08, cy + height - 0.08)
    return right


def clock_tongue(cx, cy, height, clock):
    if clock == "CKA":
        rect("m3", cx - 0.2, CKA_Y + 3.0, cx + 5.0, cy)
    else:
        rect("m3", cx - 0.2, cy + height, cx + 5.0, CKB_Y)


def node_exit(net, x, from_y):
    """metal4 from from_y down across the CKA bus to the net's descent"""
    rect("m4", x - 0.5, DESC_Y - 0.3, x + 0.5, from_y)
    descend(net, x, DESC_Y)


def top_exit(x):
    """metal5 tongue off the upper plates to a via4 below them"""
    rect("m5", x - 0.8, TERM_Y - 0.7, x + 0.8, CAP_Y + 0.5)
    rect("via4", x - 0.4, TERM_Y - 0.3, x + 0.4, TERM_Y + 0.5)
    rect("m4", x - 0.59, TERM_Y - 0.49, x + 0.59, TERM_Y + 0.69)


# pump capacitors and midpoint-hold resistors, one column a node
for k, (clock, side, stacked) in CAPS.items():
    cx, cy, node, unit = (k - 1) * PITCH + 3.0, CAP_Y, f"N{k}", side / 2
    right = mim_array(cx, cy, unit, stacked)
    clock_tongue(cx, cy, 2 * unit + UNIT_GAP, clock)
    if not stacked:
        node_exit(node, right - 3.0, cy + 1.0)
        continue
    xs = hold_resistors(cx + 0.5, TERM_Y - 0.8)
    mid_x = xs[HOLD_LEGS - 1]
    if k == 6:
        node_x, clock_x, exit_x = xs[0], xs[-1], cx + SHIFT + 1.9
    else:
        node_x, clock_x, exit_x = xs[-1], xs[0], right - 2.3
    top_exit(exit_x)
    stack(node_x, TERM_Y, "m4")
    rect("m4", min(node_x, exit_x) - 0.3, TERM_Y - 0.3, max(node_x, exit_x) + 0.3, TERM_Y + 0.3)
    node_exit(node, exit_x, TERM_Y)
    stack(mid_x, TERM_Y, "m4")
    if k == 6:
        # the middle plate reaches its terminal beyond the small array
        rect("m4", right - 0.8, TERM_Y - 0.3, right + 0.3, cy)
        rect("m4", right - 0.8, TERM_Y - 0.3, mid_x + 0.3, TERM_Y + 0.3)
    else:
        rect("m4", mid_x - 0.3, TERM_Y - 0.3, mid_x + 0.3, cy)
    stack(clock_x, TERM_Y, "m3")
    if clock == "CKA":
        rect("m3", clock_x - 0.25, CKA_Y + 3.0, clock_x + 0.25, TERM_Y)
    elif k == 6:
        rect("m3", clock_x - 0.25, TERM_Y, clock_x + 0.25, CKB_Y)
    else:
        rect("m3", clock_x - 0.25, TERM_Y, clock_x + 0.25, cy)

# clock buses
row_right = 6 * PITCH
for net, y in (("CKA", CKA_Y), ("CKB", CKB_Y)):
    rect("m3", 0.0, y, row_right, y + 3.0)
    label("m3", net, 1.0, y + 1.5)
    top.shapes(index["m3.pin"]).insert(box(0.0, y, 2.0, y + 3.0))

# tracks, one segment a net
for net, xs in landings.items():
    a, b, yc = min(xs) - 0.3, max(xs) + 0.3, track_y(net)
    rect("m2", a, yc - 0.16, b, yc + 0.16)
    if net in PORTS:
        label("m2", net, a + 0.15, yc)
        top.shapes(index["m2.pin"]).insert(box(a, yc - 0.16, a + 0.3, yc + 0.16))
missing = [p for p in PORTS if p not in landings and p not in ("CKA", "CKB")]
if missing:
    sys.exit(f"draw_jb_pump: ports with no track: {missing}")

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/jb_pump.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)

# drawn wells: PWk is p-well over deep n-well (jb_pw2dn), NWk deep n-well over
# the substrate (jb_ps2dn); NW5's deep n-well holds PW6
print(f"jb_pump: {out}, {top.bbox().width() * 1e-3:.1f} x {top.bbox().height() * 1e-3:.1f} um")
print("port  well          area um^2  perimeter um")
for port in [f"PW{k}" for k in range(1, 7)] + [f"NW{k}" for k in range(1, 6)]:
    kind = "p-well" if port.startswith("PW") else "deep n-well"
    print(f"{port:5} {kind:12} {wells[port][0]:10.2f} {wells[port][1]:13.2f}")
for group in (["PW1", "PW2", "PW3", "PW4", "PW5"], ["NW1", "NW2", "NW3", "NW4"]):
    if len({wells[port] for port in group}) > 1:
        sys.exit(f"draw_jb_pump: {', '.join(group)} differ, so one .param can't hold them")
print(".param jb_pw_area={:.2f} jb_pw_perim={:.2f} jb_dnw_area={:.2f} jb_dnw_perim={:.2f}".format(
    *wells["PW1"], *wells["NW1"]))
print(".param jb_dnw5_area={:.2f} jb_dnw5_perim={:.2f} jb_pw6_area={:.2f} jb_pw6_perim={:.2f}".format(
    *wells["NW5"], *wells["PW6"]))
