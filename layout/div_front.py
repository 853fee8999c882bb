# div_front layout

import time

from drawing import COLLECTOR, BASE, Drawing

started = time.time()
drawing = Drawing("div_front")
rect, hwire, vwire, cut, stack = drawing.rect, drawing.hwire, drawing.vwire, drawing.cut, drawing.stack
label, place, pcell, mim, npn, resistor = drawing.label, drawing.place, drawing.pcell, drawing.mim, drawing.npn, drawing.resistor
mos, strip_via = drawing.mos, drawing.strip_via


# set the core grid
# Slots of the npn row: inner at 3.35 um and outer at 10.05 um from the axis, on a 6.7 um pitch.
INNER, OUTER = 3.35, 10.05
ROW_T, ROW_B, ROW_C, ROW_H, ROW_D = 0.0, 7.11, 14.22, 21.33, 28.44


def c(row):
    return round(row + COLLECTOR, 3)


def b(row):
    return round(row + BASE, 3)


# place the npn rows
# Each row holds the p side left of the axis and the n side mirrored right of it.
for x in (-OUTER, -INNER, INNER, OUTER):
    for row in (ROW_B, ROW_C, ROW_H, ROW_D):
        npn(x, row)
for x in (-INNER, INNER):
    npn(x, ROW_T)

# Metal4 lanes across the core
CROSS_P, CROSS_N = 33.0, 35.4  # outp and outn from the slave to the master's data bases
HOLD_P, HOLD_N = 19.5, 18.9  # master hold pair cross-coupling
LANE_SD, LANE_SH = 17.7, 16.2  # slave emitters to their clock switches
LANE_CTOP = 9.7  # clock load top
LANE_TS = 11.8  # feed the slave tail

# load contacts and the vcc rail
LOAD_Y = 34.5
VCC_Y = 38.2


# route the outputs and the latch collectors
def latch_half(s):
    """One half of both latches: s = -1 holds mqp and outn collectors, s = 1 their mirror."""
    own_lane, other_lane = (CROSS_N, CROSS_P) if s < 0 else (CROSS_P, CROSS_N)
    hold_lane = HOLD_P if s < 0 else HOLD_N

    # take the slave collectors up to the output port
    for row in (ROW_D, ROW_H):
        hwire("M2", s * 11.65, s * OUTER, c(row))
        cut("V2", s * 11.65, c(row))
    vwire("M3", s * 11.65, c(ROW_H), 40.0)
    cut("V3", s * 11.65, own_lane)

    # bring the other output to the master data base and the slave hold base
    for x, row, device in ((1.75, ROW_D, INNER), (8.45, ROW_H, OUTER)):
        vwire("M3", s * x, b(row), other_lane)
        cut("V2", s * x, b(row))
        cut("V3", s * x, other_lane)
        hwire("M2", s * x, s * device, b(row))

    # join the master collectors and the slave data base
    for row in (ROW_D, ROW_H):
        hwire("M2", s * 4.95, s * INNER, c(row))
        cut("V2", s * 4.95, c(row))
    vwire("M3", s * 4.95, hold_lane, LOAD_Y)
    cut("V2", s * 4.95, b(ROW_D))
    hwire("M2", s * 4.95, s * OUTER, b(ROW_D))

    # cross-couple the master hold pair
    hwire("M4", s * 4.95, -s * 1.75, hold_lane)
    cut("V3", s * 4.95, hold_lane)
    cut("V3", -s * 1.75, hold_lane)
    vwire("M3", -s * 1.75, hold_lane, b(ROW_H))
    cut("V2", -s * 1.75, b(ROW_H))
    hwire("M2", -s * 1.75, -s * INNER, b(ROW_H))


latch_half(-1)
latch_half(1)
hwire("M4", -11.65, 8.45, CROSS_N)
hwire("M4", -8.45, 11.65, CROSS_P)

# take the master pair emitters down to their clock switches
hwire("M2", -INNER, INNER, ROW_D, 0.3)
cut("V2", 0.5, ROW_D)
vwire("M3", 0.5, c(ROW_C), ROW_D)
hwire("M2", -INNER, INNER, ROW_H, 0.3)
cut("V2", -0.5, ROW_H)
vwire("M3", -0.5, c(ROW_C), ROW_H)
for s in (-1, 1):
    cut("V2", s * 0.5, c(ROW_C))
    hwire("M2", s * 0.5, s * INNER, c(ROW_C))

