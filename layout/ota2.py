# ota2 layout
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# devices: name, type, drain, gate, source, body, w (um), l (um), ng, m
DEVICES = """
mb   n nb     ib   vss    vss  16.8 5    2   1
mq   n ib     vcm  nb     vss  30   1    3   1
m0   n tail   ib   vss    vss  16.8 5    2   20
m1   n d1     inp  tail   vss  200  1    20  1
m2   n d2     inn  tail   vss  200  1    20  1
m11  n x1     vcas d1     vss  240  1    24  1
m12  n x2     vcas d2     vss  240  1    24  1
mk4  n vcas   vcas ks     vss  4    2    1   1
mk5  p vcas   zr   vdd    vdd  24   0.2  4   1
m3   p x1     cmg  vdd    vdd  64   0.7  8   1
m4   p x2     cmg  vdd    vdd  64   0.7  8   1
m13  p sl     x1   vdd    vdd  60   0.2  6   1
m14  p sl     x2   vdd    vdd  60   0.2  6   1
m15  n sl     sl   vss    vss  6    2    1   1
m16  n cl     sl   vss    vss  6    2    1   1
m17  p cl     cl   vdd    vdd  60   0.4  6   1
m9   p x1     cl   vdd    vdd  60   0.4  6   1
m10  p x2     cl   vdd    vdd  60   0.4  6   1
m5   p outp   x1   vdd    vdd  1920 0.2  192 1
m6   p outn   x2   vdd    vdd  1920 0.2  192 1
m7   n outp   ib   vss    vss  10   2.5  2   58
m8   n outn   ib   vss    vss  10   2.5  2   58
mz1  p z1     zg   x1     x1   360  0.3  72  1
mz2  p z2     zg   x2     x2   360  0.3  72  1
mr1  p zr     zr   vdd    vdd  40   0.2  4   1
mr2  p zg     zg   zr     zr   40   0.3  8   1
mr3  n zg     ib   vss    vss  16.8 5    2   1
mc0  n tailcm ib   vss    vss  16.8 5    2   4
mc1  n cmo    inp  tailcm vss  50   1    5   1
mc5  n cmo    inn  tailcm vss  50   1    5   1
mc2  n bal    vcm  tailcm vss  100  1    10  1
mc3  p cmo    cmo  vdd    vdd  21.4 0.7  2   1
mc4  p bal    bal  vdd    vdd  21.4 0.7  2   1
m18  n su     cms  vss    vss  2    1    1   1
m19  p su     zr   vdd    vdd  2    0.2  1   1
m20  n x1     su   vss    vss  1    1    1   1
m21  n x2     su   vss    vss  1    1    1   1
pdin n pdb    pd   vss    vss  0.5  0.5  1   1
pdip p pdb    pd   vdd    vdd  1    0.5  1   1
pdib n ib     pd   vss    vss  1    0.5  1   1
pdvc n vcas   pd   vss    vss  1    0.5  1   1
pdsu n su     pd   vss    vss  1    0.5  1   1
pdsl n sl     pd   vss    vss  1    0.5  1   1
pdx1 p x1     pdb  vdd    vdd  1    0.5  1   1
pdx2 p x2     pdb  vdd    vdd  1    0.5  1   1
pdzr p zr     pdb  vdd    vdd  1    0.5  1   1
pdzg p zg     pdb  vdd    vdd  1    0.5  1   1
pdcl p cl     pdb  vdd    vdd  1    0.5  1   1
pdco p cmo    pdb  vdd    vdd  1    0.5  1   1
pdcg p cmg    pdb  vdd    vdd  1    0.5  1   1
pdba p bal    pdb  vdd    vdd  1    0.5  1   1
pdop n outp   pd   vss    vss  5    0.13 1   1
pdon n outn   pd   vss    vss  5    0.13 1   1
"""

# passives: name, type, plus, minus, w (um), l (um); a capacitor's plus is its top plate
PASSIVES = """
rs1  rppd outp cms  1   150
rs2  rppd outn cms  1   150
rk   rppd ks   tail 0.5 29
cc1  cmim z1   outp 51 51
cc2  cmim z2   outn 51 51
cs1  cmim cms  outp 26 26
cs2  cmim cms  outn 26 26
"""

PORTS = "inp inn outp outn ib vcm cmo cmg pd vdd vss".split()
LABELS = PORTS + ["tail"]
WIDE = {"vdd", "vss", "outp", "outn"}

