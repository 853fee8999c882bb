# vco layout

import time

from drawing import BASE, COLLECTOR, Drawing

# Cap sides that the band plan re-centres after extraction. A bank cap sits in a slot about 22%
# larger, anchored at its inner top corner, and xfixed at the centre of one 33% larger, so a new side
# moves no other shape; a bank cap keeps Mn.e's Metal5 space to the one below up to 0.03 um short
# of its slot.
BANK0_SIDE = 3.93
BANK1_SIDE = 5.51
BANK2_SIDE = 7.75
BANK3_SIDE = 10.94
FIXED_SIDE = 12.37
BANK_SLOTS = (4.8, 6.7, 9.45, 13.3)
FIXED_SLOT = 16.45

started = time.time()
drawing = Drawing("vco")
rect, hwire, vwire, cut, stack = drawing.rect, drawing.hwire, drawing.vwire, drawing.cut, drawing.stack
label, place, pcell, mim, npn, resistor = drawing.label, drawing.place, drawing.pcell, drawing.mim, drawing.npn, drawing.resistor
mos, strip_via = drawing.mos, drawing.strip_via
SIDES = (-1, 1)  # p half left of the tank's centre line, n half right

# set the tank column
# Caps of each half hang from its trunk with their inner edges on X_IN; TopVia2s land on X_TV2.
X_IN, X_TV2 = 10.0, 11.45
TRUNK = (10.4, 13.4)
X_TAB = 8.65  # bottom-plate stacks just inside the column
X_GATE = 9.0  # varactor gate lines
ENCLOSURE = 0.6  # Metal5 round each MIM
SLOT_GAP = round(2 * ENCLOSURE + 0.21, 3)  # Metal5 enclosure on both caps and Mn.b's space between them


def cap_gap(side, other):
    """Gap between the MIMs of two caps one above the other in a column, their inner edges on X_IN.
    Their Metal5 plates face each other over the narrower plate's width: 0.24 um beside a plate over
    0.39 um wide for a run over 1 um (Mn.e), 0.6 um where that run is over 10 um beside one over 10 um
    wide (Mn.f)."""
    run = min(side, other) + 2 * ENCLOSURE
    return round(2 * ENCLOSURE + (0.6 if run > 10.0 else 0.24), 3)

# Metal3 lanes up the centre from the bias block
LANE_NAMES = ["core_bias", "gate0", "gate1", "gate2", "gate3", "drain0", "drain1", "drain2", "drain3", "vtune", "vss"]
LANE = {name: round((n - 5) * 0.45, 3) for n, name in enumerate(LANE_NAMES)}
LANE_TOPS = {}


def grid(value):
    """The value on the kit's 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


def plate(x, y, side):
    """A cmim from (x, y) with its top plate redrawn over the whole MIM, as the PCell insets it by size."""
    mim(x, y, side)
    rect("TM1", x - 0.04, y - 0.04, x + side + 0.04, y + side + 0.04)


column = []


def column_cap(s, top, side):
    """A tank cap in the column of half s, inner top corner at (s * X_IN, top), with TopVia2s up to the trunk."""
    x = X_IN if s > 0 else -X_IN - side
    plate(x, top - side, side)
    column.append((s, top - side, top, side))
    count = max(1, int((side - 1.0) // 2.0))
    for n in range(count):
        cut("TV2", s * X_TV2, top - 0.95 - n * 2.0)


def join_column():
    """Fill the gap between neighbouring top plates of the caps drawn since the last call, where it is
    narrower than TopMetal1's space."""
    for s in SIDES:
        caps = sorted((bottom, top, side) for half, bottom, top, side in column if half == s)
        for (_, top, side), (bottom, _, other) in zip(caps, caps[1:]):
            if bottom - top < 1.72:
                rect("TM1", s * (X_IN - 0.04), top, s * (X_IN + min(side, other) + 0.04), bottom)
    column.clear()


def bottom_tab(s, y, x_to=X_TAB):
    """A Metal5 tab from the column's bottom plates at height y in to x_to, and a stack down to Metal2."""
    rect("M5", s * (X_IN - 0.6), y - 0.25, s * (x_to - 0.145), y + 0.25)
    stack(s * x_to, y, "M2", "M5")


# draw the tail row
# Six unit tails, three a half; the inner ones stand clear of the lanes.
Y_TAIL = -7.11
TAIL_X = (3.9, 10.6, 17.3)
TAIL_RES = round(Y_TAIL - 4.0, 3)
VSS_TAIL = -15.6
for s in SIDES:
    for x in TAIL_X:
        npn(s * x, Y_TAIL)
        cut("V2", s * x, Y_TAIL)
        vwire("M3", s * x, TAIL_RES, Y_TAIL)
        stack(s * x, TAIL_RES, "M1", "M3")
        bottom = round(TAIL_RES - 2.8 - 0.56, 3)
        resistor("rppd", 1, 2.8, s * x, bottom)
        rect("M1", s * x - 0.48, VSS_TAIL, s * x + 0.48, bottom)

# join the tail collectors, bases and emitters
rect("M2", -TAIL_X[-1] - 0.45, Y_TAIL + COLLECTOR - 0.1, TAIL_X[-1] + 0.45, Y_TAIL + COLLECTOR + 0.2)
hwire("M2", -TAIL_X[-1], TAIL_X[-1] + 2.0, Y_TAIL + BASE)
hwire("M2", -TAIL_X[-1], TAIL_X[-1], TAIL_RES)

# lay the vss rail under the tail
rect("M1", -TAIL_X[-1] - 1.0, VSS_TAIL - 0.5, TAIL_X[-1] + 1.0, VSS_TAIL + 0.5)
place(pcell("ptap1", w="34u", l="0.78u"), -17.0, VSS_TAIL - 0.39)