# take the slave data emitters to their clock switch
hwire("M2", -13.1, -OUTER, ROW_D, 0.3)
cut("V2", -13.1, ROW_D)
vwire("M3", -13.1, c(ROW_C), ROW_D)
cut("V2", -13.1, c(ROW_C))
hwire("M2", -13.1, -OUTER, c(ROW_C))
hwire("M2", OUTER, 13.1, ROW_D, 0.3)
cut("V2", 13.1, ROW_D)
vwire("M3", 13.1, LANE_SD, ROW_D)
cut("V3", 13.1, LANE_SD)
hwire("M4", -13.1, 13.1, LANE_SD)
cut("V3", -13.1, LANE_SD)

# take the slave hold emitters to their clock switch
hwire("M2", -11.65, -OUTER, ROW_H, 0.3)
cut("V2", -11.65, ROW_H)
vwire("M3", -11.65, LANE_SH, ROW_H)
cut("V3", -11.65, LANE_SH)
hwire("M4", -11.65, 11.65, LANE_SH)
cut("V3", 11.65, LANE_SH)
hwire("M2", OUTER, 11.65, ROW_H, 0.3)
cut("V2", 11.65, ROW_H)
vwire("M3", 11.65, c(ROW_C), ROW_H)
cut("V2", 11.65, c(ROW_C))
hwire("M2", OUTER, 11.65, c(ROW_C))

# feed the master tail
hwire("M2", -INNER, INNER, ROW_C, 0.3)
hwire("M2", -INNER, -1.75, c(ROW_B))
cut("V2", -1.75, c(ROW_B))
vwire("M3", -1.75, c(ROW_B), ROW_C)
cut("V2", -1.75, ROW_C)

# feed the slave tail
hwire("M4", -8.45, 8.45, LANE_TS)
for s in (-1, 1):
    hwire("M2", s * OUTER, s * 8.45, ROW_C, 0.3)
    cut("V2", s * 8.45, ROW_C)
    vwire("M3", s * 8.45, LANE_TS, ROW_C)
    cut("V3", s * 8.45, LANE_TS)
hwire("M2", INNER, 4.95, c(ROW_B))
cut("V2", 4.95, c(ROW_B))
vwire("M3", 4.95, c(ROW_B), LANE_TS)
cut("V3", 4.95, LANE_TS)

# route the clocks from the buffer collectors to both clock pairs
for s in (-1, 1):
    hwire("M2", s * 11.65, s * OUTER, c(ROW_B))
    cut("V2", s * 11.65, c(ROW_B))
    vwire("M3", s * 11.65, c(ROW_B), b(ROW_C))
    cut("V2", s * 11.65, b(ROW_C))
    hwire("M2", s * 11.65, s * INNER, b(ROW_C))

# join the buffer emitters to the buffer tails
hwire("M2", -8.45, 8.45, c(ROW_T))
for s in (-1, 1):
    hwire("M2", s * OUTER, s * 8.45, ROW_B, 0.3)
    cut("V2", s * 8.45, ROW_B)
    vwire("M3", s * 8.45, c(ROW_T), ROW_B)
    cut("V2", s * 8.45, c(ROW_T))

# bias the tail bases
hwire("M2", -INNER, INNER, b(ROW_T))
hwire("M2", -INNER, -1.75, b(ROW_B))
cut("V2", -1.75, b(ROW_B))
vwire("M3", -1.75, b(ROW_T), b(ROW_B))
cut("V2", -1.75, b(ROW_T))
hwire("M2", 1.75, INNER, b(ROW_B))
cut("V2", 1.75, b(ROW_B))

# take the tail emitters down to their resistors
TAIL_TOP = -4.2
hwire("M2", -INNER, INNER, ROW_T, 0.3)
cut("V2", 0, ROW_T)
vwire("M3", 0, TAIL_TOP, ROW_T)
for s in (-1, 1):
    hwire("M2", s * INNER, s * 4.95, ROW_B, 0.3)
    cut("V2", s * 4.95, ROW_B)
    vwire("M3", s * 4.95, TAIL_TOP, ROW_B)

