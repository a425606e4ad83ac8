import math
import sys

import klayout.db as db

SOURCE, GDS = sys.argv[1:3]

# FLOORPLAN
# Columns run from left to right, each with its upper (p) and lower (n) row.
# Within a row, tiers are separated by "|" and run from the outer tap toward
# the channel. A subcircuit instance places its devices of the row's type.
# "pair:A:B" draws two devices as A B B A halves with a dummy at each end, the
# two B halves on one gate bar and one strap (B is the DAC side, where every
# strap costs about 5 fF of the DAC's load), and
# "dummy:A" is one finger of A with every terminal on its bulk.
COLUMNS = [
    ("XTP1 XEI1P XEI2P XEN1P XEN2P XIP XEQLP XEQRP | pair:XP1A:XP1B",
     "XTN1 XEI1N XEI2N XEN1N XEN2N XIN | pair:XN1A:XN1B"),
    ("XCN1A_L XIN1A XCN1A_R | XCN1B_R XIN1B XCN1B_L",
     "XCP1A XIP1A XCP1A_T | XCP1B_T XIP1B XCP1B"),
    ("XCN2A_L XIN2A XCN2A_R | XCN2B_R XIN2B XCN2B_L",
     "XCP2A_L XIP2A XCP2A_R | XCP2B_R XIP2B XCP2B_L | XDT1S XDT1 XTN2_1 XTN2_2 XPT2"),
    ("XCP1A_L XTP1A XCP1A_R XCN1A_T XCN1B_T | XCP1B_R XTP1B XCP1B_L | XWIP",
     "XLLA XRLA XRLB XLLB | XLXA XRXA XRXB XLXB"
     " | XEQL XEQR XPD1 XPD3 XPD2 XPD4 XIN1A XIN1B XIN2A XIN2B XVND XVPB"
     " | XWSAL XWSAR XWSBL XWSBR XWT XWIN XWC"),
    ("XCP2A_LC XTP2A_L XTP2A_R XCP2A_RC | XCP2B_RC XTP2B_R XTP2B_L XCP2B_LC"
     " | XDT2S XDT2 XTP2_1 XTP2_2 XPN2 XIP1A XIP1B XIP2A XIP2B XVNB XVPD",
     "dummy:XN2A_1 XN2A_1 XN2B_1 XN2B_2 XN2A_2 XN2A_3 XN2B_3 XN2B_4 XN2A_4 dummy:XN2A_1"),
    ("dummy:XP2A_1 XP2A_1 XP2B_1 XP2B_2 XP2A_2 XP2A_3 XP2B_3 XP2B_4 XP2A_4 dummy:XP2A_1",
     "dummy:XP2A_1 XP2B_5 XP2A_5 XP2A_6 XP2B_6 XP2B_7 XP2A_7 XP2A_8 XP2B_8 dummy:XP2A_1"),
]

QUIET = {"VDAC", "VHOLD"}        # straps with no neighbour closer than two pitches
FINGERS = {"XP2": 2, "XN2": 1}   # fingers a device, by name prefix; others from WF_MAX

# CHANNEL
# One met3 track a net, from the lower row up. Nets written together are a
# matched group: side by side, of one length, and between two quiet nets.
# A "-" leaves a track empty. VHOLD has one on each side, so that the DAC's
# steps and the tail swing couple less onto the held input.
LANES = [
    "AVSS", "OFFN_P OFFN_M", "NBIAS", "DP1A DP1B", "VCN", "GP1A GP1B",
    "XIP1A.SENSE XIP1B.SENSE", "PD", "DP2A DP2B", "VNR", "GP2A GP2B",
    "XIP2A.SENSE XIP2B.SENSE", "TN1", "-", "VHOLD - VDAC", "TN2", "LP LM RP RM", "DT1",
    "DTP1A DTP1B", "DT2", "DTP2A_L DTP2A_R DTP2B_L DTP2B_R", "TP1", "GN1A GN1B",
    "XIN1A.SENSE XIN1B.SENSE", "VCP", "DN1A DN1B", "PDB", "GN2A GN2B",
    "XIN2A.SENSE XIN2B.SENSE", "VPR", "VCP2", "DN2A DN2B", "TP2", "OFFP_P OFFP_M", "PBIAS",
    "AVDD", "CLK", "CLKB", "CLKS", "EQS", "EQ", "PDL", "PDLB", "WN",
]
MATCHED = [group.split() for group in LANES if " " in group]
LANES = [net for group in LANES for net in group.split()]

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "m1res": (68, 13), "met3label": (70, 5), "met3pin": (70, 16),
}