# read the tables
DEV = {}
for line in DEVICES.strip().splitlines():
    name, kind, d, g, s, b, w, l, ng, m = line.split()
    DEV[name] = dict(kind=kind, d=d, g=g, s=s, b=b, wf=float(w) / int(ng), l=float(l),
                     fingers=int(ng) * int(m))
PAS = {}
for line in PASSIVES.strip().splitlines():
    name, kind, plus, minus, w, l = line.split()
    PAS[name] = dict(kind=kind, plus=plus, minus=minus, w=float(w), l=float(l))


# split devices into units
def split(name, per_unit):
    left, units = DEV[name]["fingers"], []
    while left > 0:
        units.append((name, min(per_unit, left)))
        left -= per_unit
    return units


def interleave(a, b, per_unit, rows=1):
    """Split a and b into units and lay them out as ABBA ABBA ... across the rows."""
    ua, ub = split(a, per_unit), split(b, per_unit)
    seq = []
    for i in range(max(len(ua), len(ub))):
        pair = [ua[i] if i < len(ua) else None, ub[i] if i < len(ub) else None]
        seq += [u for u in (pair if i % 2 == 0 else pair[::-1]) if u]
    size = -(-len(seq) // rows)
    return [seq[i * size:(i + 1) * size] for i in range(rows)]


def mirror(names, per_unit):
    """Split each device into units and lay them out as ABCD DCBA ..."""
    units = [split(name, per_unit) for name in names]
    seq = []
    for i in range(max(len(u) for u in units)):
        seq += [u[i] for u in (units if i % 2 == 0 else units[::-1]) if i < len(u)]
    return seq


def dummy(like, rail="vss", fingers=2):
    """A unit drawn like the device, with every terminal on the rail."""
    return (like, fingers, (rail, rail, rail))


# rows from bottom to top: type and segments, each with its tap net and units
pair = interleave("m1", "m2", 5)[0]
out_rows = interleave("m7", "m8", 2, rows=5)
pmos_rows = interleave("m5", "m6", 8, rows=2)
bias = split("mb", 2) + split("m0", 2) + split("mr3", 2) + split("mc0", 2)

# power-down ties in the spare ends of the short rows, the output clamps beside the sinks
pd_n = [unit for name in ("pdop", "pdon", "pdin", "pdib", "pdvc", "pdsu", "pdsl") for unit in split(name, 1)]
pd_p = [unit for name in ("pdip", "pdx1", "pdx2", "pdzr", "pdzg", "pdcl", "pdco", "pdcg", "pdba")
        for unit in split(name, 1)]
ROWS = ([("n", [("vss", bias[:13])]), ("n", [("vss", bias[13:])])]
        + [("n", [("vss", r)]) for r in out_rows[:-1]] + [("n", [("vss", out_rows[-1] + pd_n)])]
        + [("n", [("vss", [dummy("m1")] + pair + [dummy("m1")])]),
           ("n", [("vss", interleave("m11", "m12", 6)[0] + split("mk4", 1) + split("mq", 3)
                   + split("mc1", 5) + split("mc2", 5) + split("mc5", 5) + interleave("m15", "m16", 1)[0]
                   + split("m18", 1) + interleave("m20", "m21", 1)[0])]),
           ("p", [("vdd", pmos_rows[0] + interleave("m3", "m4", 4)[0] + interleave("mc3", "mc4", 2)[0]
                   + interleave("m13", "m14", 3)[0])]),
           ("p", [("vdd", pmos_rows[1] + mirror(["m9", "m17", "m10"], 3) + split("mr1", 4) + split("mk5", 4))]),
           ("p", [("x1", split("mz1", 72)), ("x2", split("mz2", 72)), ("zr", split("mr2", 8)),
                  ("vdd", split("m19", 1) + pd_p)])])

# layers
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0),
         m3=(30, 0), m3pin=(30, 2), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0),
         tm1=(126, 0), nwell=(31, 0), psd=(14, 0), mim=(36, 0), polyres=(128, 0))