# tie the tail resistors to the vss rail
VSS_Y = -9.0
for x, length in ((-4.95, 2.84), (0, 1.15), (4.95, 2.84)):
    bottom = round(TAIL_TOP - length - 0.56, 3)
    resistor("rppd", 1, length, x, bottom)
    stack(x, TAIL_TOP, "M1", "M3")
    rect("M1", x - 0.48, VSS_Y, x + 0.48, bottom)

# hang the loads from vcc
for x in (-11.65, -4.95, 4.95, 11.65):
    upper = resistor("rppd", 1, 2.06, x, LOAD_Y)
    stack(x, LOAD_Y, "M1", "M3")
    rect("M1", x - 0.48, upper - 0.15, x + 0.48, VCC_Y)

# draw the outline and the rails
LEFT, RIGHT, BOTTOM = -27.7, 27.7, -24.5
VCC_RAIL, VSS_RAIL = -27.2, 25.9
rect("M1", LEFT, VCC_Y - 0.6, RIGHT, VCC_Y + 0.6)
rect("M2", LEFT, VCC_Y - 0.6, RIGHT, VCC_Y + 0.6)
rect("M1", LEFT, VSS_Y - 0.5, RIGHT, VSS_Y + 0.5)
rect("M2", LEFT, VSS_Y - 0.5, RIGHT, VSS_Y + 0.5)
for n in range(78):
    x = round(LEFT + 0.5 + n * 0.7, 3)
    cut("V1", x, VCC_Y)
    cut("V1", x, VSS_Y)
place(pcell("ptap1", w="54u", l="0.78u"), -27.0, VSS_Y - 0.39)

# bring vcc down the left edge to the clock and bias resistors
VCC_TAP = 12.32
rect("M3", VCC_RAIL - 0.5, VCC_TAP - 0.3, VCC_RAIL + 0.5, VCC_Y + 0.5)
for y in (VCC_Y - 0.3, VCC_Y + 0.3):
    for dx in (-0.3, 0.3):
        cut("V2", VCC_RAIL + dx, y)
hwire("M2", VCC_RAIL, -17.0, VCC_TAP)
cut("V2", VCC_RAIL, VCC_TAP)

# run vss up both sides on Metal4
for s, upper in ((-1, 21.2), (1, 27.5)):
    x = s * VSS_RAIL
    lower = VSS_Y if s < 0 else -23.5
    rect("M4", x - 0.4, lower - 0.3, x + 0.4, upper + 0.3)
    stack(x, VSS_Y, "M2", "M4")

# place the clock loads
for s in (-1, 1):
    hwire("M2", s * 15.0, s * 11.65, c(ROW_B))
    cut("V1", s * 15.0, c(ROW_B))
    resistor("rppd", 1, 0.9, s * 15.0, c(ROW_B))
    stack(s * 15.0, LANE_CTOP, "M1", "M4")
resistor("rppd", 1, 2.06, -17.0, LANE_CTOP)
stack(-17.0, LANE_CTOP, "M1", "M4")
cut("V1", -17.0, VCC_TAP)
hwire("M4", -17.0, 15.0, LANE_CTOP)

# place the input couplers, bias feeds and the bias divider's top
# Both caps of a side turn their top plates to the base, so the series cap's bottom plate loads the tank and not the base.
VIN_Y = -2.24
for s in (-1, 1):
    shunt = -27.1 if s < 0 else 23.4
    series = -19.65 if s < 0 else 15.95
    mim(shunt, 0, 3.7)
    mim(series, 0, 3.7)
    cut("V4", s * VSS_RAIL, 1.0)
    rect("TM1", s * 23.4, 1.0, s * 19.65, 2.7)
    rect("M5", s * 18.3, BOTTOM, s * 17.3, -0.6)

    # reach the base through a Metal5 island
    rect("M5", s * 15.05, 0, s * 13.65, 2.2)
    cut("TV1", s * 14.45, 1.85)
    rect("TM1", s * 15.95, 1.0, s * 13.7, 2.7)
    stack(s * 14.2, 0.5, "M3", "M5")
    vwire("M3", s * 14.2, 0.5, b(ROW_B))
    cut("V2", s * 14.2, b(ROW_B))
    hwire("M2", s * 14.2, s * OUTER, b(ROW_B))

    # feed the base from vin below
    upper = resistor("rhigh", 0.5, 3.7, s * 15.0, VIN_Y)
    stack(s * 15.0, VIN_Y, "M1", "M4")
    cut("V1", s * 15.0, upper)
    hwire("M2", s * 15.0, s * 14.2, upper)
    cut("V2", s * 14.2, upper)