# RULES AND PITCHES (nm)
SD = 340            # source or drain strip, one contact column
WF_MAX = 11000      # finger width, two tiers fit beside a tall offset pair
TAP = 340
TIER0 = 740         # first tier above the outer tap strip
TIER_GAP = 1200     # holds the tap strip of the tier above
REACH = 12000       # taller fingers get a tap beside the device
STRAP = 700         # strap pitch: met4 straps are 400 wide with 300 space
LANE = 700
GROUP_GAP = 1300    # between n-wells, or between an n-well and n diffusion
MARGIN = 1500       # room for a group's tap strap


# NETLIST
def read_netlist(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    subckts, stack = {}, []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            subckts[words[1].lower()] = ([w.upper() for w in words[2:]], [])
            stack.append(words[1].lower())
        elif key == ".ends":
            stack.pop()
        elif stack:
            subckts[stack[-1]][1].append(words)
    return subckts


def um(value):
    return round(float(value) * 1000)


def flatten(subckts, name, prefix, netmap, devices, shorts):
    def net(node):
        return netmap.get(node.upper(), prefix + node.upper())
    for words in subckts[name][1]:
        head = words[0].upper()
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = plain[-1].lower()
        if head[0] == "X" and model in subckts:
            mapping = {port: net(node) for port, node in zip(subckts[model][0], plain[:-1])}
            flatten(subckts, model, prefix + head + ".", mapping, devices, shorts)
        elif head[0] == "X" and "fet" in model:
            devices.append({
                "name": prefix + head, "kind": "p" if "pfet" in model else "n",
                "lvt": model.endswith("_lvt"), "d": net(plain[0]), "g": net(plain[1]),
                "s": net(plain[2]), "b": net(plain[3]), "w": um(params["w"]), "l": um(params["l"])})
        elif head[0] in "XR" and "res_high_po" in model:
            assert model.endswith("0p35"), model
            devices.append({"name": prefix + head, "kind": "poly", "a": net(plain[0]),
                            "z": net(plain[1]), "b": net(plain[2]), "l": um(params["l"])})
        elif head[0] == "R" and "res_generic_m1" in model:
            devices.append({"name": prefix + head, "kind": "metal", "a": net(plain[0]),
                            "z": net(plain[1])})
        elif head[0] == "V":
            shorts.append((net(plain[0]), net(plain[1])))
        else:
            assert head[0] == "C", ("no drawing for", prefix + head)


subckts = read_netlist(SOURCE)
PORTS = subckts["window_core"][0]
devices, shorts = [], []
flatten(subckts, "window_core", "", {p: p for p in PORTS}, devices, shorts)

# A 0 V source is drawn as a wire.
alias = {b: a for a, b in shorts}
for dev in devices:
    for key in "dgsbaz":
        if key in dev:
            dev[key] = alias.get(dev[key], dev[key])
BY_NAME = {dev["name"]: dev for dev in devices}

# DRAWING
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("window_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


class Frame:
    """Device frame: x from the item's origin, y away from the row's outer edge."""

    def __init__(self, x0, y0, flip):
        self.x0, self.y0, self.flip = x0, y0, flip

    def y(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def box(self, name, x1, y1, x2, y2):
        box(name, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))


def contacts(start, stop, size, space):
    count = max(1, (stop - start - size) // (size + space) + 1)
    first = (start + stop - count * size - (count - 1) * space) // 10 * 5
    return [first + i * (size + space) for i in range(count)]


straps = []         # (x, y, net, upper row)
occupied = {True: [], False: []}


def slot(frame, x, net=None):
    """First strap position at or right of x that keeps the strap pitch in the row."""
    x += frame.x0
    space = 2 * STRAP if net in QUIET else STRAP
    while any(abs(x - other) < max(space, need) for other, need in occupied[frame.flip]):
        x += 50
    occupied[frame.flip].append((x, space))
    return x - frame.x0


def strap(frame, x, y, net):
    straps.append((frame.x0 + x, frame.y(y), net, frame.flip))


def tap_strip(frame, x1, y1, x2, y2, kind, across=True):
    frame.box("tap", x1, y1, x2, y2)
    frame.box("nsdm" if kind == "p" else "psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    if across:
        cuts = [(x, y1 + 85) for x in contacts(x1 + 130, x2 - 130, 170, 340)]
        frame.box("li", x1, y1 + 85, x2, y1 + 255)
    else:
        cuts = [(x1 + 85, y) for y in contacts(y1 + 200, y2 - 130, 170, 340)]
        frame.box("li", x1 + 85, y1 + 100, x1 + 255, y2)
    for x, y in cuts:
        frame.box("licon", x, y, x + 170, y + 170)
        frame.box("mcon", x, y, x + 170, y + 170)
    frame.box("met1", x1, y1, x2, y2)


def mos_height(wf):
    return wf + 2140


gate_end = {}       # right end of the last gate bar in each row, for joined units


def draw_mos(frame, dev, nf, wf, rail, to_tap, dummy=False, joined=False):
    d, g, s = (rail, rail, rail) if dummy else (dev["d"], dev["g"], dev["s"])
    sd = 700 if dev["g"] in ("VDAC", "VHOLD") else SD
    pitch = sd + dev["l"]
    width = nf * pitch + sd
    dy = 700
    if wf > REACH:
        tap_strip(frame, -310 - TAP, TAP - TIER0, -310, dy + wf, dev["kind"], across=False)
    frame.box("diff", 0, dy, width, dy + wf)
    frame.box("psdm" if dev["kind"] == "p" else "nsdm", -125, dy - 125, width + 125, dy + wf + 125)
    if dev["lvt"]:
        frame.box("lvtn", -180, dy - 180, width + 180, dy + wf + 180)

    # strap positions
    merged = to_tap and s == rail
    x_s = None if merged else slot(frame, sd // 2, s)
    x_d = slot(frame, sd // 2 + STRAP if x_s is None else x_s + STRAP, d)
    x_g = None if g == d or joined else slot(frame, x_d + STRAP, g)

    # source and drain strips
    rows = contacts(dy + 60, dy + wf - 60, 170, 170)
    li_lo, li_hi = rows[0] - 90, rows[-1] + 260
    vias = contacts(li_lo, li_hi, 170, 190)
    bar_d = dy + wf + 300
    for i in range(nf + 1):
        cx = i * pitch + sd // 2
        for y in rows:
            frame.box("licon", cx - 85, y, cx + 85, y + 170)
        frame.box("li", cx - 85, li_lo, cx + 85, li_hi)
        for y in vias:
            frame.box("mcon", cx - 85, y, cx + 85, y + 170)
        if i % 2 == 0:
            frame.box("met1", cx - 115, 0, cx + 115, vias[-1] + 230)
        else:
            frame.box("met1", cx - 115, vias[0] - 60, cx + 115, bar_d + 400)
    sources = [sd // 2] + ([x_s] if x_s else []) + [(nf // 2) * 2 * pitch + sd // 2]
    frame.box("met1", min(sources) - 175, 0, max(sources) + 175, 400)
    if merged:
        frame.box("met1", min(sources) - 175, TAP - TIER0, max(sources) + 175, 0)
    drains = [pitch + sd // 2, ((nf - 1) // 2) * 2 * pitch + pitch + sd // 2, x_d]
    frame.box("met1", min(drains) - 175, bar_d, max(drains) + 175, bar_d + 400)

    # gates run under the drain bar to a contacted poly bar
    bar = dy + wf + 1100
    heads = [sd + j * pitch + dev["l"] // 2 for j in range(nf)]
    for x in heads:
        frame.box("poly", x - dev["l"] // 2, dy - 150, x + dev["l"] - dev["l"] // 2, bar + 340)
        frame.box("licon", x - 85, bar + 85, x + 85, bar + 255)
    frame.box("poly", heads[0] - 165, bar, heads[-1] + 165, bar + 340)
    frame.box("npc", heads[0] - 185, bar - 15, heads[-1] + 185, bar + 355)
    if joined:
        x_pad = heads[-1]
        frame.box("li", gate_end[frame.flip] - frame.x0, bar + 85, heads[-1] + 165, bar + 255)
    else:
        x_pad = x_d if x_g is None else x_g
        left, right = min(heads[0], x_pad) - 165, max(heads[-1], x_pad) + 165
        frame.box("li", left, bar + 85, right, bar + 255)
        frame.box("mcon", x_pad - 85, bar + 85, x_pad + 85, bar + 255)
        frame.box("met1", x_pad - 170, bar, x_pad + 170, bar + 340)
        if g == d:
            frame.box("met1", x_d - 175, bar_d, x_d + 175, bar + 340)
    gate_end[frame.flip] = frame.x0 + max(heads[-1], x_pad) + 165

    if x_s is not None:
        strap(frame, x_s, 200, s)
    strap(frame, x_d, bar_d + 200, d)
    if x_g is not None:
        strap(frame, x_g, bar + 170, g)
    return max(width + 800, x_pad + STRAP)


def draw_metal_res(frame, dev):
    x_a = slot(frame, 200, dev["a"])
    x_z = slot(frame, x_a + 1600, dev["z"])
    frame.box("met1", x_a - 200, 0, x_z + 200, 400)
    frame.box("m1res", x_a + 400, -50, x_z - 400, 450)
    strap(frame, x_a, 200, dev["a"])
    strap(frame, x_z, 200, dev["z"])
    return x_z + STRAP


def split(dev, units):
    nf = next((n for key, n in FINGERS.items() if dev["name"].startswith(key)), None)
    nf = nf or max(1, math.ceil(dev["w"] / units / WF_MAX))
    wf = round(dev["w"] / units / nf / 5) * 5
    assert abs(wf * nf * units - dev["w"]) <= 0.001 * dev["w"], dev["name"]
    return nf, wf


def items_of(entry, kind):
    """Items of a floorplan entry: (draw kind, device, fingers, finger width)."""
    if entry.startswith("pair:"):
        a, b = (BY_NAME[n] for n in entry.split(":")[1:])
        nf, wf = split(a, 2)
        return [("dummy", a, 1, wf), ("mos", a, nf, wf), ("mos", b, nf, wf),
                ("join", b, nf, wf), ("mos", a, nf, wf), ("dummy", a, 1, wf)]
    if entry.startswith("dummy:"):
        dev = BY_NAME[entry[6:]]
        return [("dummy", dev, 1, split(dev, 1)[1])]
    if entry in BY_NAME:
        return [("mos", BY_NAME[entry], *split(BY_NAME[entry], 1))]
    found = [d for d in devices if d["name"].startswith(entry + ".")]
    if not found:
        print("floorplan: no device", entry, file=sys.stderr)
    out = [("mos", d, *split(d, 1)) for d in found if d["kind"] == kind]
    # a loop resistor sits in the row of the gate that it feeds
    out += [("metal", d, 0, 400) for d in found if d["kind"] == "metal" and any(
        f.get("g") == d["z"] and f["kind"] == kind for f in found)]
    return out


def height_of(item):
    return 400 if item[0] == "metal" else mos_height(item[3])


def group_of(items):
    kinds = {(it[1]["kind"], it[1]["b"]) for it in items if it[0] != "metal"}
    assert len(kinds) == 1, kinds
    return kinds.pop()


# PLACEMENT
plan = []
for upper, lower in COLUMNS:
    plan.append({
        flip: [[it for entry in tier.split() for it in items_of(entry, "p" if flip else "n")]
               for tier in text.split("|")]
        for flip, text in ((True, upper), (False, lower))})

# Devices that the floorplan does not name join the first tier of the first
# column, on their own side, so that a new netlist still draws and matches.
placed = {it[1]["name"] for column in plan for tiers in column.values()
          for tier in tiers for it in tier if it[0] != "dummy"}
for dev in devices:
    if dev["kind"] != "poly" and dev["name"] not in placed:
        print("floorplan: placing", dev["name"], "in the first column", file=sys.stderr)
        item = ("metal", dev, 0, 400) if dev["kind"] == "metal" else ("mos", dev, *split(dev, 1))
        plan[0][dev["kind"] == "p"][0].append(item)


def stack(tiers):
    bases, y = [], TIER0
    for tier in tiers:
        bases.append(y)
        y += max(height_of(it) for it in tier) + TIER_GAP
    return bases, y - TIER_GAP


row_height = {flip: max(stack(column[flip])[1] for column in plan) + 300
              for flip in (True, False)}
resistors = [d for d in devices if d["kind"] == "poly"]
band = 3000 if resistors else 0
lane_base = row_height[False] + 600 + band
nets = sorted({d[k] for d in devices for k in "dgsbaz" if k in d})


LANES = [n for n in LANES if n in nets or n == "-"] + [n for n in nets if n not in LANES]
upper_edge = lane_base + len(LANES) * LANE + 300 + row_height[True]


def lane_y(net):
    return lane_base + LANES.index(net) * LANE + 200


groups = {True: [], False: []}      # [x1, x2, kind, bulk] of each n-well or substrate run
cursor = {True: 0, False: 0}
for column in plan:
    kinds = {flip: list(group_of([it for tier in column[flip] for it in tier])) for flip in column}
    fresh = {flip: not groups[flip] or groups[flip][-1][2:] != kinds[flip] for flip in column}
    start = max(cursor[flip] + (MARGIN + GROUP_GAP * bool(groups[flip])) * fresh[flip]
                for flip in column)
    for flip in (True, False):
        if fresh[flip]:
            if groups[flip]:
                groups[flip][-1][1] = cursor[flip]
            groups[flip].append([start - MARGIN, None] + kinds[flip])
            occupied[flip].append((start - MARGIN + 700, STRAP))
        bases = stack(column[flip])[0]
        for tier, base in zip(column[flip], bases):
            x = start
            y0 = upper_edge - base if flip else base
            previous = None
            for it in tier:
                if it[0] == "metal":
                    x += draw_metal_res(Frame(x, y0, flip), it[1])
                    continue
                x += 1000 if it[3] > REACH else 0
                joined = it[0] == "join" and previous is not None and previous["g"] == it[1]["g"]
                x += draw_mos(Frame(x, y0, flip), it[1], it[2], it[3], it[1]["b"],
                              base == TIER0, it[0] == "dummy", joined)
                previous = None if it[0] == "dummy" else it[1]
            cursor[flip] = max(cursor[flip], x)

        # a tap strip under every tier but the first
        for base in bases[1:]:
            frame = Frame(0, upper_edge if flip else 0, flip)
            tap_strip(frame, start + 200, base - 770, cursor[flip] - 500, base - 430, kinds[flip][0])
right_edge = max(cursor.values()) + 500
for flip in (True, False):
    groups[flip][-1][1] = right_edge


# TAPS
for flip in (True, False):
    frame = Frame(0, upper_edge if flip else 0, flip)
    for x1, x2, kind, bulk in groups[flip]:
        tap_strip(frame, x1 + 300, 0, x2 - 300, TAP, kind)
        strap(frame, x1 + 700, TAP // 2, bulk)
        if kind == "p":
            frame.box("nwell", x1, -180, x2, row_height[flip] + 180)


# RESISTORS
# The high-resistance poly resistors lie in the channel under the tracks, each
# drawn straight so that its extracted length is the schematic's.
def draw_poly_res(x, y, dev):
    length, head = dev["l"], 2080
    box("poly", x - head, y, x + length + head, y + 350)
    box("polyres", x, y, x + length, y + 350)
    box("rpm", x - head - 200, y - 460, x + length + head + 200, y + 810)
    box("psdm", x - head - 110, y - 110, x + length + head + 110, y + 460)
    box("npc", x - head - 95, y - 95, x + length + head + 95, y + 445)
    for end, sign in ((x, -1), (x + length, 1)):
        box("licon", end, y + 80, end + sign * 2000, y + 270)
        box("li", end - sign * 80, y, end + sign * 2080, y + 350)
        for m in range(6):
            cx = end + sign * (95 + 360 * m)
            box("mcon", cx - 85, y + 90, cx + 85, y + 260)
        box("met1", end - sign * 55, y + 50, end + sign * 2050, y + 300)


x = 3000
for dev in resistors:
    y = row_height[False] + 1200
    while True:
        ends = [x - 1040, x + dev["l"] + 1040]
        if all(abs(e - o) >= max(STRAP, need) for e in ends for o, need in occupied[False]):
            break
        x += 50
    draw_poly_res(x, y, dev)
    for end, net in zip(ends, (dev["a"], dev["z"])):
        occupied[False].append((end, STRAP))
        box("met1", end - 200, y + 25, end + 200, y + 325)
        straps.append((end, y + 175, net, False))
    x += dev["l"] + 6000
assert x - 6000 < right_edge, "resistors longer than the block"

# STRAPS AND TRACKS
spans = {}
for x, y, net, flip in straps:
    yc = lane_y(net)
    box("via1", x - 75, y - 75, x + 75, y + 75)
    if flip:
        box("met2", x - 200, y - 200, x + 200, y + 200)
        box("via2", x - 100, y - 100, x + 100, y + 100)
        box("met3", x - 250, y - 250, x + 250, y + 250)
        box("via3", x - 100, y - 100, x + 100, y + 100)
        box("met4", x - 200, yc - 200, x + 200, y + 200)
        box("via3", x - 100, yc - 100, x + 100, yc + 100)
    else:
        box("met2", x - 150, y - 160, x + 150, yc + 185)
        box("via2", x - 100, yc - 100, x + 100, yc + 100)
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))

for group in MATCHED:
    group = [net for net in group if net in spans]
    if group:
        low = min(spans[net][0] for net in group)
        high = max(spans[net][1] for net in group)
        spans.update({net: (low, high) for net in group})
for net, (low, high) in spans.items():
    yc = lane_y(net)
    box("met3", low - 300, yc - 200, high + 300, yc + 200)
    if net in PORTS:
        box("met3pin", low - 300, yc - 200, low + 300, yc + 200)
        top.shapes(layer["met3label"]).insert(db.Text(net, low, yc))

layout.write(GDS)