# place the core columns
# Four unit npns a half under the trunk: collectors straight up to TopMetal2, emitters down a Metal3
# line just outside the trunk to the tail collectors, bases out to a Metal3 spine on the inner side.
XC = 12.0
X_EMITTER = 14.0
CORE_ROWS = (0.0, 7.11, 14.22, 21.33)
for s in SIDES:
    for y in CORE_ROWS:
        npn(s * XC, y)
        stack(s * (XC - 0.3), y + COLLECTOR, "M2", "M5")
        rect("M5", s * (XC - 0.3) - 0.4, y + COLLECTOR - 0.4, s * (XC - 0.3) + 0.4, y + COLLECTOR + 0.4)
        cut("TV1", s * (XC - 0.3), y + COLLECTOR)
        rect("TM1", s * (XC - 0.3) - 0.95, y + COLLECTOR - 0.65, s * (XC - 0.3) + 0.95, y + COLLECTOR + 1.25)
        cut("TV2", s * (XC - 0.3), y + COLLECTOR + 0.3)
        cut("V2", s * (XC + 0.5), y)
        hwire("M3", s * (XC + 0.5), s * X_EMITTER, y, 0.3)
        hwire("M2", s * (XC - 2.2), s * XC, y + BASE)
        cut("V2", s * (XC - 2.2), y + BASE)
    vwire("M3", s * X_EMITTER, Y_TAIL + COLLECTOR, CORE_ROWS[-1], 0.3)
    cut("V2", s * X_EMITTER, Y_TAIL + COLLECTOR)
    vwire("M3", s * (XC - 2.2), CORE_ROWS[0] + BASE, CORE_ROWS[-1] + BASE)

# cross-couple through the centre caps
# xcross_p sits below xcross_n; each turns its top plate to a collector pad of its own column (the
# lowest and the highest) and its bottom plate to the other half's base spine.
# Their plates are on different nets, so they stand well over TopMetal1's space apart.
CROSS, CROSS_GAP = 11.5, 4.0
CROSS_Y = 10.665 - CROSS - CROSS_GAP / 2
for s, y, row in ((1, CROSS_Y, CORE_ROWS[0]), (-1, CROSS_Y + CROSS + CROSS_GAP, CORE_ROWS[-1])):
    plate(-CROSS / 2, y, CROSS)
    middle = round(y + CROSS / 2, 3)
    rect("TM1", s * CROSS / 2, row + COLLECTOR - 0.65, s * (XC - 0.3), row + COLLECTOR + 1.25)
    rect("M5", -s * (CROSS / 2 + 0.6), middle - 0.25, -s * (XC - 2.2 + 0.3), middle + 0.25)
    stack(-s * (XC - 2.2), middle, "M3", "M5")

# bias the bases from core_bias
BASE_RES = -2.0
for s in SIDES:
    upper = resistor("rhigh", 1, 3.4, s * 7.5, BASE_RES)
    cut("V1", s * 7.5, upper)
    hwire("M2", s * 7.5, s * (XC - 2.2), upper)
    cut("V2", s * (XC - 2.2), upper)
    cut("V1", s * 7.5, BASE_RES)
hwire("M2", -7.5, 7.5, BASE_RES)
cut("V2", LANE["core_bias"], BASE_RES)

# switch the band bank
# Each bit's slot holds its caps at the column's inner edge; its switch rows sit at the slot's top,
# its two drain-bias resistors and a substrate tap below them. Even strips are bank_p, odd bank_n.
BANK_SIDES = (BANK0_SIDE, BANK1_SIDE, BANK2_SIDE, BANK3_SIDE)
BANK_FINGERS = ((4,), (8,), (16,), (16, 16))
RES_END = 8.0  # bank end of a drain-bias resistor
RES_TAP = round(RES_END - 14.56, 3)


def switch_row(fingers, y, lane):
    """A bank switch of 2 um fingers centred on the axis, active from y, its gate strapped to a lane."""
    width = round(fingers * 0.51 + 0.3, 3)
    x0 = round(-width / 2, 3)
    place(pcell("nmos", w=f"{2 * fingers}u", l="0.13u", ng=str(fingers)), x0, y)
    strips = [round(x0 + 0.15 + n * 0.51, 3) for n in range(fingers + 1)]
    for n, x in enumerate(strips):
        strip_via(x, y + (1.6 if n % 2 == 0 else 0.4))
    hwire("M2", -X_TAB, strips[-1], y + 1.6)
    hwire("M2", strips[1], X_TAB, y + 0.4)
    strap = round(y - 0.39, 3)
    rect("GatPoly", strips[0] + 0.09, y - 0.6, strips[-1] - 0.09, y - 0.18)
    for x in strips[:-1]:
        rect("Cont", x + 0.175, strap - 0.08, x + 0.335, strap + 0.08)
    rect("M1", min(strips[0] + 0.1, lane - 0.15), strap - 0.15, max(strips[-1] - 0.1, lane + 0.15), strap + 0.15)
    stack(lane, strap, "M1", "M3")
    bottom_tab(-1, y + 1.6)
    bottom_tab(1, y + 0.4)


def drain_resistors(y_p, y_n, end_p, end_n, lane):
    """The p resistor's row above the n one's: bank ends at -RES_END and RES_END, taken up to the switch
    bars at end_p and end_n; the far ends over to the drain lane."""
    resistor("rhigh", 1, 14, -RES_TAP, y_p, 90)
    resistor("rhigh", 1, 14, RES_END, y_n, 90)
    for x, y, end in ((-RES_END, y_p, end_p), (RES_END, y_n, end_n)):
        cut("V1", x, y)
        vwire("M2", x, y, end)
    for x, y in ((-RES_TAP, y_p), (RES_TAP, y_n)):
        cut("V1", x, y)
        hwire("M2", x, LANE[lane], y)
        cut("V2", LANE[lane], y)