resistor("rppd", 0.5, 12, -21.0, -0.24)
cut("V1", -21.0, VCC_TAP)
stack(-21.0, -0.24, "M1", "M3")
vwire("M3", -21.0, VIN_Y, -0.24)
cut("V3", -21.0, VIN_Y)
hwire("M4", -21.0, 15.0, VIN_Y)

# place the bias sink under the core
SINK_Y = -14.0
npn(0, SINK_Y)
hwire("M2", -4.5, 0, c(SINK_Y))
resistor("rppd", 0.5, 5.7, -4.5, round(c(SINK_Y) - 6.26, 3))
cut("V1", -4.5, c(SINK_Y))
cut("V3", -4.5, VIN_Y)
vwire("M3", -4.5, round(c(SINK_Y) - 6.26, 3), VIN_Y)
stack(-4.5, round(c(SINK_Y) - 6.26, 3), "M1", "M3")
hwire("M2", 0, 4.6, SINK_Y, 0.3)
vwire("M2", 4.6, -23.36, SINK_Y, 0.3)
resistor("rppd", 1, 12.2, 4.6, -23.36)
cut("V1", 4.6, -23.36)
rect("M1", 4.12, -10.75, 5.08, VSS_Y)

# decouple vin through a Metal5 island
mim(-14.5, -19.0, 8)
rect("M5", -12.0, -10.4, -10.0, VSS_Y + 0.4)
stack(-11.0, VSS_Y, "M2", "M5")
rect("M5", -5.3, -16.4, -3.7, -14.6)
stack(-4.5, -14.9, "M3", "M5")
cut("TV1", -4.5, -15.9)
# The 8 um cmim draws its top plate inside the MIM, so the plate is redrawn over it as on the other sizes.
rect("TM1", -14.54, -19.04, -6.46, -10.96)
rect("TM1", -6.46, -16.75, -3.8, -15.05)

# take the tail and slave biases down to the gating
vwire("M3", -1.75, b(SINK_Y), b(ROW_T))
cut("V2", -1.75, b(SINK_Y))
hwire("M2", -1.75, 0, b(SINK_Y))
VBT_Y, VBS_Y, RST_Y = -11.6, -11.0, -12.2
cut("V3", -1.75, VBT_Y)
hwire("M4", -1.75, 24.3, VBT_Y)
vwire("M3", 1.75, VBS_Y, b(ROW_B))
cut("V3", 1.75, VBS_Y)
hwire("M4", 1.75, 20.5, VBS_Y)

# bleed the slave tail through five rhigh segments
LANE_ETS = 6.5
hwire("M4", 8.45, 16.8, LANE_TS)
vwire("M3", 16.8, LANE_TS, 12.5)
cut("V3", 16.8, LANE_TS)
stack(16.8, 12.5, "M1", "M3")
bleed = [16.8, 18.3, 19.8, 21.3, 22.8]
for x in bleed:
    upper = resistor("rhigh", 0.5, 7.4, x, 12.5)
for n, (left, right) in enumerate(zip(bleed, bleed[1:])):
    y = upper if n % 2 == 0 else 12.5
    rect("M1", left - 0.23, y - 0.13, right + 0.23, y + 0.13)
stack(22.8, upper, "M1", "M3")
vwire("M3", 22.8, LANE_ETS, upper)
cut("V3", 22.8, LANE_ETS)
cut("V3", 4.95, LANE_ETS)
hwire("M4", 4.95, 22.8, LANE_ETS)

# decouple the tail bias
mim(14.6, 25.0, 10)
rect("M5", 23.3, 21.85, 24.8, 23.3)
stack(24.3, 22.1, "M3", "M5")
cut("TV1", 23.8, 22.8)
rect("TM1", 22.96, 22.0, 24.64, 24.96)
vwire("M3", 24.3, -19.2, 22.1)
cut("V3", 24.3, VBT_Y)
rect("M5", 25.2, 27.0, 26.4, 28.0)
cut("V4", VSS_RAIL, 27.5)

