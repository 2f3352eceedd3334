# ---------------------------------------------------------------------------
# int1.py  first-integrator layout, drawn with klayout.db
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int1.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("int1")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0),
    "tm2": (134, 0),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# via between METALS[i] and METALS[i + 1]: name, size, space, lower and upper enclosure
VIAS = [("v1", 0.19, 0.29, 0.05, 0.05), ("v2", 0.19, 0.29, 0.05, 0.05), ("v3", 0.19, 0.29, 0.05, 0.05),
        ("v4", 0.19, 0.29, 0.05, 0.05), ("tv1", 0.42, 0.42, 0.1, 0.42), ("tv2", 0.9, 1.06, 0.5, 0.5)]


# ---------------------------------------------------------------------------
# drawing primitives
# ---------------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


DRY = [False]


def rect(layer, x1, y1, x2, y2):
    if DRY[0]:
        return
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, size, space):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over the box, with a via array between each pair."""
    a, b = METALS.index(lower), METALS.index(upper)
    for i in range(a, b + 1):
        rect(METALS[i], x1, y1, x2, y2)
    for i in range(a, b):
        name, size, space, low, high = VIAS[i]
        enclosure = max(low, high)
        cuts(name, min(x1, x2) + enclosure, min(y1, y2) + enclosure, max(x1, x2) - enclosure,
             max(y1, y2) - enclosure, size, space)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(ly.layer(number, 25)).insert(db.DText(text, x, y))


VARIANTS = {}


def pcell(name, x, y, rotation=0, mirror=False, **params):
    """Place one SG13_dev PCell; each parameter set is made once and placed as often as needed."""
    if DRY[0]:
        return None
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(VARIANTS[key].cell_index(), db.DTrans(rotation, mirror, x, y)))
    return VARIANTS[key]


# ---------------------------------------------------------------------------
# capacitor array
# ---------------------------------------------------------------------------
# 17 x 29 sites at 9.65 um, mirrored about the centre so that both sides
# share one centroid. CI1 is 150 units of 8.17 um a side (the area of one
# 100 um square), each row a common Metal5 bottom plate, in blocks of five
# rows (P N | N P from the bottom). Rows that alternate P N N P put x1p and
# x1n plates side by side on every other row, about 250 fF across the OTA
# outputs. The four centre rows carry Cin and Cu (8.11 um) in columns 5 to
# 11, N P - P N, between dummy rows, so that every one of them has a dummy
# row on one side and a row of the other side on the other. With N P P N,
# the P tops saw the P bottoms next door and the N tops a dummy, which gave
# 4 fF more from tp to bp than from tn to bn. A dummy ring and dummy fill
# surround the units.
PITCH = 9.65
COLUMNS, ROWS = 17, 29
DUMMY_ROWS = (0, 11, 14, 17, 28)
UNIT, UNIT_CI = 8.11, 8.17
ARRAY_X, ARRAY_Y = 0.0, 0.0

# row: (side, {column: kind}) with kind "in" (Cin), "u" (Cu) or "short", a
# smaller dummy with both plates on the row's top strip that fills the
# seventh site of the rows that hold six units
SMALL = {
    12: ("n", {5: "u", 6: "in", 7: "u", 8: "short", 9: "u", 10: "in", 11: "u"}),
    13: ("p", {5: "u", 6: "in", 7: "u", 8: "short", 9: "u", 10: "in", 11: "u"}),
    15: ("p", {5: "u", 6: "in", 7: "u", 8: "in", 9: "u", 10: "in", 11: "u"}),
    16: ("n", {5: "u", 6: "in", 7: "u", 8: "in", 9: "u", 10: "in", 11: "u"}),
}


def site(column, row):
    return ARRAY_X + (column + 0.5) * PITCH, ARRAY_Y + (row + 0.5) * PITCH


def side_of(row):
    if row in SMALL:
        return SMALL[row][0]
    return "p" if row <= 5 or row >= ROWS - 6 else "n"


def is_dummy(column, row):
    if column in (0, COLUMNS - 1) or row in DUMMY_ROWS:
        return True
    return row in SMALL and column not in SMALL[row][1]


def unit(column, row, size):
    x, y = site(column, row)
    pcell("cmim", x - size / 2, y - size / 2, w=f"{size}u", l=f"{size}u")


def cap_array():
    half = PITCH / 2
    plate = UNIT / 2 + 0.6
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = site(column, row)
            if is_dummy(column, row):
                unit(column, row, UNIT)
                # dummies join their dummy neighbours on Metal5 and TopMetal1
                if column + 1 < COLUMNS and is_dummy(column + 1, row):
                    rect("m5", x, y - plate, x + PITCH, y + plate)
                    rect("tm1", x, y - 2.5, x + PITCH, y + 2.5)
                if row + 1 < ROWS and is_dummy(column, row + 1):
                    rect("m5", x - plate, y, x + plate, y + PITCH)
                    rect("tm1", x - 2.5, y, x + 2.5, y + PITCH)
            elif row in SMALL:
                kind = SMALL[row][1][column]
                unit(column, row, 5.0 if kind == "short" else UNIT)
            else:
                unit(column, row, UNIT_CI)

    # dummy ring tied top to bottom between the units of its lowest row
    for column in range(COLUMNS - 1):
        x, y = site(column, 0)
        cuts("tv1", x + half - 0.21, y - 1.5, x + half + 0.21, y + 1.5, 0.42, 0.42)

    # CI1 rows: common bottom plate, top strip, exits on the own side
    for row in range(1, ROWS - 1):
        if row in SMALL or row in DUMMY_ROWS:
            continue
        y = site(0, row)[1]
        xa, xb = site(1, row)[0], site(COLUMNS - 2, row)[0]
        rect("m5", xa, y - UNIT_CI / 2 - 0.6, xb, y + UNIT_CI / 2 + 0.6)
        rect("tm1", xa, y - 1.5, xb, y + 1.5)
        if side_of(row) == "p":
            stack(xa - 3.0, y - 1.3, xa - 0.5, y + 1.3, "tm1", "tm2")
            rect("tm2", ARRAY_X - 9.0, y - 1.3, xa - 0.5, y + 1.3)
            stack(ARRAY_X - 9.0, y - 1.3, ARRAY_X - 6.0, y + 1.3, "tm1", "tm2")
            stack(xa - 3.5, y - 1.5, xa - 1.0, y + 1.5, "m4", "m5")
            rect("m4", ARRAY_X - 5.0, y - 1.5, xa - 1.0, y + 1.5)
            stack(ARRAY_X - 5.0, y - 1.5, ARRAY_X - 1.5, y + 1.5, "m4", "m5")
        else:
            stack(xb + 0.5, y - 1.3, xb + 3.0, y + 1.3, "tm1", "tm2")
            rect("tm2", xb + 0.5, y - 1.3, ARRAY_X + COLUMNS * PITCH + 9.0, y + 1.3)
            stack(ARRAY_X + COLUMNS * PITCH + 6.0, y - 1.3, ARRAY_X + COLUMNS * PITCH + 9.0, y + 1.3, "tm1", "tm2")
            stack(xb + 1.0, y - 1.5, xb + 3.5, y + 1.5, "m4", "m5")
            rect("m4", xb + 1.0, y - 1.5, ARRAY_X + COLUMNS * PITCH + 5.0, y + 1.5)
            stack(ARRAY_X + COLUMNS * PITCH + 1.5, y - 1.5, ARRAY_X + COLUMNS * PITCH + 5.0, y + 1.5, "m4", "m5")

    # Cin and Cu rows: one top strip, the bottoms on two Metal4 tracks, the
    # Cin track towards the centre dummy row in the upper half as in a mirror
    for row, (side, kinds) in SMALL.items():
        y = site(0, row)[1]
        cin, cu = (y - 2.5, y + 2.5) if row < ROWS // 2 else (y + 2.5, y - 2.5)
        xa, xb = site(min(kinds), row)[0], site(max(kinds), row)[0]
        rect("tm1", xa, y - 1.5, xb, y + 1.5)
        for column, kind in kinds.items():
            x = site(column, row)[0]
            if kind == "short":
                rect("m5", x - plate, y - plate, x + plate, y + plate)
                cuts("tv1", x + 3.1, y - 0.21, x + 3.52, y + 0.21, 0.42, 0.42)
                cuts("tv1", x - 3.52, y - 0.21, x - 3.1, y + 0.21, 0.42, 0.42)
                continue
            track = cin if kind == "in" else cu
            stack(x - 2.0, track - 0.8, x + 2.0, track + 0.8, "m4", "m5")
        # the Cu track drops to Metal3 to cross the Cin bus
        right = ARRAY_X + COLUMNS * PITCH
        if side == "p":
            rect("m4", ARRAY_X - 16.0, cin - 0.8, xb, cin + 0.8)
            rect("m4", ARRAY_X - 14.5, cu - 0.8, xb, cu + 0.8)
            stack(ARRAY_X - 14.5, cu - 0.8, ARRAY_X - 12.5, cu + 0.8, "m3", "m4")
            rect("m3", ARRAY_X - 18.5, cu - 0.8, ARRAY_X - 12.5, cu + 0.8)
        else:
            rect("m4", xa, cin - 0.8, right + 16.0, cin + 0.8)
            rect("m4", xa, cu - 0.8, right + 14.5, cu + 0.8)
            stack(right + 12.5, cu - 0.8, right + 14.5, cu + 0.8, "m3", "m4")
            rect("m3", right + 12.5, cu - 0.8, right + 18.5, cu + 0.8)
        if side == "p":
            stack(xa - 3.0, y - 1.3, xa - 0.5, y + 1.3, "tm1", "tm2")
            rect("tm2", ARRAY_X - 14.0, y - 1.3, xa - 0.5, y + 1.3)
        else:
            stack(xb + 0.5, y - 1.3, xb + 3.0, y + 1.3, "tm1", "tm2")
            rect("tm2", xb + 0.5, y - 1.3, ARRAY_X + COLUMNS * PITCH + 14.0, y + 1.3)


def array_buses():
    """The P nets leave the array on the left and the N nets on the right, down to their trunks."""
    ci = [row for row in range(ROWS) if row not in SMALL and row not in DUMMY_ROWS]
    top_p = max(site(0, row)[1] for row in ci if side_of(row) == "p")
    top_n = max(site(0, row)[1] for row in ci if side_of(row) == "n")
    small_p = max(row for row in SMALL if SMALL[row][0] == "p")
    small_n = max(row for row in SMALL if SMALL[row][0] == "n")
    right = ARRAY_X + COLUMNS * PITCH
    for mirror, top, small in ((False, top_p, site(0, small_p)[1]), (True, top_n, site(0, small_n)[1])):
        def box(layer, x1, y1, x2, y2):
            rect(layer, *((right - x1, y1, right - x2, y2) if mirror else (x1, y1, x2, y2)))

        def tower(x1, y1, x2, y2, lower, upper):
            stack(*((right - x2, y1, right - x1, y2) if mirror else (x1, y1, x2, y2)), lower, upper)

        box("m5", -5.0, -5.5, -1.0, top + 1.5)
        tower(-4.5, -5.5, -1.5, -3.5, "m4", "m5")
        box("tm1", -9.0, -5.5, -6.0, top + 1.3)
        tower(-9.0, -5.5, -6.0, -3.0, "m4", "tm1")
        box("tm2", -14.0, -5.5, -11.5, small + 1.3)
        tower(-14.0, -5.5, -11.5, -2.5, "m4", "tm2")
        box("m4", -16.0, -4.75, -15.0, small + 3.3)
        box("m3", -18.5, -5.5, -17.5, small + 3.3)
        tower(-18.5, -5.5, -17.5, -3.5, "m3", "m4")


# ---------------------------------------------------------------------------
# transistor rows
# ---------------------------------------------------------------------------
# Each MOS has its body tap on its left, the gate joined by a poly bar and
# a Metal1 strap on top, the drains on a Metal2 bar and the sources on a
# Metal1 bar below. Gate and drain leave upwards and the source and the tap
# downwards on Metal2, to Metal3 rails in the channels between the rows.
# Metal4 trunks join the rails of one net.
RAIL_PITCH, RAIL_WIDTH = 0.6, 0.3

# Quiet nets never run on the track beside a switched one, because a few fF
# from a gate line shifts the charge on the summing nodes and on the CMFB
# caps. Nets of a bootstrapped switch (prefix b) count as switched. The
# summing nodes and tops have only supplies beside them and no switched
# net two tracks away, because a few fF more on one side than on the other
# gave up to 1.7 mV of offset. Halves of a pair share a track, so that
# their stubs are equally long.
SUMMING = {"sump", "sumn", "tp", "tn"}
PAIRS = [("sump", "sumn"), ("tp", "tn"), ("bp", "bn"), ("dp", "dn"), ("x1p", "x1n"), ("dacp", "dacn"),
         ("dacp_b", "dacn_b"), ("o.d1p", "o.d1n"), ("o.zp", "o.zn"), ("c.rop", "c.ron"), ("c.rcp", "c.rcn")]
QUIET = {"sump", "sumn", "tp", "tn", "cmc", "c.rop", "c.ron", "c.rcp", "c.rcn", "o.d1p", "o.d1n", "o.zp",
         "o.zn", "o.tail", "o.vlf", "o.vlc", "ib1", "vbc", "vcm"}
NOISY = {"p1", "p1b", "p2", "p2b", "tops", "topi", "rst", "bots", "bots_b", "boti", "boti_b", "dacp", "dacp_b",
         "dacn", "dacn_b", "dacs", "bp", "bn", "dp", "dn", "vinp", "vinn", "pd", "c.pdb", "o.pdb"}
STUBS = []      # (channel, net, x, y at the device)
TRUNKS = {}     # net: x of each of its Metal4 trunks
EXTRA = {}      # (net, x): y that this trunk must also reach


def mos(x, y, kind, w, l, ng, source, gate, drain, body, channel):
    """One transistor with its tap, from x; returns the x after it."""
    finger = w / ng
    pitch = l + 0.38
    left = x + 1.6
    pcell("nmos" if kind == "n" else "pmos", left, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    stripes = [left + i * pitch + 0.15 for i in range(ng + 1)]
    gates = [(left + i * pitch + 0.34, left + i * pitch + 0.34 + l) for i in range(ng)]

    # tap
    rect("activ", x, y, x + 0.4, y + finger)
    if kind == "n":
        rect("psd", x - 0.03, y - 0.03, x + 0.43, y + finger + 0.03)
    cuts("cont", x + 0.12, y + 0.09, x + 0.28, y + finger - 0.09, 0.16, 0.18)
    rect("m1", x + 0.02, y, x + 0.38, y + finger)
    cuts("v1", x + 0.105, y + 0.105, x + 0.295, y + 0.295, 0.19, 0.29)
    STUBS.append((channel + 1, body, x + 0.2, y + 0.2, "down"))

    # gate
    top_y = y + finger
    xg = x + 1.05
    end = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15)
    rect("poly", xg - 0.25, top_y + 0.18, end, top_y + 0.54)
    rect("m1", xg - 0.15, top_y + 0.23, end, top_y + 0.49)
    for gx in [xg] + [(a + b) / 2 for a, b in gates]:
        rect("cont", gx - 0.08, top_y + 0.28, gx + 0.08, top_y + 0.44)
    rect("v1", xg - 0.095, top_y + 0.265, xg + 0.095, top_y + 0.455)
    STUBS.append((channel, gate, xg, top_y + 0.36, "up"))

    # drains
    drains, sources = stripes[1::2], stripes[0::2]
    middle = y + finger / 2
    half = min(finger / 2 - 0.1, 0.6)
    for sx in drains:
        rect("m1", sx - 0.13, middle - max(half, 0.145), sx + 0.13, middle + max(half, 0.145))
        cuts("v1", sx - 0.095, middle - half + 0.05, sx + 0.095, middle + half - 0.05, 0.19, 0.29)
    rect("m2", drains[0] - 0.15, middle - max(half, 0.15), drains[-1] + 0.15, middle + max(half, 0.15))
    STUBS.append((channel, drain, drains[0], middle, "up"))

    # sources
    for sx in sources:
        rect("m1", sx - 0.08, y - 0.75, sx + 0.08, y)
        rect("v1", sx - 0.095, y - 0.695, sx + 0.095, y - 0.505)
    rect("m1", sources[0] - 0.145, y - 0.75, sources[-1] + 0.145, y - 0.45)
    rect("m2", sources[0] - 0.15, y - 0.75, sources[-1] + 0.15, y - 0.45)
    STUBS.append((channel + 1, source, sources[0], y - 0.6, "down"))
    right = left + ng * pitch + 0.3 + 0.6
    if right - x > 16:
        # a second tap keeps the far fingers within the latch-up distance
        rect("activ", right, y, right + 0.4, y + finger)
        if kind == "n":
            rect("psd", right - 0.03, y - 0.03, right + 0.43, y + finger + 0.03)
        cuts("cont", right + 0.12, y + 0.09, right + 0.28, y + finger - 0.09, 0.16, 0.18)
        rect("m1", right + 0.02, y, right + 0.38, y + finger)
        cuts("v1", right + 0.105, y + 0.105, right + 0.295, y + 0.295, 0.19, 0.29)
        STUBS.append((channel + 1, body, right + 0.2, y + 0.2, "down"))
        right += 1.0
    return right


def resistor(x, y, low, high, length, channel):
    """rppd 1 um wide, its low end leaving downwards."""
    pcell("rppd", x + 1.0, y, w="1u", l=f"{length}u")
    rect("v1", x + 1.405, y - 0.375, x + 1.595, y - 0.185)
    rect("v1", x + 1.405, y + length + 0.185, x + 1.595, y + length + 0.375)
    STUBS.append((channel + 1, low, x + 1.5, y - 0.28, "down"))
    STUBS.append((channel, high, x + 1.5, y + length + 0.28, "up"))
    return x + 3.2


def height(item):
    if item[0] == "res":
        return item[4] + 0.9
    if item[0] in "np":
        return item[2] / item[4] + 0.49
    return 0


def clash(one, other, tracks):
    """Whether two rails may not lie this many tracks apart."""
    def noisy(net):
        return net in NOISY or net.split(".")[0] in ("bsp", "bi", "bsn")
    if tracks == 2:
        return one in SUMMING and noisy(other) or noisy(one) and other in SUMMING
    if tracks == 1 and (one in PINS) != (other in PINS):
        return not {one, other} & {"vdda", "vssa"}
    if one in SUMMING or other in SUMMING:
        return one != other and not {one, other} & {"vdda", "vssa"}
    return tracks == 1 and (one in QUIET and noisy(other) or noisy(one) and other in QUIET)


def rows(items, top_y):
    """Rails of each channel packed onto tracks, then the rows placed from top_y down.

    The channel above row r is channel r. Rails of nets that only the upper
    row reaches lie at the top of a channel, shared ones in the middle and
    those of the lower row at the bottom, so no two stubs cross.
    """
    spans = {}
    for c, net, x, y, way in STUBS:
        entry = spans.setdefault((c, net), [set(), []])
        entry[0].add(way)
        entry[1].append(x)
    tracks = [[] for _ in range(len(items) + 1)]
    for (c, net), (ways, xs) in sorted(spans.items(), key=lambda kv: min(kv[1][1])):
        xs = xs + TRUNKS.get(net, [])
        band = 0 if ways == {"down"} else 2 if ways == {"up"} else 1
        tracks[c].append((band, min(xs) - 0.5, max(xs) + 0.5, net))

    levels, baselines, y = [], [], top_y
    for c in range(len(items) + 1):
        assigned, used = {}, []

        def fits(k, left, right, net):
            while k + 1 >= len(used):
                used.append([])
            near = [i for i in range(k - 2, k + 3) if 0 <= i < len(used)]
            return not any(a < right and left < b for a, b, _ in used[k]) and \
                not any(a < right + 2.0 and left - 2.0 < b and clash(net, other, abs(i - k))
                        for i in near for a, b, other in used[i])

        for band in range(3):
            first = len(used)
            here = {t[3]: t for t in tracks[c] if t[0] == band}
            # both halves of a pair on one track, so their stubs are equally long
            groups = [[here[p], here[n]] for p, n in PAIRS if p in here and n in here
                      and (here[p][2] + 1.0 < here[n][1] or here[n][2] + 1.0 < here[p][1])]
            paired = {t[3] for group in groups for t in group}
            groups += [[t] for t in sorted(here.values()) if t[3] not in paired]
            for group in groups:
                k = first
                while not all(fits(k, left, right, net) for _, left, right, net in group):
                    k += 1
                for _, left, right, net in group:
                    used[k].append((left, right, net))
                    assigned[net] = y - 0.5 - k * RAIL_PITCH
        levels.append(assigned)
        y -= 0.5 + len(used) * RAIL_PITCH + 0.2
        if c < len(items):
            tallest = max(height(item) for item in items[c])
            baselines.append(y - tallest - 0.2)
            y = baselines[-1] - 0.75 - 0.4
    return levels, baselines, y


PLACED = {}     # (row, name): x where the item starts


def draw_rows(items, baselines, starts):
    for r, row in enumerate(items):
        x = starts[r]
        kind_before = None
        for item in row:
            kind = (item[0], item[-1]) if item[0] in "np" else "res"
            if kind_before and kind != kind_before:
                x += 2.5
            PLACED[(r, item[1])] = x
            if item[0] in "np":
                start = x
                x = mos(x, baselines[r], item[0], *item[2:], r)
                if item[0] == "p":
                    tallest = max(i[2] / i[4] for i in row if i[0] == "p")
                    rect("nwell", start - 0.45, baselines[r] - 0.45, x - 0.15, baselines[r] + tallest + 0.45)
            else:
                x = resistor(x, baselines[r], *item[2:], r)
            kind_before = kind


def channels(levels):
    """Stubs to their rails, rails to their trunks."""
    spans, drawn = {}, []
    for c, net, x, y, _ in STUBS:
        rail = levels[c][net]
        low, high = min(y, rail) - 0.15, max(y, rail) + 0.15
        for other, ox, olow, ohigh in drawn:
            if other != net and abs(ox - x) < 0.51 and olow < high + 0.21 and low < ohigh + 0.21:
                raise RuntimeError(f"stubs of {net} and {other} meet near x = {x:.2f}")
        drawn.append((net, x, low, high))
        rect("m2", x - 0.15, low, x + 0.15, high)
        rect("v2", x - 0.095, rail - 0.095, x + 0.095, rail + 0.095)
        spans.setdefault((c, net), []).append(x)
    for (c, net), xs in spans.items():
        rail = levels[c][net]
        for x in TRUNKS.get(net, []):
            rect("v3", x - 0.095, rail - 0.095, x + 0.095, rail + 0.095)
            EXTRA.setdefault((net, x), []).append(rail)
        xs = xs + TRUNKS.get(net, [])
        rect("m3", min(xs) - 0.3, rail - RAIL_WIDTH / 2, max(xs) + 0.3, rail + RAIL_WIDTH / 2)
    for (net, x), ys in EXTRA.items():
        rect("m4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    used = {}
    for (c, net) in spans:
        used.setdefault(net, set()).add(c)
    return [net for net, cs in used.items() if len(cs) > 1 and not TRUNKS.get(net)]


# ---------------------------------------------------------------------------
# capacitors outside the array
# ---------------------------------------------------------------------------
# The bottom plate drops onto the trunk of its net through Via4. The top
# plate reaches a Metal5 pad above the plate through TopMetal1 and TopVia1,
# and the pad drops onto its own trunk.
def mim(x, y, size, top_net, x_top, bottom_net, x_bottom):
    pcell("cmim", x, y, w=f"{size}u", l=f"{size}u")
    left, right, pad = x - 0.6, x + size + 0.6, y + size + 1.3
    rect("m5", left, pad, right, pad + 1.5)
    rect("tm1", x + size / 2 - 1.5, y + size - 1.0, x + size / 2 + 1.5, pad + 1.5)
    cuts("tv1", x + size / 2 - 1.0, pad + 0.3, x + size / 2 + 1.0, pad + 1.2, 0.42, 0.42)
    for net, xt, yt in ((top_net, x_top, pad + 0.75), (bottom_net, x_bottom, y + size / 2)):
        assert left + 0.4 < xt < right - 0.4, (net, xt)
        cuts("v4", xt - 0.2, yt - 0.5, xt + 0.2, yt + 0.5, 0.19, 0.29)
        EXTRA.setdefault((net, xt), []).extend([yt - 0.5, yt + 0.5])


CAPS = []       # x, y, size, top net, its trunk, bottom net, its trunk


def place_caps(spread, taken):
    """Miller caps at the sides over the bus trunks, the boot caps over their switches.

    The CMFB caps go below the last channel, where no rail runs under them,
    because a few fF from a phase line onto their plates moves the output
    common mode by tens of mV. Their height is set once the rows are placed.
    """
    size, top = MILLER, -10.8
    CAPS.append([-3.0, top - size, size, "o.zp", free(10.0, taken), "x1p", -3.0])
    CAPS.append([RIGHT + 3.0 - size, top - size, size, "o.zn", free(RIGHT - 10.0, taken), "x1n", RIGHT + 3.0])

    def centre(nets):
        xs = [x for net in nets for v in spread.get(net, {}).values() for x in v]
        return sum(xs) / len(xs)

    x = 37.0
    for prefix in sorted(BOOT, key=lambda p: centre([p + ".top", p + ".bot"])):
        size = BOOT[prefix]
        x = max(x, snap(centre([prefix + ".top", prefix + ".bot"]) - size / 2))
        CAPS.append([x, top - size, size, prefix + ".top", free(x + size - 1.5, taken), prefix + ".bot",
                     free(x + 1.5, taken)])
        x += size + 2.0
    for x, top_net, bottom_net in ((20.0, "x1p", "cmc"), (31.0, "c.rop", "c.rcp"),
                                   (RIGHT - 28.11, "x1n", "cmc"), (RIGHT - 39.11, "c.ron", "c.rcn")):
        CAPS.append([x, None, 8.11, top_net, free(x + 6.0, taken), bottom_net, free(x + 2.0, taken)])
    for cap in CAPS:
        for net, xt in ((cap[3], cap[4]), (cap[5], cap[6])):
            if xt not in TRUNKS.setdefault(net, []):
                TRUNKS[net].append(xt)


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------
# Items: (kind, name, w, l, fingers, source, gate, drain, body). Nets inside
# a block carry its prefix. Sizes follow cells/*.spice, and LVS holds them.
MILLER, ZERO = 38, 6         # ota1 xccp side and xrzp length, um
BOOT = {"bsp": 10.15, "bi": 10.15, "bsn": 10.15}    # boot cap side of each bootsw, um


def ota1():
    """ota1 with inp on sumn and inn on sump; the input pair and both loads are ABBA."""
    pmos_top = [
        ("p", "m6p_a", 40, 1, 10, "vdda", "cmc", "x1p", "vdda"),
        ("p", "m6p_b", 40, 1, 10, "vdda", "cmc", "x1p", "vdda"),
        ("p", "mt_a", 120, 2, 12, "vdda", "ib1", "o.tail", "vdda"),
        ("p", "mib", 24, 2, 3, "vdda", "ib1", "ib1", "vdda"),
        ("p", "mlb", 8, 2, 1, "vdda", "ib1", "o.vlf", "vdda"),
        ("p", "mcc", 7.6, 1, 4, "vdda", "cmc", "o.vlc", "vdda"),
        ("p", "moff", 2, 0.13, 1, "vdda", "o.pdb", "ib1", "vdda"),
        ("p", "mpdp", 1, 0.13, 1, "vdda", "pd", "o.pdb", "vdda"),
        ("p", "mt_b", 120, 2, 12, "vdda", "ib1", "o.tail", "vdda"),
        ("p", "m6n_a", 40, 1, 10, "vdda", "cmc", "x1n", "vdda"),
        ("p", "m6n_b", 40, 1, 10, "vdda", "cmc", "x1n", "vdda"),
    ]
    pair = [
        ("p", "m1p_a", 80, 1, 8, "o.tail", "sumn", "o.d1p", "vdda"),
        ("p", "m1n_a", 80, 1, 8, "o.tail", "sump", "o.d1n", "vdda"),
        ("p", "m1n_b", 80, 1, 8, "o.tail", "sump", "o.d1n", "vdda"),
        ("p", "m1p_b", 80, 1, 8, "o.tail", "sumn", "o.d1p", "vdda"),
    ]
    loads = [
        ("n", "mlfd", 7.5, 3, 1, "vssa", "o.vlf", "o.vlf", "vssa"),
        ("n", "mlfp_a", 33.75, 3, 5, "vssa", "o.vlf", "o.d1p", "vssa"),
        ("n", "mlfn_a", 33.75, 3, 5, "vssa", "o.vlf", "o.d1n", "vssa"),
        ("n", "mlfn_b", 33.75, 3, 5, "vssa", "o.vlf", "o.d1n", "vssa"),
        ("n", "mlfp_b", 33.75, 3, 5, "vssa", "o.vlf", "o.d1p", "vssa"),
        ("n", "mlcd", 22.5, 3, 3, "vssa", "o.vlc", "o.vlc", "vssa"),
    ]
    nmos = [
        ("n", "mcdp", 0.5, 0.13, 1, "vssa", "pd", "o.d1p", "vssa"),
        ("n", "mclp", 1, 0.13, 1, "vssa", "pd", "x1p", "vssa"),
        ("res", "rzp", "o.d1p", "o.zp", ZERO),
        ("n", "m5p", 80, 1, 8, "vssa", "o.d1p", "x1p", "vssa"),
        ("n", "mlcp_a", 22.5, 3, 3, "vssa", "o.vlc", "o.d1p", "vssa"),
        ("n", "mlcn_a", 22.5, 3, 3, "vssa", "o.vlc", "o.d1n", "vssa"),
        ("n", "mpdn", 0.5, 0.13, 1, "vssa", "pd", "o.pdb", "vssa"),
        ("n", "mlcn_b", 22.5, 3, 3, "vssa", "o.vlc", "o.d1n", "vssa"),
        ("n", "mlcp_b", 22.5, 3, 3, "vssa", "o.vlc", "o.d1p", "vssa"),
        ("n", "m5n", 80, 1, 8, "vssa", "o.d1n", "x1n", "vssa"),
        ("res", "rzn", "o.d1n", "o.zn", ZERO),
        ("n", "mcln", 1, 0.13, 1, "vssa", "pd", "x1n", "vssa"),
        ("n", "mcdn", 0.5, 0.13, 1, "vssa", "pd", "o.d1n", "vssa"),
    ]
    return pmos_top, pair, loads, nmos


def cmfb():
    """cmfb_sc on x1p and x1n, its NMOS in two mirrored halves. Its p1 port is on
    phi2 and its p2 port on phi1, so the refresh falls in phi1 (cells/int1.spice)."""
    nmos_p = [
        ("n", "m1p", 0.5, 0.13, 1, "vcm", "p2", "c.rop", "vssa"),
        ("n", "tg2p", 0.5, 0.13, 1, "x1p", "p1", "c.rop", "vssa"),
        ("n", "tg3p", 2, 0.13, 1, "vbc", "p2", "c.rcp", "vssa"),
        ("n", "tg4p", 2, 0.13, 1, "cmc", "p1", "c.rcp", "vssa"),
        ("n", "mpdn", 0.5, 0.13, 1, "vssa", "pd", "c.pdb", "vssa"),
    ]
    nmos_n = [
        ("n", "tg4n", 2, 0.13, 1, "cmc", "p1", "c.rcn", "vssa"),
        ("n", "tg3n", 2, 0.13, 1, "vbc", "p2", "c.rcn", "vssa"),
        ("n", "tg2n", 0.5, 0.13, 1, "x1n", "p1", "c.ron", "vssa"),
        ("n", "m1n", 0.5, 0.13, 1, "vcm", "p2", "c.ron", "vssa"),
    ]
    pmos = [
        ("p", "tg2p", 1.5, 0.13, 1, "x1p", "p1b", "c.rop", "vdda"),
        ("p", "tg3p", 4, 0.13, 1, "vbc", "p2b", "c.rcp", "vdda"),
        ("p", "tg4p", 4, 0.13, 1, "cmc", "p1b", "c.rcp", "vdda"),
        ("p", "mpdp", 1, 0.13, 1, "vdda", "pd", "c.pdb", "vdda"),
        ("p", "moff", 1, 0.13, 1, "vdda", "c.pdb", "cmc", "vdda"),
        ("p", "tg4n", 4, 0.13, 1, "cmc", "p1b", "c.rcn", "vdda"),
        ("p", "tg3n", 4, 0.13, 1, "vbc", "p2b", "c.rcn", "vdda"),
        ("p", "tg2n", 1.5, 0.13, 1, "x1n", "p1b", "c.ron", "vdda"),
    ]
    return nmos_p, nmos_n, pmos


def bootsw(prefix, source, out, clock, clock_bar):
    """bootsw, its boot well on its own top plate net."""
    p = prefix + "."
    nmos = [
        ("n", "main", 4, 0.13, 1, out, p + "g", source, "vssa"),
        ("n", "bin", 1, 0.13, 1, source, p + "g", p + "bot", "vssa"),
        ("n", "bout", 1, 0.13, 1, out, p + "g", p + "bot", "vssa"),
        ("n", "bdis", 2, 0.13, 1, "vssa", clock_bar, p + "bot", "vssa"),
        ("n", "nx", 0.5, 0.13, 1, p + "bot", clock, p + "x", "vssa"),
        ("n", "nxh", 0.5, 0.13, 1, p + "bot", p + "g", p + "x", "vssa"),
        ("n", "ngc", 2, 0.13, 1, p + "gc", "vdda", p + "g", "vssa"),
        ("n", "ngd", 2, 0.13, 1, "vssa", clock_bar, p + "gc", "vssa"),
    ]
    pmos = [
        ("p", "pchg", 2, 0.13, 1, "vdda", p + "g", p + "top", p + "top"),
        ("p", "ptg", 2, 0.13, 1, p + "top", p + "x", p + "g", p + "top"),
        ("p", "px", 0.5, 0.13, 1, "vdda", clock, p + "x", "vdda"),
    ]
    return nmos, pmos


def switches(side):
    """The switches of one side."""
    s = side
    o = "n" if side == "p" else "p"
    nmos = [
        ("n", "rst" + s, 4, 0.13, 1, "sum" + s, "rst", "x1" + s, "vssa"),
        ("n", "topi" + s, 10, 0.13, 2, "sum" + s, "topi", "t" + s, "vssa"),
        ("n", "tops" + s, 2, 0.13, 1, "vcm", "tops", "t" + s, "vssa"),
        ("n", "dvs" + s, 4, 0.13, 1, "vssa", "dac" + s, "d" + s, "vssa"),
        ("n", "dvr" + s, 8, 0.13, 2, "d" + s, "dac" + o, "vref", "vssa"),
    ]
    pmos = [("p", "dvr" + s, 24, 0.13, 4, "d" + s, "dac" + o + "_b", "vref", "vdda")]
    return nmos, pmos


# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
RIGHT = ARRAY_X + COLUMNS * PITCH
PORTS = ("vdda vssa vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b tops tops_b bots bots_b topi topi_b "
         "boti boti_b dacp dacp_b dacn dacn_b dacs dacs_b rst rst_b").split()
# array buses and the x of their trunks
ARRAY_NETS = {"x1p": -3.0, "sump": -7.5, "tp": -12.75, "bp": -15.5, "dp": -18.0}
ARRAY_NETS.update({net[:-1] + "n": RIGHT - x for net, x in ARRAY_NETS.items()})
# The input pins run the whole height of the rows, so their trunks go last,
# at mirrored x, with no other trunk within PIN_CLEAR. Where the router put
# them, vinn took 0.43 fF from the phase line p2b and vinp none, and p2b's
# edge at the end of phi2 drove the pins' differential current to 1.7 uA.
PINS, PIN_CLEAR = ("vinp", "vinn"), 3.0


def width(row):
    total, before = 0, None
    for item in row:
        kind = (item[0], item[-1]) if item[0] in "np" else "res"
        total += 2.5 if before and kind != before else 0
        slot = 1.6 + item[4] * (item[3] + 0.38) + 0.9 if item[0] in "np" else 3.2
        total += slot + (1.0 if slot > 16 else 0)
        before = kind
    return total


def floorplan():
    pmos_top, pair, ota_loads, ota_nmos = ota1()
    cmfb_p, cmfb_n, cmfb_pmos = cmfb()
    sw_p, sw_n = switches("p"), switches("n")
    boot = [bootsw("bsp", "vinp", "bp", "bots", "bots_b"), bootsw("bi", "bp", "bn", "boti", "boti_b"),
            bootsw("bsn", "vinn", "bn", "bots", "bots_b")]
    items = [
        sw_p[0] + boot[0][0] + [("n", "dacs", 4, 0.13, 1, "dn", "dacs", "dp", "vssa")] + boot[1][0] + boot[2][0]
        + sw_n[0][::-1],
        sw_p[1] + boot[0][1] + boot[1][1] + cmfb_pmos + boot[2][1] + sw_n[1],
        pmos_top,
        cmfb_p + pair + cmfb_n,
        ota_loads,
        ota_nmos,
    ]
    centre = RIGHT / 2
    starts = [centre - width(row) / 2 for row in items]

    # x is known before y: a dry pass finds the stubs, then trunks and tracks
    DRY[0] = True
    draw_rows(items, [0.0] * len(items), starts)
    DRY[0] = False
    trunks()
    levels, baselines, bottom = rows(items, -6.0)

    # dummy ring onto the vssa trunk, under its lowest row
    x = TRUNKS["vssa"][0]
    cuts("v4", x - 0.2, ARRAY_Y + 1.0, x + 0.2, ARRAY_Y + 2.0, 0.19, 0.29)
    EXTRA.setdefault(("vssa", x), []).extend([ARRAY_Y + 0.75, ARRAY_Y + 2.25])
    STUBS.clear()
    draw_rows(items, baselines, starts)
    for cap in CAPS:
        if cap[1] is None:
            cap[1] = snap(bottom - 10.5)
        mim(*cap)
    bottom = snap(bottom - 11.5)
    for net in PORTS:
        x = TRUNKS[net][-1]
        EXTRA.setdefault((net, x), [bottom + 3.0]).append(bottom)
        label("m4", net, x, bottom + 0.5)
    return levels


def free(x, taken):
    """The nearest x to x that keeps a trunk pitch from every trunk taken."""
    step = 0
    while any(abs(x + step - t) < 0.8 for t in taken):
        step = -step + (0.8 if step <= 0 else 0)
    taken.append(x + step)
    return x + step


def trunks():
    """Fixed trunks for the array buses and the capacitors, the others under their stubs."""
    for net, x in ARRAY_NETS.items():
        TRUNKS.setdefault(net, []).append(x)
        EXTRA.setdefault((net, x), []).append(-4.5)
    spread = {}
    for c, net, x, y, _ in STUBS:
        spread.setdefault(net, {}).setdefault(c, []).append(x)
    place_caps(spread, [x for xs in TRUNKS.values() for x in xs])
    wanted = [net for net, byc in spread.items()
              if (len(byc) > 1 or net in PORTS) and net not in TRUNKS and net not in PINS]
    taken = [x for xs in TRUNKS.values() for x in xs]
    for net in wanted:
        xs = [x for v in spread[net].values() for x in v]
        spread[net] = sum(xs) / len(xs)
    for net in sorted(wanted, key=lambda n: spread[n]):
        TRUNKS[net] = [free(snap(spread[net]), taken)]
    pin_trunks(spread, taken)
    for net in PORTS:
        if net not in TRUNKS:
            # a port that int1 leaves open gets a stub beside its partner
            TRUNKS[net] = [free(TRUNKS[net[:-2]][0], taken)]
    near = [net for net, xs in TRUNKS.items() if net not in PINS for x in xs for pin in PINS
            if abs(x - TRUNKS[pin][0]) < PIN_CLEAR]
    assert not near, near


def pin_trunks(spread, taken):
    """vinp and vinn at the mirrored pair of x nearest their stubs, PIN_CLEAR from every trunk."""
    xs = [x for v in spread["vinp"].values() for x in v] + [RIGHT - x for v in spread["vinn"].values() for x in v]
    want = snap(sum(xs) / len(xs))
    for step in (0.05 * i for i in range(int(RIGHT / 0.05))):
        for x in (want + step, want - step):
            if all(abs(x - t) >= PIN_CLEAR and abs(RIGHT - x - t) >= PIN_CLEAR for t in taken):
                TRUNKS["vinp"], TRUNKS["vinn"] = [x], [RIGHT - x]
                taken += [x, RIGHT - x]
                return
    raise RuntimeError(f"no mirrored pair of x for the pin trunks keeps {PIN_CLEAR} um from every trunk")


# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
cap_array()
array_buses()
levels = floorplan()
loose = channels(levels)
assert not loose, loose

# probe labels
# Benches probe these inner nets as in the schematic (xboti.g as xboti_g), so
# each gets a Metal1 label on one of its device stubs.
PROBES = {"sump": "sump", "sumn": "sumn", "cmc": "cmc", "bp": "bp", "bn": "bn", "dp": "dp", "dn": "dn"}
for prefix, name in (("bsp", "xbotsp"), ("bsn", "xbotsn"), ("bi", "xboti")):
    for node in ("g", "top", "bot", "x", "gc"):
        PROBES[prefix + "." + node] = name + "_" + node
for net, text in PROBES.items():
    x, y = next((sx, sy) for _, n, sx, sy, _ in STUBS if n == net)
    label("m1", text, x, y)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