def substrate_row(y, width=16.0):
    """A ptap strip centred on the axis at height y, tied to the vss lane."""
    place(pcell("ptap1", w=f"{width}u", l="0.78u"), -width / 2, y - 0.39)
    stack(LANE["vss"], y, "M1", "M3")


BANK_BOTTOM = 26.5
slot = BANK_BOTTOM
for bit, (side, room, fingers) in enumerate(zip(BANK_SIDES, BANK_SLOTS, BANK_FINGERS)):
    assert side <= room
    slot_top = round(slot + room + SLOT_GAP, 3)
    top = round(slot_top - SLOT_GAP / 2, 3)
    for s in SIDES:
        column_cap(s, top, side)
    row = round(top - 2.0, 3)
    LANE_TOPS[f"gate{bit}"] = round(row - 0.39, 3)
    for n in range(len(fingers)):
        switch_row(fingers[n], row, LANE[f"gate{bit}"])
        row = round(row - 3.1, 3) if n + 1 < len(fingers) else row
    y_p, y_n = round(row - 1.6, 3), round(row - 3.45, 3)
    LANE_TOPS[f"drain{bit}"] = y_p
    drain_resistors(y_p, y_n, row + 1.6, row + 0.4, f"drain{bit}")
    substrate_row(round(row - 4.95, 3))
    slot = slot_top
BANK_TOP = slot

# tune with the varactor groups
# The coupling caps stand in the column, top down lo, mid, hi and top. Rows of 1.125 um fingers (1.12
# in the top group, 1.165 in mid) hang from the tune_var spine on the axis, p rows to the left; their
# gate straps run out to a Metal4 line (X_GATE, or X_TOP for the top group) and a tab of the group's
# bottom plate. Each gate-bias rhigh is two 7 um segments beside its cap, fed by a tap lane on the edge.
VAR_CAPS = (("lo", 10.32), ("mid", 10.64), ("hi", 3.63), ("top", 5.63))
VAR_ROWS = ("lo", "top", "top", "top", "top", "top", "mid", "top", "top", "top", "hi")
VAR_FINGERS = {"lo": [9], "mid": [6], "hi": [8], "top": [12] * 7 + [10]}
VAR_FINGER = {"lo": 1.125, "mid": 1.165, "hi": 1.125, "top": 1.12}
VAR_TAPS = {"lo": "tune_lo", "mid": "tune_mid", "hi": "tune_hi", "top": "ib_tune"}
VAR_INNER, VAR_PITCH = 0.65, 2.2
X_TOP = 8.4
RES_X = (22.7, 24.55, 26.4, 28.25)
EDGE_LANES = {name: round(29.45 + 0.45 * n, 3) for n, name in enumerate(["tune_lo", "tune_mid", "tune_hi", "ib_tune"])}
edge_tops = {}


def varactor_row(s, fingers, finger, y, gate_x):
    """One row of varactor fingers in half s, active from y; returns the gate strap's height."""
    width = round(fingers * 0.63 + 0.3, 3)
    x0 = VAR_INNER if s > 0 else -VAR_INNER - width
    place(pcell("nmos", w=f"{round(fingers * finger, 4)}u", l="0.25u", ng=str(fingers)), x0, y)
    strips = [round(x0 + 0.15 + n * 0.63, 3) for n in range(fingers + 1)]
    middle = grid(y + finger / 2)
    for x in strips:
        strip_via(x, middle)
    hwire("M2", 0, strips[0] if s < 0 else strips[-1], middle)
    cut("V2", 0, middle)
    strap = round(y + finger + 0.39, 3)
    rect("GatPoly", strips[0] + 0.09, y + finger + 0.18, strips[-1] - 0.09, y + finger + 0.6)
    for x in strips[:-1]:
        rect("Cont", x + 0.235, strap - 0.08, x + 0.395, strap + 0.08)
    inner = strips[0] + 0.1 if s > 0 else strips[-1] - 0.1
    rect("M1", inner, strap - 0.15, s * (gate_x + 0.15), strap + 0.15)
    stack(s * gate_x, strap, "M1", "M4")
    return strap


def gate_tab(s, y, x_to):
    """A Metal5 tab from the column's bottom plate at height y in to a gate line at x_to."""
    rect("M5", s * (X_IN - 0.6), y - 0.25, s * (x_to - 0.145), y + 0.25)
    rect("M4", s * x_to - 0.145, y - 0.25, s * x_to + 0.145, y + 0.25)
    cut("V4", s * x_to, y)


def bias_resistor(s, x, y, ends_up, tap, var_edge):
    """Two 7 um rhigh segments at x and the next column, lower contacts on y, joined at one end. At the
    other, the tap goes out to its edge lane and the gate end in to the cap's bottom plate at var_edge."""
    upper = resistor("rhigh", 1, 7, s * x, y)
    near, far = (upper, y) if ends_up else (y, upper)
    other = round(x + 1.85, 3)
    resistor("rhigh", 1, 7, s * other, y)
    rect("M1", s * (x - 0.48), far - 0.13, s * (other + 0.48), far + 0.13)
    stack(s * x, near, "M1", "M5")
    rect("M5", s * var_edge, near - 0.25, s * (x + 0.145), near + 0.25)
    cut("V1", s * other, near)
    hwire("M2", s * other, s * EDGE_LANES[tap], near)
    cut("V2", s * EDGE_LANES[tap], near)
    edge_tops[tap] = near