# lay the logic rows: nmos at the bottom, pmos above, vdd over them
YN, YP = -22.3, -19.6
VDD_Y, LOGIC_VSS = -16.6, -23.5
rect("M1", 7.0, LOGIC_VSS - 0.4, 26.3, LOGIC_VSS + 0.4)
place(pcell("ptap1", w="19u", l="0.78u"), 7.1, LOGIC_VSS - 0.39)
stack(VSS_RAIL, LOGIC_VSS, "M1", "M4")
rect("M1", 7.0, VDD_Y - 0.4, RIGHT, VDD_Y + 0.4)
place(pcell("ntap1", w="17u", l="1u"), 7.1, VDD_Y - 0.5)
rect("NWell", 7.0, YP - 0.7, 24.0, VDD_Y + 0.75)


def pair(x, wp):
    """An nmos under a pmos with one gate; returns the gate contact, nmos strips and pmos strips."""
    ns, ngate = mos("nmos", 0.55, 0.13, 1, x, YN, True, shift=-0.3)
    ps, pgate = mos("pmos", wp, 0.13, 1, x, YP, False, shift=-0.3)
    rect("M1", ngate[0] - 0.15, ngate[1], ngate[0] + 0.15, pgate[1])
    return ngate, ns, ps


# invert en and run
en_gate, en_n, en_p = pair(7.5, 0.84)
run_gate, run_n, run_p = pair(9.0, 0.84)
for ps in (en_p, run_p):
    rect("M1", ps[0] - 0.08, YP + 0.84, ps[0] + 0.08, VDD_Y)
for ns, ps in ((en_n, en_p), (run_n, run_p)):
    rect("M1", ns[1] - 0.08, YN + 0.55, ps[1] + 0.08, YP)

# build the reset nor: pmos in series, nmos in parallel
nor_run, nor_run_n, nor_run_p = pair(10.5, 1.68)
nor_enb, nor_enb_n, nor_enb_p = pair(12.0, 1.68)
rect("M1", nor_run_p[0] - 0.08, YP + 1.68, nor_run_p[0] + 0.08, VDD_Y)
rect("M1", nor_run_p[1] - 0.08, YP + 1.38, nor_enb_p[0] + 0.08, YP + 1.68)
rect("M1", nor_run_n[1] - 0.08, YN + 0.3, nor_enb_n[0] + 0.08, YN + 0.55)
for strip in (en_n[0], run_n[0], nor_run_n[0], nor_enb_n[1]):
    rect("M1", strip - 0.08, LOGIC_VSS, strip + 0.08, YN)

# bring the logic inputs from the bottom edge
for gate in (en_gate, run_gate):
    cut("V1", gate[0], gate[1])
    vwire("M2", gate[0], BOTTOM + 0.145, gate[1])
cut("V1", nor_run[0], nor_run[1])
hwire("M2", run_gate[0], nor_run[0], run_gate[1])

# route the enb and runb lanes
ENB_Y, RUNB_Y = -20.05, -20.5
strip_via(en_n[1], ENB_Y)
stack(en_n[1], ENB_Y, "M1", "M3")
rect("M1", nor_enb[0] - 0.15, nor_enb[1], nor_enb[0] + 0.15, ENB_Y + 0.15)
stack(nor_enb[0], ENB_Y, "M1", "M3")
strip_via(run_p[1], RUNB_Y)
stack(run_p[1], RUNB_Y, "M1", "M3")

# send the reset to the left edge
cut("V1", 11.4, YN + 0.425)
vwire("M2", 11.4, YN + 0.425, -18.3)
hwire("M2", 11.4, nor_enb_p[1], -18.3)
strip_via(nor_enb_p[1], -18.3)
cut("V2", nor_enb_p[1], -18.3)
vwire("M3", nor_enb_p[1], -18.3, RST_Y)
cut("V3", nor_enb_p[1], RST_Y)
hwire("M4", -24.5, nor_enb_p[1], RST_Y)
cut("V3", -24.5, RST_Y)

