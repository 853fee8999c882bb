# vco layout

import time

from drawing import BASE, COLLECTOR, Drawing

# Cap sides that the band plan re-centres after extraction. Each sits in a slot 25% larger,
# anchored at its inner top corner, so a new side moves no other shape.
BANK0_SIDE = 3.82
BANK1_SIDE = 5.35
BANK2_SIDE = 7.53
BANK3_SIDE = 10.63
FIXED_SIDE = 13.14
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
SLOT_GAP = 1.41  # Metal5 enclosure on both caps and the Metal5 space between them

# Metal3 lanes up the centre from the bias block
LANE_NAMES = ["core_bias", "tune_lo", "tune_mid", "tune_hi", "ib_tune", "gate0", "gate1", "gate2", "gate3",
              "drain0", "drain1", "drain2", "drain3", "vtune", "vss"]
LANE = {name: round((n - 7) * 0.45, 3) for n, name in enumerate(LANE_NAMES)}


def grid(value):
    """value on the kit's 5 nm drawing grid"""
    return round(round(value / 0.005) * 0.005, 3)


def plate(x, y, side):
    """A cmim from (x, y) with its top plate redrawn over the whole MIM, as the PCell insets it by size."""
    mim(x, y, side)
    rect("TM1", x - 0.04, y - 0.04, x + side + 0.04, y + side + 0.04)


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


column = []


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
hwire("M2", -TAIL_X[-1] - 2.0, TAIL_X[-1], Y_TAIL + BASE)
hwire("M2", -TAIL_X[-1], TAIL_X[-1], TAIL_RES)

# lay the vss rail under the tail
rect("M1", -TAIL_X[-1] - 1.0, VSS_TAIL - 0.5, TAIL_X[-1] + 1.0, VSS_TAIL + 0.5)
place(pcell("ptap1", w="34u", l="0.78u"), -17.0, VSS_TAIL - 0.39)

# place the core columns
# Four unit npns a half under the trunk: collectors straight up to TopMetal2, emitters down a Metal3
# line to the tail collectors, bases out to a Metal3 spine on the inner side.
XC = 12.0
CORE_ROWS = (0.0, 7.11, 14.22, 21.33)
for s in SIDES:
    for y in CORE_ROWS:
        npn(s * XC, y)
        stack(s * (XC - 0.3), y + COLLECTOR, "M2", "M5")
        cut("TV1", s * (XC - 0.3), y + COLLECTOR)
        cut("V2", s * (XC + 0.5), y)
        hwire("M2", s * (XC - 2.2), s * XC, y + BASE)
        cut("V2", s * (XC - 2.2), y + BASE)
    rect("M5", s * (XC - 0.3 - 0.4), CORE_ROWS[0] + COLLECTOR - 0.4, s * (XC - 0.3 + 0.4), CORE_ROWS[-1] + COLLECTOR + 0.4)
    rect("TM1", s * (XC - 0.3 - 0.95), CORE_ROWS[0] + COLLECTOR - 1.45, s * (XC - 0.3 + 0.95), CORE_ROWS[-1] + COLLECTOR + 1.45)
    for y in CORE_ROWS:
        cut("TV2", s * (XC - 0.3), y + COLLECTOR + 0.3)
    vwire("M3", s * (XC + 0.5), Y_TAIL + COLLECTOR, CORE_ROWS[-1], 0.3)
    cut("V2", s * (XC + 0.5), Y_TAIL + COLLECTOR)
    vwire("M3", s * (XC - 2.2), CORE_ROWS[0] + BASE, CORE_ROWS[-1] + BASE)