# set tune_var from vtune
# xtune_c lies on the axis under the varactor rows, xtune_r beside it; the spine starts at its island.
TUNE_C = 8.2
VAR_BOTTOM = BANK_TOP
# The column from lo down to bank 3: lo's top stands SLOT_GAP / 2 under VAR_TOP and bank 3's the
# same under VAR_BOTTOM, with a cap_gap under each coupling cap.
VAR_BELOW = [side for _, side in VAR_CAPS[1:]] + [BANK3_SIDE]
VAR_GAPS = [cap_gap(side, below) for (_, side), below in zip(VAR_CAPS, VAR_BELOW)]
VAR_TOP = round(VAR_BOTTOM + sum(side for _, side in VAR_CAPS) + sum(VAR_GAPS), 3)
tune_y = round(VAR_BOTTOM + 2.0, 3)
plate(-TUNE_C / 2, tune_y, TUNE_C)
SPINE_BOTTOM = round(tune_y - 1.12, 3)
rect("TM1", -1.0, SPINE_BOTTOM - 0.63, 1.0, tune_y)
rect("M5", -0.31, SPINE_BOTTOM - 0.31, 0.31, SPINE_BOTTOM + 0.31)
cut("TV1", 0, SPINE_BOTTOM)
stack(0, SPINE_BOTTOM, "M3", "M5")
TUNE_R = round(VAR_BOTTOM + 2.5, 3)
tune_r = resistor("rppd", 2, 2.8, 6.5, TUNE_R)
cut("V1", 6.5, TUNE_R)
hwire("M2", LANE["vtune"], 6.5, TUNE_R)
cut("V2", LANE["vtune"], TUNE_R)
stack(6.5, tune_r, "M1", "M2")
hwire("M2", 0, 6.5, tune_r)
cut("V2", 0, tune_r)
for x in (-3.0, 3.0):
    stack(x, tune_y - 0.3, "M4", "M5")
hwire("M4", -3.0, 3.0, tune_y - 0.3)
stack(LANE["vss"], tune_y - 0.3, "M3", "M4")

# stand the coupling caps in the column
top, cap_at = round(VAR_TOP - SLOT_GAP / 2, 3), {}
for (name, side), gap in zip(VAR_CAPS, VAR_GAPS):
    cap_at[name] = (top, side)
    for s in SIDES:
        column_cap(s, top, side)
    top = round(top - side - gap, 3)
join_column()

# hang the varactor rows from the spine
straps = {name: [] for name in VAR_FINGERS}
counts = {name: 0 for name in VAR_FINGERS}
for n, name in enumerate(VAR_ROWS):
    fingers = VAR_FINGERS[name][counts[name]]
    counts[name] += 1
    y = round(VAR_TOP - 2.5 - n * VAR_PITCH, 3)
    for s in SIDES:
        strap = varactor_row(s, fingers, VAR_FINGER[name], y, X_TOP if name == "top" else X_GATE)
    straps[name].append(strap)
first_row = round(VAR_TOP - 2.5 - (len(VAR_ROWS) - 1) * VAR_PITCH, 3)
vwire("M3", 0, SPINE_BOTTOM, VAR_TOP - 2.5 + 0.56, 0.3)

# tie the rows' substrate between the halves
place(pcell("ptap1", w="0.78u", l=f"{round(VAR_TOP - 1.5 - first_row, 3)}u"), -0.39, first_row)
rect("M1", -0.25, VAR_TOP - 1.7, 0.25, VAR_TOP - 0.25)
rect("M1", -0.25, VAR_TOP - 0.55, LANE["vss"] + 0.15, VAR_TOP - 0.25)
stack(LANE["vss"], VAR_TOP - 0.4, "M1", "M3")

# join each group's gates to its cap and its bias resistor
# lo and mid take their tabs at their rows' straps; hi and top reach theirs down a Metal4 line.
for s in SIDES:
    for name in ("lo", "mid"):
        top, side = cap_at[name]
        gate_tab(s, straps[name][0], X_GATE)
        bias_resistor(s, RES_X[0], round(top - 9.06, 3), True, VAR_TAPS[name], X_IN + side + 0.6)
    top, side = cap_at["hi"]
    tab = round(top - 0.9, 3)
    gate_tab(s, tab, X_GATE)
    vwire("M4", s * X_GATE, tab, straps["hi"][0])
    low = round(top - 0.1 - 7.56, 3)
    bias_resistor(s, RES_X[0], low, True, "tune_hi", X_IN + side + 0.6)
    top, side = cap_at["top"]
    tab = round(top - 0.9, 3)
    gate_tab(s, tab, X_TOP)
    vwire("M4", s * X_TOP, tab, max(straps["top"]))
    bias_resistor(s, RES_X[2], low, False, "ib_tune", X_IN + side + 0.6)

# fix the remaining capacitance
# xfixed sits on the axis above the varactors: its top plate turns left to the outp trunk, its
# bottom plate right through a TopMetal1 island to the outn trunk.
FIXED_Y = round(VAR_TOP + 0.6, 3)
fixed_middle = round(FIXED_Y + FIXED_SLOT / 2, 3)
plate(-FIXED_SIDE / 2, fixed_middle - FIXED_SIDE / 2, FIXED_SIDE)
rect("TM1", -FIXED_SIDE / 2, fixed_middle - 1.0, -X_TV2 - 0.95, fixed_middle + 1.0)
cut("TV2", -X_TV2, fixed_middle)
rect("M5", FIXED_SIDE / 2, fixed_middle - 1.2, X_TV2 + 0.6, fixed_middle + 1.2)
rect("TM1", X_TV2 - 0.95, fixed_middle - 1.0, X_TV2 + 0.95, fixed_middle + 1.0)
cut("TV1", X_TV2, fixed_middle)
cut("TV2", X_TV2, fixed_middle)
TOP = round(FIXED_Y + FIXED_SLOT + 0.6, 3)