# gate the tail bias with hv switches
rect("ThickGateOx", 14.3, YN - 0.52, 20.9, YP + 2.7)
bias_n, bias_n_gate = mos("nmosHV", 1, 0.45, 1, 15.0, YN, True, pad=0.2)
slave_n, slave_n_gate = mos("nmosHV", 1, 0.45, 1, 17.0, YN, True, pad=0.2)
bias_p, bias_p_gate = mos("pmosHV", 4, 0.45, 2, 15.0, YP, False, pad=0.2)
slave_p, slave_p_gate = mos("pmosHV", 4, 0.45, 2, 18.0, YP, False, pad=0.2)
for strip in (bias_n[0], slave_n[0]):
    rect("M1", strip - 0.08, LOGIC_VSS, strip + 0.08, YN)
rect("M1", bias_n_gate[0] - 0.15, bias_n_gate[1], bias_n_gate[0] + 0.15, bias_p_gate[1])
stack(bias_n_gate[0], ENB_Y, "M1", "M3")
hwire("M3", en_n[1], bias_n_gate[0], ENB_Y)
rect("M1", slave_n_gate[0] - 0.15, slave_n_gate[1], slave_n_gate[0] + 0.15, slave_p_gate[1])
rect("M1", slave_n_gate[0] - 0.15, slave_p_gate[1] - 0.15, slave_p_gate[0], slave_p_gate[1] + 0.15)
stack(slave_n_gate[0], RUNB_Y, "M1", "M3")
hwire("M3", run_p[1], slave_n_gate[0], RUNB_Y)

# join vbt: bias nmos drain, bias pmos middle, slave pmos outer strips
rect("M1", bias_n[1] - 0.08, YN + 1, bias_n[1] + 0.08, YP)
for strip in (bias_p[1], slave_p[0], slave_p[2]):
    strip_via(strip, -19.2)
hwire("M2", bias_p[1], 24.3, -19.2)
cut("V2", 24.3, -19.2)

# bring vb_cml in from the right edge
for strip in (bias_p[0], bias_p[2]):
    strip_via(strip, -17.95)
hwire("M2", bias_p[0], RIGHT - 0.145, -17.95)

# join vbs: slave nmos drain and slave pmos middle
strip_via(slave_n[1], -21.8)
strip_via(slave_p[1], -18.6)
hwire("M2", slave_n[1], 20.5, -21.8)
hwire("M2", slave_p[1], 20.5, -18.6)
cut("V2", 20.5, -21.8)
cut("V2", 20.5, -18.6)
vwire("M3", 20.5, -21.8, VBS_Y)
cut("V3", 20.5, VBS_Y)

# pull outn in reset
rrs_top = 31.5
resistor("rppd", 1, 6, -15.0, round(rrs_top - 6.56, 3))
stack(-15.0, rrs_top, "M1", "M2")
hwire("M2", -15.0, -11.65, rrs_top)
cut("V2", -11.65, rrs_top)
rr_y = round(rrs_top - 6.56, 3)
reset, reset_gate = mos("nmosHV", 10, 0.45, 4, -20.0, 20.0, True, pad=0.2)
for strip in reset[1::2]:
    strip_via(strip, 21.0)
hwire("M2", reset[1], -15.0, 21.0)
vwire("M2", -15.0, 21.0, rr_y)
cut("V1", -15.0, rr_y)
rect("M1", reset[0] - 0.08, 19.2, reset[0] + 0.08, 20.0)
for strip in reset[0::2]:
    rect("M1", strip - 0.08, 19.2, strip + 0.08, 20.0)
rect("M1", -VSS_RAIL - 0.3, 18.9, reset[-1] + 0.08, 19.3)
stack(-VSS_RAIL, 19.1, "M1", "M4")
vwire("M3", -24.5, RST_Y, reset_gate[1])
hwire("M3", -24.5, reset_gate[0], reset_gate[1])
stack(reset_gate[0], reset_gate[1], "M1", "M3")

# label the ports
label("M5", "inp", -17.8, BOTTOM + 1)
label("M5", "inn", 17.8, BOTTOM + 1)
label("M3", "outn", -11.65, 39.9)
label("M3", "outp", 11.65, 39.9)
label("M2", "en", en_gate[0], BOTTOM + 0.3)
label("M2", "run", run_gate[0], BOTTOM + 0.3)
label("M2", "vb_cml", RIGHT - 0.3, -17.95)
label("M1", "vdd", RIGHT - 0.3, VDD_Y)
label("M1", "vcc", 0, VCC_Y)
label("M1", "vss", 0, VSS_Y)


# write the GDS
drawing.write(started)