# cross-couple through the centre caps
# xcross_p sits below xcross_n; each turns its top plate to its own collector column and its bottom
# plate to the other half's base spine, so the pair is symmetric under a half turn.
# Their top plates are on different nets, so they stand TopMetal1's space apart.
CROSS, CROSS_GAP = 11.5, 1.8
CROSS_Y = 10.665 - CROSS - CROSS_GAP / 2
for s, y in ((1, CROSS_Y), (-1, CROSS_Y + CROSS + CROSS_GAP)):
    plate(-CROSS / 2, y, CROSS)
    middle = round(y + CROSS / 2, 3)
    rect("TM1", s * CROSS / 2, middle - 1.0, s * (XC - 0.3), middle + 1.0)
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
RES_END = 8.0  # bank or varactor end of a centre resistor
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


def centre_resistors(y_p, y_n, end_p, end_n, tap_lane):
    """The p resistor's row above the n one's: bank or varactor ends at -RES_END and RES_END, taken up or down
    to end_p and end_n; the far ends to a lane."""
    resistor("rhigh", 1, 14, -RES_TAP, y_p, 90)
    resistor("rhigh", 1, 14, RES_END, y_n, 90)
    for x, y, end in ((-RES_END, y_p, end_p), (RES_END, y_n, end_n)):
        cut("V1", x, y)
        vwire("M2", x, y, end)
    for x, y in ((-RES_TAP, y_p), (RES_TAP, y_n)):
        cut("V1", x, y)
        hwire("M2", x, LANE[tap_lane], y)
        cut("V2", LANE[tap_lane], y)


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
    for n in range(len(fingers)):
        switch_row(fingers[n], row, LANE[f"gate{bit}"])
        row = round(row - 3.1, 3) if n + 1 < len(fingers) else row
    y_p, y_n = round(row - 1.6, 3), round(row - 3.45, 3)
    centre_resistors(y_p, y_n, row + 1.6, row + 0.4, f"drain{bit}")
    substrate_row(round(row - 4.95, 3))
    slot = slot_top
BANK_TOP = slot
join_column()

# set tune_var from vtune
# xtune_c lies on the axis below the varactors, xtune_r beside it; the spine up the axis starts here.
TUNE_C = 8.2
TUNE_Y = round(BANK_TOP + 0.6, 3)
plate(-TUNE_C / 2, TUNE_Y, TUNE_C)
SPINE_BOTTOM = round(TUNE_Y + TUNE_C + 1.9, 3)
rect("TM1", -1.0, TUNE_Y + TUNE_C, 1.0, SPINE_BOTTOM + 0.9)
rect("M5", -0.4, SPINE_BOTTOM - 0.4, 0.4, SPINE_BOTTOM + 0.4)
cut("TV1", 0, SPINE_BOTTOM)
stack(0, SPINE_BOTTOM, "M3", "M5")
tune_r = resistor("rppd", 2, 2.8, 6.5, TUNE_Y + 1.0)
cut("V1", 6.5, TUNE_Y + 1.0)
hwire("M2", LANE["vtune"], 6.5, TUNE_Y + 1.0)
cut("V2", LANE["vtune"], TUNE_Y + 1.0)
stack(6.5, tune_r, "M1", "M3")
vwire("M3", 6.5, tune_r, SPINE_BOTTOM)
hwire("M2", 0, 6.5, SPINE_BOTTOM)
stack(6.5, SPINE_BOTTOM, "M2", "M3")
cut("V2", 0, SPINE_BOTTOM)
for x in (-3.0, 3.0):
    stack(x, TUNE_Y - 0.3, "M4", "M5")
hwire("M4", -3.0, LANE["vss"], TUNE_Y - 0.3)
stack(LANE["vss"], TUNE_Y - 0.3, "M3", "M4")

# tune with the varactor groups
# Rows of 1.125 um fingers (1.12 in the top group) hang from the tune_var spine on the axis, p rows to
# the left; gate straps run out to X_GATE and up Metal4 to the group's coupling cap.
VAR_GROUPS = (  # name, cap side, finger width, fingers in each row
    ("top", 5.63, 1.12, (12, 12, 12, 12, 12, 12, 12, 10)),
    ("hi", 3.63, 1.125, (8,)),
    ("mid", 10.64, 1.165, (6,)),
    ("lo", 10.32, 1.125, (9,)),
)
VAR_TAPS = {"top": "ib_tune", "hi": "tune_hi", "mid": "tune_mid", "lo": "tune_lo"}
VAR_INNER = 0.65
VAR_PITCH = 2.2