# run the trunks to the coil pads
for s in SIDES:
    rect("TM2", s * TRUNK[0], CORE_ROWS[0], s * TRUNK[1], TOP)
    label("TM2", "outp" if s < 0 else "outn", s * (TRUNK[0] + TRUNK[1]) / 2, TOP - 1.5)

# run the lanes
# Each lane leaves the bias block on a Metal2 stub of its own height, to the left or the right.
STUBS = {name: round(-16.5 - 0.45 * n, 3) for n, name in enumerate(["gate0", "gate1", "gate2", "gate3", "drain0",
                                                                  "drain1", "drain2", "drain3", "vtune"])}
STUBS["core_bias"] = -16.05
LANE_TOPS |= {"core_bias": BASE_RES, "vtune": TUNE_R, "vss": round(VAR_TOP - 0.4, 3)}
VSS_BIAS = -53.0
STUBS["vss"] = VSS_BIAS
for name, x in LANE.items():
    vwire("M3", x, STUBS[name], LANE_TOPS[name])
stack(LANE["vss"], VSS_TAIL, "M1", "M3")


def drop(name, x, y):
    """Take a lane's stub over to x and a Metal3 line down from it to a Metal1 point at height y."""
    hwire("M2", LANE[name], x, STUBS[name])
    cut("V2", LANE[name], STUBS[name])
    cut("V2", x, STUBS[name])
    vwire("M3", x, y, STUBS[name])
    stack(x, y, "M1", "M3")


# lay the bias block's rails
# The block sits under the filter and tap caps; vss runs in Metal1 along its bottom and through
# Metal4 straps under both edges of the cap rows.
EDGE = 29.5
PORT_EDGE = 31.1
rect("M1", -EDGE + 0.3, VSS_BIAS - 0.4, EDGE - 0.3, VSS_BIAS + 0.4)
place(pcell("ptap1", w="57u", l="0.78u"), -28.5, VSS_BIAS - 0.39)
stack(LANE["vss"], VSS_BIAS, "M1", "M3")

# string the tap resistors
# Eleven rppd segments on a 2 um pitch, joined alternately at their lower and upper contacts.
TAP_X0, TAP_BASE = -27.5, -50.0
SEGMENTS = (10.19, 10.19, 13.35, 16.81, 15.715, 15.715, 15.715, 15.715, 8.84, 11.8, 11.8)
seg_x = [round(TAP_X0 + 2.0 * n, 3) for n in range(len(SEGMENTS))]
seg_top = []
for x, length in zip(seg_x, SEGMENTS):
    seg_top.append(resistor("rppd", 1, length, x, TAP_BASE))
for n in (1, 3, 5, 7, 9):
    rect("M1", seg_x[n] - 0.48, TAP_BASE - 0.13, seg_x[n + 1] + 0.48, TAP_BASE + 0.13)
for n in (0, 4, 6):
    rect("M1", seg_x[n] - 0.48, seg_top[n] - 0.13, seg_x[n + 1] + 0.48, seg_top[n] + 0.13)
rect("M1", seg_x[2] - 0.08, seg_top[2], seg_x[2] + 0.08, seg_top[3])
rect("M1", seg_x[2] - 0.08, seg_top[3] - 0.13, seg_x[3] + 0.48, seg_top[3] + 0.13)
TAPS = {  # net: (x, y) of its join on Metal1
    "ib_tune": (seg_x[0], TAP_BASE), "bias_on": (seg_x[1] + 1.0, TAP_BASE), "tune_hi": (seg_x[2] + 1.0, seg_top[3]),
    "tune_mid": (seg_x[3] + 1.0, TAP_BASE), "bias_off": (seg_x[7] + 1.0, TAP_BASE), "tune_lo": (seg_x[8], seg_top[8]),
}

# mirror the varactor's edge with the replica finger
# Drain and gate on tune_lo from the r1 segment below, source down to the lift.
replica, replica_gate = mos("nmos", 1.125, 0.25, 1, seg_x[8] + 0.05, -36.0, True, shift=-0.3)
rect("M1", replica[0] - 0.08, seg_top[8], replica[0] + 0.08, -36.0)
rect("M1", replica_gate[0] - 0.15, replica_gate[1] - 0.15, replica[0] + 0.08, replica_gate[1] + 0.15)
rect("M1", replica[0] - 0.08, -36.0 + 1.125, replica[0] + 0.08, replica_gate[1])
rect("M1", replica[1] - 0.08, seg_top[9], replica[1] + 0.08, -36.0)
rect("M1", replica[1] - 0.08, seg_top[9] - 0.13, seg_x[9] + 0.48, seg_top[9] + 0.13)
rect("M1", seg_x[10] - 0.08, seg_top[10], seg_x[10] + 1.0, seg_top[10] + 0.26)
rect("M1", seg_x[10] + 0.92, VSS_BIAS, seg_x[10] + 1.08, seg_top[10] + 0.26)