GAP = 0.6        # between units of a row
PITCH = 0.3      # space between tracks
ROW_SPACE = 3.0  # clears wells of other nets by more than 1.8 um
WELL_GAP = 3.6   # between segments of a row with wells of their own
TWINS = {"outn": "outp", "x2": "x1", "d2": "d1", "z2": "z1", "inn": "inp", "bal": "cmo"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota2")
LI = {k: layout.layer(*v) for k, v in L.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(LI[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(layer, x0, y0, x1, y1, size, space=0.3):
    """Fill a box with square cuts, centred."""
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def via1(x, y):
    rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(cell, x, y, ref="activ"):
    """Place a PCell so that its box on layer ref starts at (x, y); return that box."""
    box = cell.dbbox_per_layer(LI[ref])
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    return db.DBox(x, y, x + box.width(), y + box.height())


def shapes_x(cell, layer):
    return sorted({(b.left + b.right) / 2 for b in
                   (s.dbbox() for s in cell.shapes(LI[layer]).each()) if b.height() > 0.4})


def width(net):
    return 0.8 if net in WIDE else 0.3


def stack(x, y, low, high):
    """Via stack between two metals at one point."""
    chain = ["m1", "m2", "m3", "m4", "m5"]
    for i in range(chain.index(low), chain.index(high) + 1):
        rect(chain[i], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if i < chain.index(high):
            rect(f"via{i + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# wiring points: net -> list of (layer, x, y, width) where the net must reach the channel
ends = {}


def arrange(nets, y0, flip):
    """Stack tracks upwards from y0, each pair mirrored about the rails and single nets."""
    firsts = [TWINS[n] for n in nets if n in TWINS and TWINS[n] in nets]
    seconds = [n for n in nets if n in TWINS and TWINS[n] in nets]
    middle = [n for n in nets if n not in firsts and n not in seconds]
    order = firsts + middle + [n for f in firsts[::-1] for n in seconds if TWINS[n] == f]
    ys, y, last = {}, y0, None
    for net in order[::-1] if flip else order:
        if last is not None:
            y += PITCH if net not in WIDE and last not in WIDE else 2 * PITCH
        ys[net], last = y + width(net) / 2, net
        y += width(net)
    return ys, y


def mos(kind, dev, nf):
    return layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                              {"w": dev["wf"] * nf * 1e-6, "l": dev["l"] * 1e-6, "ng": nf})


def row_length(kind, segments):
    widths = [mos(kind, DEV[unit[0]], unit[1]).dbbox_per_layer(LI["activ"]).width() + GAP
              for _, units in segments for unit in units]
    return sum(widths) - GAP + (len(segments) - 1) * (WELL_GAP - GAP)


# draw the rows flush right against the channel
row_right = max(row_length(kind, segments) for kind, segments in ROWS)
y = 0.0
for row, (kind, segments) in enumerate(ROWS):
    nets, gates = [], []
    for _, units in segments:
        for name, nf, *wired in units:
            dev = DEV[name]
            d, g, s = wired[0] if wired else (dev["d"], dev["g"], dev["s"])
            nets += [n for n in (s, d) if n not in nets]
            gates += [g] if g not in gates else []

    # stack source and drain tracks over the taps
    tap_y = y
    ys, yy = arrange(nets, tap_y + 1.0 + 0.6, row % 2)
    act_y = yy + 0.4

    # place the devices segment by segment
    x = row_right - row_length(kind, segments)
    stubs, vias, spans = [], {net: [] for net in nets}, []
    act_top = act_y
    for tap_net, units in segments:
        x0 = x
        for name, nf, *wired in units:
            dev = DEV[name]
            d, g, s = wired[0] if wired else (dev["d"], dev["g"], dev["s"])
            assert dev["b"] == tap_net, f"{name} has its body on {dev['b']}, not on {tap_net}"
            cell = mos(kind, dev, nf)
            box = place(cell, x, act_y)
            dx = box.left - cell.dbbox_per_layer(LI["activ"]).left
            strips = [sx + dx for sx in shapes_x(cell, "m1")]
            fingers = [fx + dx for fx in shapes_x(cell, "poly")]
            for i, sx in enumerate(strips):
                net = s if i % 2 == 0 else d
                rect("m1", sx - 0.08, ys[net], sx + 0.08, act_y + 0.1)
                via1(sx, ys[net])
                vias[net].append(sx)

            # strap the gates with a bar over the fingers
            bar0, bar1 = fingers[0] - max(dev["l"] / 2, 0.15), fingers[-1] + max(dev["l"] / 2, 0.15)
            rect("poly", bar0, box.top + 0.18, bar1, box.top + 0.54)
            for fx in fingers:
                rect("cont", fx - 0.08, box.top + 0.28, fx + 0.08, box.top + 0.44)
            rect("m1", bar0, box.top + 0.23, bar1, box.top + 0.49)
            stubs.append((g, (bar0 + bar1) / 2, box.top + 0.23))
            act_top = max(act_top, box.top)
            x = box.right + GAP
        spans.append((tap_net, x0, x - GAP))
        x += WELL_GAP - GAP
    right = spans[-1][2]

    # run the gate tracks above the devices
    gy, yy = arrange(gates, act_top + 0.54 + 0.5, row % 2)
    for net, sx, sy in stubs:
        rect("m1", sx - 0.145, sy, sx + 0.145, gy[net])
        via1(sx, gy[net])
        ends.setdefault(net, []).append(("m2", sx, gy[net], width(net)))
    for net in nets:
        ends.setdefault(net, []).append(("m2", min(vias[net]), ys[net], width(net)))

    # An NMOS row under another has that row's taps 3 um over its gate tracks. The top NMOS
    # row has the PMOS wells above it, so it gets a second strip of substrate taps over its
    # gate tracks: its devices reach 20.8 um above its lower taps, beyond the kit's 20 um (LU.b).
    if kind == "n" and (row + 1 == len(ROWS) or ROWS[row + 1][0] != "n"):
        for tap_net, x0, x1 in spans:
            tap = layout.create_cell("ptap1", "SG13_dev", {"w": (x1 - x0) * 1e-6, "l": 1e-6})
            place(tap, x0, yy + 0.6)
            cuts("via1", x0 + 0.2, yy + 0.9, x1 - 0.2, yy + 1.3, 0.19, 2.0)
            ends.setdefault(tap_net, []).append(("m2", x0 + 0.1, yy + 1.1, 0.6))
        yy += 1.6

    # taps under each segment; all but the last climb to their net's track in metal3
    for i, (tap_net, x0, x1) in enumerate(spans):
        tap = layout.create_cell("ptap1" if kind == "n" else "ntap1", "SG13_dev",
                                 {"w": (x1 - x0) * 1e-6, "l": 1e-6})
        place(tap, x0, tap_y)
        cuts("via1", x0 + 0.2, tap_y + 0.3, x1 - 0.2, tap_y + 0.7, 0.19, 2.0)
        if i == len(spans) - 1:
            ends.setdefault(tap_net, []).append(("m2", x0 + 0.1, tap_y + 0.5, 0.6))
        else:
            jog = x1 + WELL_GAP / 2
            rect("m2", x0 + 0.1, tap_y + 0.2, jog + 0.3, tap_y + 0.8)
            stack(jog, tap_y + 0.5, "m2", "m3")
            rect("via2", jog - 0.095, ys[tap_net] - 0.095, jog + 0.095, ys[tap_net] + 0.095)
            rect("m3", jog - 0.25, tap_y + 0.5, jog + 0.25, ys[tap_net] + 0.25)

        # one well and one p+ implant over the segment, which closes the gaps between units
        if kind == "p":
            rect("nwell", x0 - 0.6, tap_y - 0.5, x1 + 0.6, act_top + 0.6)
            rect("psd", x0 - 0.18, act_y - 0.3, x1 + 0.18, act_top + 0.3)
    print(f"row {kind} {'/'.join(n for n, _, _ in spans)}: {right - spans[0][1]:.1f} x {yy - y:.1f} um")
    y = yy + ROW_SPACE
array_top = y - ROW_SPACE

# open a channel of vertical metal3 trunks, one per net
order = LABELS + sorted(set(ends) - set(LABELS))
trunk_x, cx = {}, row_right + 3.0
for net in order:
    w = 1.0 if net in WIDE else 0.4
    trunk_x[net] = (cx + w / 2, w)
    cx += w + 0.5
channel_right = cx


def to_trunk(net, layer, x0, yc, w):
    """Run a horizontal strap from x0 into the net's trunk and drop vias onto it."""
    tx, tw = trunk_x[net]
    cut = "via2" if layer == "m2" else "via3"
    rect(layer, min(x0, tx - tw / 2) - 0.1, yc - w / 2, max(x0, tx + tw / 2) + 0.1, yc + w / 2)
    cuts(cut, tx - tw / 2 + 0.06, yc - w / 2 + 0.06, tx + tw / 2 - 0.06, yc + w / 2 - 0.06, 0.19)


# place the passives right of the channel, mirrored about the middle of the array
mid = array_top / 2
resistors = [name for name in PAS if PAS[name]["kind"] == "rppd"]
px = channel_right + 3.0
cap_x = px + sum(PAS[name]["w"] + 3.0 for name in resistors) + 6.0
lanes = []

# place the sense capacitors next to the axis and the Miller capacitors outside them
gap = 4.0
for name, side in (("cs1", 1), ("cc1", 1), ("cs2", -1), ("cc2", -1)):
    cap = PAS[name]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": cap["w"] * 1e-6, "l": cap["l"] * 1e-6})
    inner = gap / 2 if name.startswith("cs") else gap / 2 + PAS["cs1"]["l"] + 1.2 + gap
    y0 = mid + inner + 0.6 if side > 0 else mid - inner - 0.6 - cap["l"]
    box = place(cell, cap_x, y0, "mim")
    yt = box.center().y + 3.0 * side
    yb = box.center().y - 3.0 * side

    # bring the top plate down through a topmetal1 tab
    rect("tm1", box.left - 6.0, yt - 1.0, box.left + 0.5, yt + 1.0)
    rect("m5", box.left - 6.0, yt - 1.0, box.left - 4.0, yt + 1.0)
    rect("topvia1", box.left - 5.21, yt - 0.21, box.left - 4.79, yt + 0.21)
    rect("m4", box.left - 6.0, yt - 1.0, box.left - 4.0, yt + 1.0)
    cuts("via4", box.left - 5.9, yt - 0.9, box.left - 4.1, yt + 0.9, 0.19)
    ends.setdefault(cap["plus"], []).append(("m4", box.left - 5.0, yt, 1.0))

    # bring the bottom plate down through a metal5 tab
    rect("m5", box.left - 3.0, yb - 1.0, box.left, yb + 1.0)
    rect("m4", box.left - 3.0, yb - 1.0, box.left - 1.0, yb + 1.0)
    cuts("via4", box.left - 2.9, yb - 0.9, box.left - 1.1, yb + 0.9, 0.19)
    ends.setdefault(cap["minus"], []).append(("m4", box.left - 2.0, yb, 1.0))
    lanes += [(yt, 1.0), (yb, 1.0)]

# place the resistors between the channel and the capacitors, centred on the axis
x = px
for name in resistors:
    res = PAS[name]
    cell = layout.create_cell("rppd", "SG13_dev",
                              {"w": res["w"] * 1e-6, "l": res["l"] * 1e-6, "b": 0})
    box = place(cell, x, mid - res["l"] / 2, "polyres")
    xc = box.center().x
    x = box.right + 3.0

    # each contact climbs to metal4 where its strap clears every strap that passes over it
    for net, yc, out in ((res["plus"], box.top + 0.28, 1), (res["minus"], box.bottom - 0.28, -1)):
        yj = yc
        while any(abs(yj - yl) < wl / 2 + 0.75 for yl, wl in lanes):
            yj += out * 0.5
        stack(xc, yc, "m1", "m3")
        rect("m3", xc - 0.25, yc, xc + 0.25, yj)
        stack(xc, yj, "m3", "m4")
        ends.setdefault(net, []).append(("m4", xc, yj, 0.5))
        lanes.append((yj, 0.5))

# join every wiring point to its trunk
for net, points in ends.items():
    tx, tw = trunk_x[net]
    straps = {}
    for layer, x0, yc, w in points:
        key = (layer, round(yc, 3), w)
        if key not in straps or abs(x0 - tx) > abs(straps[key] - tx):
            straps[key] = x0
    for (layer, yc, w), x0 in straps.items():
        to_trunk(net, layer, x0, yc, w)
    tx, tw = trunk_x[net]
    lo = min(p[2] - p[3] / 2 for p in points) - 0.2
    hi = max(p[2] + p[3] / 2 for p in points) + 0.2
    rect("m3", tx - tw / 2, lo, tx + tw / 2, hi)
    # stagger the labels along the channel so that they stay readable
    if net in LABELS:
        yl, half = lo + (hi - lo) * (0.15 + 0.7 * LABELS.index(net) / len(LABELS)), min(0.5, (hi - lo) / 2)
        yl = round(min(max(yl, lo + half), hi - half) / 0.01) * 0.01
        half = int(min(half, yl - lo, hi - yl) / 0.005) * 0.005
        rect("m3pin", tx - tw / 2, yl - half, tx + tw / 2, yl + half)
        top.shapes(LI["m3pin"]).insert(db.DText(net, db.DTrans(tx, yl)))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota2.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"ota2: {len(ROWS)} rows, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {out}")