def varactor_row(s, fingers, finger, y):
    """One row of varactor fingers in half s, active from y; returns the gate strap's height."""
    width = round(fingers * 0.63 + 0.3, 3)
    x0 = VAR_INNER if s > 0 else -VAR_INNER - width
    place(pcell("nmos", w=f"{round(fingers * finger, 4)}u", l="0.25u", ng=str(fingers)), x0, y)
    strips = [round(x0 + 0.15 + n * 0.63, 3) for n in range(fingers + 1)]
    middle = grid(y + finger / 2)
    for x in strips:
        strip_via(x, middle)
    hwire("M2", 0, strips[0] if s < 0 else strips[-1], middle)
    strap = round(y + finger + 0.39, 3)
    rect("GatPoly", strips[0] + 0.09, y + finger + 0.18, strips[-1] - 0.09, y + finger + 0.6)
    for x in strips[:-1]:
        rect("Cont", x + 0.235, strap - 0.08, x + 0.395, strap + 0.08)
    rect("M1", strips[0] + 0.1 if s > 0 else s * (X_GATE + 0.15), strap - 0.15, s * (X_GATE + 0.15) if s > 0 else strips[-1] - 0.1, strap + 0.15)
    stack(s * X_GATE, strap, "M1", "M4")
    return strap


VAR_BOTTOM = round(SPINE_BOTTOM + 1.5, 3)
y = VAR_BOTTOM
column_top = VAR_BOTTOM
for name, side, finger, rows in VAR_GROUPS:
    substrate_row(round(y + 0.5, 3))
    y_n, y_p = round(y + 2.0, 3), round(y + 3.85, 3)
    first = round(y + 5.05, 3)
    straps = []
    for n, fingers in enumerate(rows):
        for s in SIDES:
            straps.append(varactor_row(s, fingers, finger, round(first + n * VAR_PITCH, 3)))
    group_top = round(first + len(rows) * VAR_PITCH, 3)
    cap_top = round(max(group_top, column_top + side + SLOT_GAP) - SLOT_GAP / 2, 3)
    tab = round(cap_top - min(side, 3.0) / 2, 3)
    centre_resistors(y_p, y_n, y_p, y_n, VAR_TAPS[name])
    for s, y_end in ((-1, y_p), (1, y_n)):
        column_cap(s, cap_top, side)
        rect("M5", s * (X_IN - 0.6), tab - 0.25, s * (X_GATE - 0.145), tab + 0.25)
        cut("V4", s * X_GATE, tab)
        hwire("M2", s * RES_END, s * X_GATE, y_end)
        stack(s * X_GATE, y_end, "M2", "M4")
        vwire("M4", s * X_GATE, y_end, max(straps + [tab]))
    y = round(max(group_top, cap_top + SLOT_GAP / 2), 3)
    column_top = round(cap_top + SLOT_GAP / 2, 3)
VAR_TOP = y
join_column()
vwire("M3", 0, SPINE_BOTTOM, VAR_TOP - 0.5, 0.3)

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
LANE_TOPS = {"core_bias": BASE_RES}
for bit in range(4):
    LANE_TOPS[f"gate{bit}"] = LANE_TOPS[f"drain{bit}"] = BANK_TOP
for name in ("tune_lo", "tune_mid", "tune_hi", "ib_tune"):
    LANE_TOPS[name] = VAR_TOP
LANE_TOPS["vtune"] = TUNE_Y + 1.0
LANE_TOPS["vss"] = VAR_TOP
LANE_BOTTOM = VSS_TAIL
for name, x in LANE.items():
    vwire("M3", x, LANE_BOTTOM, LANE_TOPS[name])

# write the GDS
drawing.write(started)