# bias the core bases from vcc
# Two 14 um rhigh segments below core_bias, the 4.1 um one above it; core_top goes over to the switch.
CORE_X = (-5.5, -3.5)
core_low = resistor("rhigh", 1, 14, CORE_X[0], TAP_BASE)
resistor("rhigh", 1, 14, CORE_X[1], TAP_BASE)
rect("M1", CORE_X[0] - 0.48, TAP_BASE - 0.13, CORE_X[1] + 0.48, TAP_BASE + 0.13)
core_bias = round(core_low + 1.1, 3)
core_top = resistor("rhigh", 1, 4.1, CORE_X[0], core_bias)
rect("M1", CORE_X[0] - 0.08, core_low, CORE_X[0] + 0.08, core_bias)
rect("M1", CORE_X[0] - 0.08, core_bias - 0.13, -4.5 + 0.15, core_bias + 0.13)
rect("M1", CORE_X[1] - 0.08, core_low, CORE_X[1] + 1.08, core_low + 0.26)
rect("M1", CORE_X[1] + 0.92, VSS_BIAS, CORE_X[1] + 1.08, core_low + 0.26)
drop("core_bias", -4.5, core_bias)
CORE_TOP_Y = -26.55
rect("M1", CORE_X[0] - 0.08, core_top, CORE_X[0] + 0.08, CORE_TOP_Y)
strip_via(CORE_X[0], CORE_TOP_Y)

# take the taps across the block and up both edges
TAP_LINES = {name: round(-20.55 - 0.45 * n, 3) for n, name in enumerate(EDGE_LANES)}
for name, y in TAP_LINES.items():
    x, tap_y = TAPS[name]
    stack(x, tap_y, "M1", "M3")
    vwire("M3", x, tap_y, y)
    cut("V2", x, y)
    hwire("M2", -EDGE_LANES[name], EDGE_LANES[name], y)
    for s in SIDES:
        cut("V2", s * EDGE_LANES[name], y)
        vwire("M3", s * EDGE_LANES[name], y, edge_tops[name])

# shift en up to vcc, gate the tail and switch the core bias
# Thick-oxide devices in two rows under the tail cap: pmos on vcc above, nmos on vss below, with
# Metal2 buses for on, on_low, en_low and en between them. The en inverter stands outside the oxide.
YPH, YNH = -26.0, -32.0
BUS = {"on": -27.0, "on_low": -27.5, "en_low": -28.0, "en": -28.5}
VSS_HV = -33.5
VCC_HV = -22.9
rect("ThickGateOx", 4.3, YNH - 0.52, 15.7, VCC_HV + 0.8)
rect("NWell", 4.3, YPH - 0.8, 12.7, VCC_HV + 1.15)
place(pcell("ntap1", w="7u", l="1u"), 5.0, VCC_HV - 0.5)
rect("M1", 4.8, VSS_HV - 0.35, 19.95, VSS_HV + 0.35)
place(pcell("ptap1", w="14u", l="0.78u"), 5.0, VSS_HV - 0.39)
rect("M1", LANE["vss"] - 0.15, VSS_HV - 0.35, 4.8, VSS_HV + 0.35)
stack(LANE["vss"], VSS_HV - 0.2, "M1", "M3")


def bus_via(x, y_from, net):
    """A Metal1 line from a terminal at y_from to a bus, and its Via1."""
    rect("M1", x - 0.08, min(y_from, BUS[net]), x + 0.08, max(y_from, BUS[net]))
    strip_via(x, BUS[net])


HV_COLUMNS = {  # x: (pmos width, pmos drain, pmos gate), (nmos width, fingers, nmos drain, nmos gate)
    5.5: ((0.5, "on_low", "on"), (2, 1, "on_low", "en")),
    8.0: ((0.5, "on", "on_low"), (2, 1, "on", "en_low")),
    10.5: ((2, "core_top", "on_low"), (1, 1, "tail_base", "on_low")),
    13.0: (None, (4, 2, "vb_cml", "on")),
}
for x, (upper, lower) in HV_COLUMNS.items():
    if upper:
        width, drain, gate = upper
        strips, point = mos("pmosHV", width, 0.45, 1, x, YPH, False, shift=-0.3, pad=0.2)
        rect("M1", strips[0] - 0.08, YPH + width, strips[0] + 0.08, VCC_HV)
        if drain in BUS:
            bus_via(strips[1], YPH, drain)
        else:
            rect("M1", strips[1] - 0.08, CORE_TOP_Y, strips[1] + 0.08, YPH)
            strip_via(strips[1], CORE_TOP_Y)
            hwire("M2", CORE_X[0], strips[1], CORE_TOP_Y)
        bus_via(point[0], point[1], gate)
    width, fingers, drain, gate = lower
    strips, point = mos("nmosHV", width, 0.45, fingers, x, YNH, True, shift=-0.3, pad=0.2)
    if drain != "vb_cml":
        rect("M1", strips[0] - 0.08, VSS_HV, strips[0] + 0.08, YNH)
    bus_via(point[0], point[1], gate)
    if drain in BUS:
        bus_via(strips[1], YNH + width / fingers, drain)
    elif drain == "tail_base":
        rect("M1", strips[1] - 0.08, YNH + width, strips[1] + 0.08, -29.0)
        strip_via(strips[1], -29.0)
    else:
        pass_strips = strips
for net in BUS:
    hwire("M2", 5.765, 17.66, BUS[net])

# pass vb_cml to the tail base
TAIL_BASE_X = 19.3
rect("M1", pass_strips[1] - 0.08, YNH + 2.0, pass_strips[1] + 0.08, -29.0)
strip_via(pass_strips[1], -29.0)
hwire("M2", 11.48, TAIL_BASE_X, -29.0)
cut("V2", TAIL_BASE_X, -29.0)
for x in (pass_strips[0], pass_strips[2]):
    strip_via(x, -31.0)
hwire("M2", pass_strips[0], 16.0, -31.0)
cut("V2", 16.0, -31.0)
vwire("M3", TAIL_BASE_X, -38.72, Y_TAIL + BASE)
cut("V2", TAIL_BASE_X, Y_TAIL + BASE)

# invert en on vdd
VDD_X = 17.0
en_n, en_n_gate = mos("nmos", 0.5, 0.13, 1, VDD_X, YNH, True, shift=-0.3)
en_p, en_p_gate = mos("pmos", 1, 0.13, 1, VDD_X, YPH, False, shift=-0.3)
rect("M1", en_n_gate[0] - 0.15, en_n_gate[1], en_n_gate[0] + 0.15, en_p_gate[1])
cut("V1", en_n_gate[0], BUS["en"])
rect("M1", en_n[1] - 0.08, YNH + 0.5, en_n[1] + 0.08, YPH)
strip_via(en_n[1], BUS["en_low"])
rect("M1", en_n[0] - 0.08, VSS_HV, en_n[0] + 0.08, YNH)
rect("M1", en_p[0] - 0.08, YPH + 1.0, en_p[0] + 0.08, VCC_HV)
rect("NWell", VDD_X - 0.4, YPH - 0.7, VDD_X + 1.9, VCC_HV + 0.75)
place(pcell("ntap1", w="1u", l="1u"), VDD_X, VCC_HV - 0.5)

# bring en, vb_cml and vdd out to the right edge
PORTS = {"band0": -34.5, "band1": -35.0, "band2": -35.5, "band3": -36.0, "en": -36.6, "vb_cml": -37.2, "vdd": -37.8}


def port(name, x, y_from):
    """A Metal3 line from y_from down to the port's height, and Metal2 from it to the right edge."""
    vwire("M3", x, PORTS[name], y_from)
    cut("V2", x, PORTS[name])
    hwire("M2", x, PORT_EDGE - 0.145, PORTS[name])
    label("M2", name, PORT_EDGE - 0.3, PORTS[name])


stack(en_n_gate[0], -30.2, "M1", "M3")
port("en", en_n_gate[0], -30.2)
port("vb_cml", 16.0, -31.0)
rect("M1", VDD_X + 0.84, VCC_HV - 0.55, 18.75, VCC_HV - 0.15)
stack(18.6, VCC_HV - 0.3, "M1", "M3")
port("vdd", 18.6, VCC_HV - 0.3)

# drive the band switches
# Per bit, the gate inverter (pmos on bias_on) over the drain inverter (pmos on bias_off), with a
# shared vss rail between their nmos; each pmos row has a well of its own.
DRV_X = (20.6, 22.7, 24.8, 26.9)
YPG, YNG, VSS_DRV, YND, YPD = -24.5, -26.8, -27.9, -29.5, -31.9
BIAS_ON_Y, BIAS_OFF_Y = -22.5, -33.0
rect("NWell", DRV_X[0] - 0.4, YPG - 0.7, DRV_X[-1] + 1.21, BIAS_ON_Y + 0.74)
rect("NWell", DRV_X[0] - 0.4, BIAS_OFF_Y - 0.74, DRV_X[-1] + 1.21, YPD + 1.7)
place(pcell("ntap1", w="7u", l="1u"), DRV_X[0], BIAS_ON_Y - 0.5)
place(pcell("ntap1", w="7u", l="1u"), DRV_X[0], BIAS_OFF_Y - 0.5)
rect("M1", 19.8, VSS_DRV - 0.35, DRV_X[-1] + 1.0, VSS_DRV + 0.35)
place(pcell("ptap1", w="7u", l="0.78u"), DRV_X[0], VSS_DRV - 0.39)
rect("M1", 19.8, VSS_HV, 20.1, VSS_DRV)
for bit, x in enumerate(DRV_X):
    gate_p, gate_p_point = mos("pmos", 1, 0.13, 1, x, YPG, False, shift=-0.3)
    gate_n, gate_n_point = mos("nmos", 0.5, 0.13, 1, x, YNG, True, shift=-0.3)
    drain_n, drain_n_point = mos("nmos", 0.5, 0.13, 1, x, YND, False, shift=-0.3)
    drain_p, drain_p_point = mos("pmos", 1, 0.13, 1, x, YPD, True, shift=-0.3)
    rect("M1", gate_n_point[0] - 0.15, gate_n_point[1], gate_n_point[0] + 0.15, gate_p_point[1])
    rect("M1", drain_n_point[0] - 0.15, drain_p_point[1], drain_n_point[0] + 0.15, drain_n_point[1])
    rect("M1", gate_n[1] - 0.08, YNG + 0.5, gate_n[1] + 0.08, YPG)
    rect("M1", drain_n[1] - 0.08, YPD + 1.0, drain_n[1] + 0.08, YND)
    rect("M1", gate_p[0] - 0.08, YPG + 1.0, gate_p[0] + 0.08, BIAS_ON_Y)
    rect("M1", drain_p[0] - 0.08, BIAS_OFF_Y, drain_p[0] + 0.08, YPD)
    rect("M1", gate_n[0] - 0.08, VSS_DRV, gate_n[0] + 0.08, YNG)
    rect("M1", drain_n[0] - 0.08, YND + 0.5, drain_n[0] + 0.08, VSS_DRV)

    # feed gate_k to the drain inverter and both up their lanes
    strip_via(gate_n[1], -25.4)
    stack(gate_n[1], -25.4, "M2", "M3")
    vwire("M2", gate_n[1], -30.2, -25.4)
    hwire("M2", drain_n_point[0], gate_n[1], -30.2)
    cut("V1", drain_n_point[0], -30.2)
    drop(f"gate{bit}", gate_n[1], -25.4)
    strip_via(drain_n[1], -30.7)
    hwire("M2", drain_n[1], x + 1.3, -30.7)
    cut("V2", x + 1.3, -30.7)
    hwire("M2", LANE[f"drain{bit}"], x + 1.3, STUBS[f"drain{bit}"])
    cut("V2", LANE[f"drain{bit}"], STUBS[f"drain{bit}"])
    cut("V2", x + 1.3, STUBS[f"drain{bit}"])
    vwire("M3", x + 1.3, -30.7, STUBS[f"drain{bit}"])

    # take the band bit in from the right edge
    stack(gate_n_point[0], -25.4, "M1", "M3")
    port(f"band{bit}", gate_n_point[0], -25.4)

# feed the inverters' supplies from the tap string
for name, y, x in (("bias_on", BIAS_ON_Y, -24.5), ("bias_off", BIAS_OFF_Y, -12.5)):
    tap_y = TAPS[name][1]
    stack(x, tap_y, "M1", "M3")
    vwire("M3", x, tap_y, y)
    cut("V2", x, y)
    hwire("M2", x, DRV_X[0] + 0.6, y)
    cut("V1", DRV_X[0] + 0.6, y)

# take vtune and ib_tune to the edges
hwire("M2", LANE["vtune"], PORT_EDGE - 0.145, STUBS["vtune"])
cut("V2", LANE["vtune"], STUBS["vtune"])
label("M2", "vtune", PORT_EDGE - 0.3, STUBS["vtune"])
hwire("M2", -PORT_EDGE + 0.145, TAPS["ib_tune"][0], TAPS["ib_tune"][1])
label("M2", "ib_tune", -PORT_EDGE + 0.3, TAPS["ib_tune"][1])
label("M1", "vss", 0, VSS_BIAS)

# bring vcc down the left edge from its pad beside the coil's
VCC_X, VCC_LINE = -28.75, round(VCC_HV - 0.1, 3)
vwire("M3", VCC_X, VCC_LINE, TOP - 2.5)
cut("V2", VCC_X, VCC_LINE)
hwire("M2", VCC_X, 5.3, VCC_LINE)
cut("V1", 5.3, VCC_LINE)
hwire("M3", VCC_X, -26.5, TOP - 2.5)
stack(-26.5, TOP - 2.5, "M3", "M5")
rect("M5", -27.0, TOP - 3.0, -26.0, TOP - 2.0)
cut("TV1", -26.5, TOP - 2.5)
rect("TM1", -28.0, TOP - 4.0, -25.0, TOP - 1.0)
cut("TV2", -26.5, TOP - 2.5)
rect("TM2", -29.0, TOP - 5.0, -24.0, TOP)
label("TM2", "vcc", -26.5, TOP - 1.5)

# lay the filter and tap caps over the bias block
# Each top plate reaches a Metal5 island through a TopMetal1 tab: the filters' islands lie under
# the tail cap's lower edge, the taps' in the gap between the two columns of a row.
CORE_FILTER, TAIL_FILTER, TAP_CAP = 36, 20, 26
R1_TOP = -17.6
plate(-28.9, R1_TOP - CORE_FILTER, CORE_FILTER)
plate(8.9, R1_TOP - TAIL_FILTER, TAIL_FILTER)


def island(x, y, tab):
    """A TopVia1 on a Metal5 island at (x, y) under the TopMetal1 tab (x1, y1, x2, y2)."""
    rect("TM1", *tab)
    rect("M5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    cut("TV1", x, y)


island(8.22, -45.0, (-28.9 + CORE_FILTER, -46.0, 8.85, -44.0))
stack(8.22, -45.0, "M4", "M5")
hwire("M4", -4.5, 8.22, -45.0)
cut("V3", -4.5, -45.0)
vwire("M3", -4.5, -45.0, core_bias)
tail_island = round(R1_TOP - TAIL_FILTER - 1.12, 3)
island(TAIL_BASE_X, tail_island, (TAIL_BASE_X - 1.0, tail_island - 0.63, TAIL_BASE_X + 1.0, R1_TOP - TAIL_FILTER))
stack(TAIL_BASE_X, tail_island, "M3", "M5")

TAP_ROWS = (-55.4, -83.2, -111.0)
TAP_LEFT, TAP_RIGHT = -28.9, 0.6
TAP_CAPS = (("tune_lo", "bias_off"), ("tune_mid", "tune_hi"), ("bias_on", "ib_tune"))
TAP_DROPS = {"tune_lo": -11.5, "bias_off": -12.5, "tune_mid": -20.5, "tune_hi": -22.5, "bias_on": -24.5, "ib_tune": -27.5}
for top, (left, right) in zip(TAP_ROWS, TAP_CAPS):
    plate(TAP_LEFT, top - TAP_CAP, TAP_CAP)
    plate(TAP_RIGHT, top - TAP_CAP, TAP_CAP)
    for net, x, y, tab in ((left, TAP_LEFT + TAP_CAP + 1.12, top - 2.0, TAP_LEFT + TAP_CAP),
                           (right, TAP_RIGHT - 1.12, top - 6.0, TAP_RIGHT)):
        island(x, y, (tab, y - 1.0, x + 0.63 if tab < x else x - 0.63, y + 1.0))
        cut("V4", x, y)
        hwire("M4", TAP_DROPS[net], x, y)
        cut("V3", TAP_DROPS[net], y)
        vwire("M3", TAP_DROPS[net], y, TAPS[net][1])

# tie the cap bottoms to vss through Metal4 straps
STRAPS = (-28.9, 26.2)
for x in STRAPS:
    vwire("M4", x, TAP_ROWS[-1] - TAP_CAP + 0.5, R1_TOP - 0.5, 0.6)
    stack(x, VSS_BIAS, "M1", "M4")
    for y in (R1_TOP - 1.0, R1_TOP - 12.0, *[top - 13.0 for top in TAP_ROWS]):
        cut("V4", x, y)

# write the GDS
drawing.write(started)
