# ring -- layout of the Jinvo core (cells/ring.spice: ring, ring_core, delay_cell, cap_bank) from the
# kit's PCells (library SG13_dev), with every wire a rectangle at coordinates computed here.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ring.py -rd out=build/layout/ring.gds
#
# Floorplan (design review RV-12; "the core" below): the four cells in a 2 x 2 block about a channel,
# every link one cell long: c1 (turned over) and c3 in the upper row, c2 and c4 (a half turn round) in the
# lower, all stubs to the channel, all vdd rails out. Bottom to top: a strip of four banks (p2 n2 p4 n4),
# the lower row, the channel (eight equal Metal3 node tracks between two vss tracks), the upper row, a
# strip of four banks turned over (p1 n1 n3 p3); each bank straight over or under its node's driver. On
# the left: vctl, biasn, vdd and vss down the side, the five bit lines, the enable inverter, vctl's MIM.
# Every node has one stub from each row (its driver's drain stub and its reader's gate stub), a track of
# the same length over them, the same Metal4 stub up to its bank and the same hold under its driver, so
# the nodes are alike by construction; the crossing of c4 back into c1 is only which of c1's gate stubs
# the p4 and n4 tracks take. The eight node pins are on the tracks; equal routes to the phases block are
# left to that block's drawing.
# Layers: in a cell, horizontal wires on Metal1/Metal2, the node stubs vertical on Metal3, vctl on Metal3,
# the bank stubs on Metal4; in the channel, tracks horizontal on Metal3 and stubs vertical on Metal2; vss
# on Metal1 with Metal4 straps, vdd on Metal1/Metal2 rails and a Metal5 vertical, the MIMs on
# Metal5/TopMetal1. The held current (README, "Current paths") runs inside c1 on paths drawn for it.
try:
    import pya as db            # inside klayout -zz -r
except ImportError:
    import klayout.db as db     # stand-alone module

LAY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
       'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
       'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
       'TopMetal1': (126, 0)}
PIN = {'Metal1': (8, 2), 'Metal2': (10, 2), 'Metal3': (30, 2), 'Metal4': (50, 2), 'Metal5': (67, 2),
       'TopMetal1': (126, 2)}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
CUTS = ['Via1', 'Via2', 'Via3', 'Via4']

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
_pc = {}


def pcell(name, **p):
    """One kit PCell per parameter set, made once (IHP's PCells one at a time)."""
    key = (name, tuple(sorted(p.items())))
    if key not in _pc:
        _pc[key] = ly.create_cell(name, 'SG13_dev', {k: v for k, v in p.items()})
    return _pc[key]


def box(c, layer, x1, y1, x2, y2):
    c.shapes(ly.layer(*LAY[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def put(parent, child, x, y, rot=0, mirror=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rot, mirror, x, y)))


def via(c, x, y, lo, hi, pad=0.39):
    """Single-cut via stack centred at (x, y) from metal lo to metal hi, with square pads (>= min area)."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        box(c, METALS[k], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for k in range(i, j):
        box(c, CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact(c, x, y):
    """Contact on a 0.30 um poly bar centred at y: cut at (x, y), Metal1 left to the caller."""
    box(c, 'Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(c, layer, text, x, y, w=0.3):
    """A port: pin shape and text on the metal's pin purpose, over drawn metal at (x, y)."""
    c.shapes(ly.layer(*PIN[layer])).insert(db.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2))
    c.shapes(ly.layer(*PIN[layer])).insert(db.DText(text, db.DTrans(x, y)))


# ---------------------------------------------------------------- delay cell (cells/delay_cell.spice)
# One cell, placed four times, with its two hold devices (cells/ring.spice's hold-down and a copy) drawn
# in it. Local x = 0 at its centre, y = 0 at the lower edge of its vss rail (the channel side).
# Bottom to top: the two holds under the vss rail; the vss rail on a ptap row; the tail xm3 (22 fingers,
# one PCell, gates on a poly bar below, biasn on Metal2); the tail node (Metal1 strap); the pair's gate
# straps; the input pair; its drain straps; the loads; the vdd rail. A ptap column at each side runs
# beside tail, pair and rppd.
# Input pair: xm1 (A) and xm2 (B) each as two 20 um / 4-finger halves, interdigitated A B A B, sources on
# their own strap just below the fingers, taken down to the tail at both ends of the pair. B is A moved
# one half to the right, with the same pads and its straps one level further from the devices, so outp's
# wiring is outn's mirrored, and inn's is inp's moved: every node sees the same, whichever gates it drives.
# Held and running currents (README, "Current paths"; the process specification's "Maximum Current
# Densities": Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a via cut): while en is low the hold on
# c1's outn sinks that load's current (0.9 mA at fast: rppd about 0.7, PMOS about 0.2), and every cell
# carries its tail current on one side as DC. So the paths are drawn for it on both sides of every cell
# alike: the rppd's lower head down a riser its own width, six cuts of each via into the node's head pad
# and a 0.9 um Metal3 stub straight down to the hold's resistor; the PMOS's drain strip with a Via1 every
# micron to a Metal2 strip (its sources carry a finger each, on Metal1); the drain straps 0.45 um; the
# pair's risers 0.5 um; the tail node's strap down to the tail on five links; the hold's switch with its
# sources out at both ends, so that no strip of it carries more than Metal1 takes.
YT, YP, YM = 1.9, 6.35, 13.45        # tail, pair and loads (pmos and rppd) lower active edges
HX = [-5.67 + 3.0 * i for i in range(4)]          # pair halves' left edges: A B A B, 0.66 um apart
# Rails (README's current-path table): vdd Metal1 2.0 um with Metal2 2.0 um over it, Via1 cuts every
# 0.6 um in two rows; vss Metal1 1.3 um with a Metal4 strap 2.0 um over it, joined by Metal1-Metal4
# stacks wherever no node stub runs.
VSS_Y = (-0.6, 0.7)                               # cell's vss rail (Metal1) over the ptap row
VDD_Y = (YM + 10.3, YM + 12.3)                    # vdd rail (Metal1, Metal2 over it), joins the rppd heads
VSS_M4 = (-0.7, 1.3)                              # the vss rail's Metal4 strap
VSS_VIA_Y = 0.05                                  # its stacks' centre line
RAIL_CUT_X = [round(-12.2 + 0.6 * i, 2) for i in range(41)]    # vdd rail Via1 columns
BIASN_Y = YT - 0.6                                # biasn line (Metal2), the whole row
VCTL_Y = YM + 5.8                                 # vctl line (Metal3), the whole row
GATE_Y = {'A': YP - 0.95, 'B': YP - 1.75}         # pair gate straps (Metal2), 0.5 um apart
DRAIN_Y = {'A': 11.975, 'B': 13.1}                # pair drain straps (Metal2, 0.45 um), 0.675 um apart
STRAP_W = 0.45
STUB_X = {'inp': -4.5, 'inn': -1.5, 'outn': -8.2, 'outp': 8.2}   # node stubs down to the channel
UP_X = {'outn': -6.2, 'outp': 6.2}                # output stubs up to the bank (Metal4)
HOLD_X0 = -10.6                                   # hold switch on outn: active -10.6 .. -6.22 (outp's mirrored)
HOLD_Y0 = -1.7                                    # its active's lower edge (0.5 um fingers)
RH_X, RH_Y = -8.48, -4.86                         # hold resistor (turned): node head at -8.35 .. -8.05
EXIT_Y = -5.4                                     # where the four node stubs leave the cell (Metal2)
CELL_W, CELL_H = 25.0, VDD_Y[1]
ROW_SPAN = (-12.5, 12.5)        # the rails run through the whole cell width


def vss_stack_x():
    """x of the cell's vss stacks: every 1 um across the cell, none closer than 1 um to a node stub."""
    return [x for x in range(-12, 13) if all(abs(x - u) >= 1.0 for u in STUB_X.values())]


def cuts(c, layer, xs, ys):
    for x in xs:
        for y in ys:
            box(c, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strip_vias(c, x, y_lo, y_hi, metal2_w=0.4):
    """A PCell Metal1 strip at x: a Via1 every micron from y_lo to y_hi (0.29 um Metal1 pads), and a
    Metal2 strip over it; returns nothing (the caller carries the Metal2 on)."""
    y = y_lo
    while y <= y_hi + 1e-6:
        box(c, 'Metal1', x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        cuts(c, 'Via1', [x], [y])
        y += 1.0
    box(c, 'Metal2', x - metal2_w / 2, y_lo - 0.2, x + metal2_w / 2, y_hi + 0.2)


HOLD_W, HOLD_NG, HOLD_FW = '4u', 8, 0.5           # the hold's switch: 8 fingers of 0.5 um
HOLD_AW = round(HOLD_NG * 0.51 + 0.3, 3)          # active width: 4.38 um
RH_L = 3.0                                        # hold resistor: rppd 2 x 3 um


def hold_device(c, s):
    """The hold on side s (-1: outn, +1: outp), mirrored between the sides (cells/ring.spice): the node's
    stub lands on the resistor's head (rppd 2 x 3 um, turned a quarter, under the switch), whose other
    head goes up on a 0.6 um Metal2 leg to the switch's drain plate (0.9 um); the switch (nmos 4 um in 8
    fingers) has its sources up to the vss rail and down to a Metal1 bar tied to the rail at both ends,
    so that a strip carries at most one finger's current (0.11 mA at 0.9 mA held) at either end; gate
    pad at the outer end (tied to the bar, or to enb on c1's outn, by the top level)."""
    m = -1 if s > 0 else 1                        # x of side s is m * (x of the outn side)

    def bx(layer, x1, y1, x2, y2):
        box(c, layer, m * x1, y1, m * x2, y2)
    x0, y0, aw = HOLD_X0, HOLD_Y0, HOLD_AW
    put(c, pcell('nmos', w=HOLD_W, l='0.13u', ng=HOLD_NG), x0 if s < 0 else -x0 - aw, y0)
    for k in range(HOLD_NG + 1):
        xs = x0 + 0.15 + 0.51 * k
        if k % 2 == 0:      # source: up to the rail, down to the bar, 0.3 um outside the active
            bx('Metal1', xs - 0.15, y0 + HOLD_FW, xs + 0.15, VSS_Y[0] + 0.1)
            bx('Metal1', xs - 0.15, y0 - 1.0, xs + 0.15, y0)
        else:               # drain: one cut at its middle
            bx('Metal1', xs - 0.145, y0, xs + 0.145, y0 + HOLD_FW)
            cuts(c, 'Via1', [m * xs], [y0 + 0.25])
    bx('Metal1', x0 - 1.3, y0 - 1.0, x0 + aw + 0.7, y0 - 0.7)                # source bar, tied to
    bx('Metal1', x0 - 1.3, y0 - 1.0, x0 - 0.8, VSS_Y[0] + 0.1)              # the rail at both
    bx('Metal1', x0 + aw + 0.2, y0 - 1.0, x0 + aw + 0.7, VSS_Y[0] + 0.1)    # ends (0.5 um)
    bx('Metal2', x0 - 1.46, y0 + 0.1, x0 + aw - 0.35, y0 + 1.0)             # drain plate
    bx('Metal2', x0 - 1.46, RH_Y + 0.02, x0 - 0.86, y0 + 1.0)               # down to the resistor
    bx('GatPoly', x0 - 0.55, y0 - 0.48, x0 + aw + 0.55, y0 - 0.18)          # gate bar
    gate_contact(c, m * (x0 - 0.33), y0 - 0.33)
    bx('Metal1', x0 - 0.48, y0 - 0.48, x0 - 0.18, y0 - 0.18)
    # the resistor: its PCell turned a quarter (heads at RH_X + 0.13 .. 0.43 and RH_X - 3.43 .. -3.13)
    put(c, pcell('rppd', w='2u', l='%gu' % RH_L), m * RH_X, RH_Y, 1, s > 0)
    ys = [RH_Y + 0.35 + 0.43 * i for i in range(4)]
    cuts(c, 'Via1', [m * (RH_X - RH_L - 0.28)], ys)    # its far head: four Via1 to the leg
    xa = RH_X + 0.28                                   # its node head: four Via1, eight Via2 to the stub
    bx('Metal2', xa - 0.45, RH_Y + 0.02, xa + 0.45, RH_Y + 1.98)
    cuts(c, 'Via1', [m * xa], ys)
    cuts(c, 'Via2', [m * (xa - 0.225), m * (xa + 0.225)], ys)


def hold_gate(s):
    """The gate pad's centre of the hold on side s, in cell coordinates."""
    return ((HOLD_X0 - 0.33) * (-1 if s > 0 else 1), HOLD_Y0 - 0.33)


def hold_tie():
    """The Metal1 that ties a hold's gate pad to its source bar (every hold but c1's outn); placed with
    the cell's own transformation, one for each side."""
    t = {}
    for s, name in ((-1, 'jv_hold_tie_n'), (1, 'jv_hold_tie_p')):
        c = ly.create_cell(name)
        xg, yg = hold_gate(s)
        box(c, 'Metal1', xg - 0.15, HOLD_Y0 - 0.75, xg + 0.15, yg)
        t[s] = c
    return t


def delay_cell():
    c = ly.create_cell('jv_delay_cell')
    # vss: ptap row under the tail, and a ptap column at each side (beside tail, pair and rppd)
    put(c, pcell('ptap1', w='20u', l='0.4u'), -10.0, 0.2)
    box(c, 'Metal1', ROW_SPAN[0], VSS_Y[0], ROW_SPAN[1], VSS_Y[1])
    for s in (-1, 1):
        x = s * 11.1
        put(c, pcell('ptap1', w='0.5u', l='21u'), x - 0.25, 1.0)
        box(c, 'Metal1', x - 0.3, VSS_Y[0], x + 0.3, VDD_Y[0] - 0.4)

    # tail: w = 35.2 um, l = 0.5 um, 22 fingers; strips j = 0..22 at 0.88 um pitch, even = vss, odd = tail
    tx = -9.83
    put(c, pcell('nmos', w='35.2u', l='0.5u', ng=22), tx, YT)
    box(c, 'GatPoly', tx + 0.34, YT - 0.48, tx + 19.32, YT - 0.18)
    for j in range(23):
        xs = tx + 0.07 + 0.88 * j
        if j % 2 == 0:      # source to the vss rail, across the gate bar
            box(c, 'Metal1', xs, VSS_Y[1] - 0.1, xs + 0.16, YT + 0.1)
        else:               # drain up to the tail strap; gate contact below it
            box(c, 'Metal1', xs, YT + 1.5, xs + 0.16, 3.9)
            xm = xs + 0.08
            gate_contact(c, xm, YT - 0.33)
            box(c, 'Metal1', xm - 0.115, YT - 0.78, xm + 0.115, YT - 0.20)
            box(c, 'Via1', xm - 0.095, BIASN_Y - 0.095, xm + 0.095, BIASN_Y + 0.095)
    box(c, 'Metal1', tx + 0.9, 3.75, tx + 18.76, 4.15)          # tail strap

    # input pair, A B A B
    for i, x0 in enumerate(HX):
        n = 'AB'[i % 2]
        put(c, pcell('nmos', w='20u', l='0.13u', ng=4), x0, YP)
        # gates: fingers carried under the tail strap to a poly bar below it, so that no source
        # strip runs beside the gate pads (the inputs see no tail there)
        for xg in (0.34, 0.85, 1.36, 1.87):
            box(c, 'GatPoly', x0 + xg, YP - 0.75, x0 + xg + 0.13, YP - 0.18)
        box(c, 'GatPoly', x0 + 0.34, YP - 1.05, x0 + 2.0, YP - 0.75)
        for xs in (0.07, 1.09, 2.11):                           # sources down to the pair's strap
            box(c, 'Metal1', x0 + xs, YP - 0.55, x0 + xs + 0.16, YP + 0.1)
        for xd in (0.66, 1.68):
            xm = x0 + xd
            gate_contact(c, xm, YP - 0.9)                       # gate pads: same shape for A and B
            box(c, 'Metal1', xm - 0.115, YP - 1.95, xm + 0.115, YP - 0.77)
            box(c, 'Via1', xm - 0.095, GATE_Y[n] - 0.095, xm + 0.095, GATE_Y[n] + 0.095)
            box(c, 'Metal1', xm - 0.08, YP + 4.9, xm + 0.08, YP + 5.55)   # drains up to the half's bar
        box(c, 'Metal1', x0 + 0.58, YP + 5.25, x0 + 1.76, YP + 5.55)      # the half's drain bar
        xr = x0 + 1.17                                          # riser (0.5 um: 0.31 mA held)
        box(c, 'Metal1', xr - 0.25, YP + 5.25, xr + 0.25, DRAIN_Y[n] + 0.15)
        cuts(c, 'Via1', [xr], [DRAIN_Y[n]])
    # tail node: the pair's source strap, down to the tail's strap at both ends of the pair (0.5 um)
    # and in the three gaps between halves (0.3 um), so that no length of it carries a third of the tail
    box(c, 'Metal1', HX[0] - 0.75, YP - 0.55, HX[3] + 3.09, YP - 0.25)
    for x in (HX[0] - 0.75, HX[3] + 2.59):
        box(c, 'Metal1', x, 3.75, x + 0.5, YP - 0.25)
    for x0 in HX[:3]:
        box(c, 'Metal1', x0 + 2.52, 3.75, x0 + 2.82, YP - 0.25)
    # straps: A over halves 0 and 2, B over 1 and 3 (A moved by one half); drains reach the node heads
    box(c, 'Metal2', HX[0] + 0.51, GATE_Y['A'] - 0.15, HX[2] + 1.83, GATE_Y['A'] + 0.15)
    box(c, 'Metal2', HX[1] + 0.51, GATE_Y['B'] - 0.15, HX[3] + 1.83, GATE_Y['B'] + 0.15)
    h = STRAP_W / 2
    box(c, 'Metal2', -9.3, DRAIN_Y['A'] - h, HX[2] + 1.47, DRAIN_Y['A'] + h)
    box(c, 'Metal2', HX[1] + 0.87, DRAIN_Y['B'] - h, 9.3, DRAIN_Y['B'] + h)

    # loads: rppd R1 (outn) left, R2 (outp) right; pmos P1 (outn) and P2 (outp) in one n-well with its tie
    for s, n in ((-1, 'A'), (1, 'B')):
        xr = s * 8.5
        put(c, pcell('rppd', w='2u', l='10u'), xr - 1.0, YM)
        box(c, 'Metal1', xr - 0.98, DRAIN_Y['A'] - h, xr + 0.98, YM - 0.13)        # lower head, full width
        box(c, 'Metal1', xr - 0.98, YM + 10.2, xr + 0.98, VDD_Y[1])                # upper head to vdd
        # the node's head: a Metal2 pad over both straps' levels, six Via1 from the riser, six Via2
        # to the stub (Metal3, 0.9 um) down to the hold
        xh = STUB_X['outn' if s < 0 else 'outp']
        box(c, 'Metal2', min(s * 9.3, s * 7.6), 11.75, max(s * 9.3, s * 7.6), 13.325)
        cuts(c, 'Via1', [xr - 0.3 * s, xr + 0.15 * s], [11.95, 12.5, 13.05])
        cuts(c, 'Via2', [xh - 0.225, xh + 0.225], [11.95, 12.5, 13.05])
        box(c, 'Metal3', xh - 0.45, RH_Y + 0.02, xh + 0.45, 13.325)            # down to the hold
        hold_device(c, s)
        # pmos: its drain strip (both fingers' current) on a Metal2 strip, a Via1 every micron; each
        # source strip carries one finger's and goes up to the vdd rail on Metal1
        xd = s * 2.4
        x0 = xd - 1.03
        put(c, pcell('pmos', w='10u', l='0.5u', ng=2), x0, YM)
        strip_vias(c, xd, YM + 0.5, YM + 4.5, 0.3)
        box(c, 'Metal2', xd - 0.15, DRAIN_Y[n], xd + 0.15, YM + 0.5)            # drain down to its strap
        box(c, 'Metal1', xd - 0.115, DRAIN_Y[n] - 0.2, xd + 0.115, YM + 0.1)
        cuts(c, 'Via1', [xd], [DRAIN_Y[n]])
        for xs in (0.07, 1.83):                                 # sources up to the vdd rail
            box(c, 'Metal1', x0 + xs, YM + 4.9, x0 + xs + 0.16, VDD_Y[1])
        box(c, 'GatPoly', x0 + 0.34, YM + 5.18, x0 + 1.72, YM + 5.48)            # gate bar on top
        gate_contact(c, xd, YM + 5.33)
        box(c, 'Metal1', xd - 0.115, YM + 5.2, xd + 0.115, VCTL_Y + 0.2)
        via(c, xd, VCTL_Y, 'Metal1', 'Metal3')
        # the output's stub up to its bank (Metal4, to the cell's top edge; the top level carries it on)
        xu = UP_X['outn' if s < 0 else 'outp']
        via(c, xu, DRAIN_Y[n], 'Metal2', 'Metal4')
        box(c, 'Metal4', xu - 0.15, DRAIN_Y[n], xu + 0.15, CELL_H)
    put(c, pcell('ntap1', w='1u', l='1u'), -0.5, YM + 1.5)
    box(c, 'Metal1', -0.3, YM + 1.6, 0.3, VDD_Y[1])
    box(c, 'NWell', -3.85, YM - 0.4, 3.85, YM + 5.7)
    box(c, 'Metal1', ROW_SPAN[0], VDD_Y[0], ROW_SPAN[1], VDD_Y[1])                # vdd rail
    box(c, 'Metal2', ROW_SPAN[0], VDD_Y[0], ROW_SPAN[1], VDD_Y[1])
    for x in RAIL_CUT_X:
        for y in (VDD_Y[0] + 0.6, VDD_Y[1] - 0.6):
            box(c, 'Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # vss strap: Metal4 over the rail, a stack every 1 um except closer than 1 um to a node stub
    box(c, 'Metal4', ROW_SPAN[0], VSS_M4[0], ROW_SPAN[1], VSS_M4[1])
    for x in vss_stack_x():
        via(c, x, VSS_VIA_Y, 'Metal1', 'Metal4')
    box(c, 'Metal2', ROW_SPAN[0], BIASN_Y - 0.15, ROW_SPAN[1], BIASN_Y + 0.15)      # biasn line
    box(c, 'Metal3', ROW_SPAN[0], VCTL_Y - 0.15, ROW_SPAN[1], VCTL_Y + 0.15)        # vctl line

    # input stubs, Metal3, from their strap down past the holds; all four leave on Metal2
    for k, yk in (('inp', GATE_Y['A']), ('inn', GATE_Y['B'])):
        x = STUB_X[k]
        box(c, 'Metal3', x - 0.15, EXIT_Y, x + 0.15, yk + 0.15)
        cuts(c, 'Via2', [x], [yk])
        via(c, x, EXIT_Y + 0.2, 'Metal2', 'Metal3')
        box(c, 'Metal2', x - 0.15, EXIT_Y, x + 0.15, EXIT_Y + 0.2)
    for k in ('outn', 'outp'):
        x = STUB_X[k]
        box(c, 'Metal2', x - 0.15, EXIT_Y, x + 0.15, RH_Y + 0.1)
    return c


# ---------------------------------------------------------------- the eight banks (cells/cap_bank.spice)
# Drawn in two strips of four, one over the upper cell row and one under the lower, each bank over or
# under the cell that drives its node.
#
# A bank (cell jv_bank, placed eight times, four to a strip) stacks its
# 31 units two abreast, one bit to a group of rows: b4 rows 0-7, b3 8-11, b2 12-13, b1 14, b0 15 (one
# unit); the fixed MIM above them and the node's landing pad above that, on the top edge.
# A unit (cell jv_bank_unit) is a 2 x 2 um cap_cmim over its own switch (sg13_lv_nmos w=0.5u l=0.13u): the
# drain goes up a Metal1-Metal5 via stack to the MIM's bottom plate, the source down to the row's Metal1
# vss rail, a ptap1 beside it, the gate up to the row's Metal2 gate line.
# Why it is drawn so (Magic's extraction, which the ring is simulated with):
# - units of one bit share one Metal5 plate, so LVS merges them into the schematic's m = 2^k; the plates
#   of different bits are 1.5 um apart, since Metal5 couples 53 aF/um / (space + 0.02 um) side to side
#   and a coupling between two bits' plates breaks the binary weights (at 0.3 um it moved steps by 40%);
# - the node is one TopMetal1 sheet over the top plates (TopMetal1 needs 1.64 um width and space, more
#   than the 0.96 um between top plates); two abreast it is 3.86 um wide and 8.6 um from the next bank's,
#   past Magic's 8 um side halo, so the nodes do not couple (TopMetal1 side to side is 162 aF/um / (space
#   + 0.34 um): 1.6 fF between 4-abreast banks, 5.9 fF to grounded TopMetal1 shields between them);
# - a Metal5 vss fence between banks and at both ends gives every bank's plates the same surroundings.
# Shared, the whole strip wide: one Metal2 track a bit (its group's first row line) and a Metal1 vss rail
# under each row; in each bank a Metal2 spine joins a group's other row lines to its track.
# Everything but the fixed MIM is at fixed coordinates: fixed_um (1.6 to 5.0) moves nothing else.
P = 12.45                       # bank pitch: four banks and the last fence in 50.1 um, two cells' width
FENCE = 0.3                     # Metal5 vss fence (and Metal1 vss spine under it) at each bank's left
X0 = 3.8                        # column 0's left edge: plates 3.2 um from either fence
COLS = [X0, X0 + 2.6]           # unit pitch 2.6 um: MIM 2.0 + MIM.b 0.6; one bit's plates overlap
GROUPS = [(4, 8), (3, 4), (2, 2), (1, 1), (0, 1)]      # (bit, rows), bottom to top
RAIL_W, UNIT_GATE_Y = 0.2, 1.725     # row's vss rail 0..0.2 above its base; gate line centre (0.3 wide)
ROWS, ROW_BIT, FIRST = [], [], set()
_y = 0.3
for _b, _n in GROUPS:
    FIRST.add(len(ROWS))
    for _ in range(_n):
        ROWS.append(round(_y, 3)); ROW_BIT.append(_b); _y += 2.6
    _y += 2.1                   # 1.5 um between two groups' plates (each 0.3 past its rows)
FIX_Y = round(_y + 0.6, 3)      # fixed MIM's lower edge: its plate 1.8 um above b0's
FIX_MAX = 5.0                   # room kept for the fixed MIM to grow to 5 um
SL, SR = X0 + 0.67, X0 + 4.53   # node sheet's sides: the top plates' outer edges
PAD_X, PAD_Y = (SL + SR) / 2, FIX_Y + FIX_MAX + 1.21   # node via stack: Metal5 0.3 um above the plate
H = round(PAD_Y + 0.82, 3)      # strip height: the pad stack's TopMetal1


def stack(cell, vs, x, y):
    """Via stack at (x, y); its 0.29 x 0.2 um Metal2-4 pads grown to 0.29 x 0.52 (Mn.d, 0.144 um2)."""
    put(cell, vs, x, y)
    for lay in ('Metal2', 'Metal3', 'Metal4'):
        box(cell, lay, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def bank_unit(pc):
    """One unit, lower-left at its row's base."""
    u = ly.create_cell('jv_bank_unit')
    put(u, pc['mim'], 0.3, 0.3)            # MIM 0.3..2.3; its Metal5 plate -0.3..2.9
    put(u, pc['ptap'], 0.15, 0.0)          # substrate tie; its Metal1 joins the row's rail
    put(u, pc['nmos'], 1.2, 0.9)           # Activ 1.2..2.01 x 0.9..1.4; source left, drain right
    box(u, 'Metal1', 1.27, 0.0, 1.43, 0.91)        # source to the vss rail
    stack(u, pc['vs15'], 1.86, 1.1)                # drain up to the bottom plate
    # gate: poly pad 0.175 above Activ (Gat.d), contact 0.245 (Cnt.e), Metal1 0.18 from source/drain
    box(u, 'GatPoly', 1.455, 1.575, 1.755, 1.875)
    box(u, 'Cont', 1.525, 1.645, 1.685, 1.805)
    box(u, 'Metal1', 1.46, 1.58, 1.75, 1.9)        # M1.d: area >= 0.09 um2
    box(u, 'Via1', 1.51, UNIT_GATE_Y - 0.095, 1.70, UNIT_GATE_Y + 0.095)
    return u


def bank_fence(pc, rails):
    """Metal5 vss fence over a Metal1 vss spine, tied together on every fourth rail."""
    f = ly.create_cell('jv_bank_fence')
    box(f, 'Metal5', 0.0, 0.0, FENCE, H)
    box(f, 'Metal1', 0.0, rails[0] - RAIL_W / 2, FENCE, rails[-1] + RAIL_W / 2)
    for y in rails[::4] + rails[-1:]:
        stack(f, pc['vs15'], FENCE / 2, y)
    return f


def bank_strip(nb, fixed_um):
    """A strip of nb banks (cell jv_bank_strip, lower-left corner at 0, 0); returns it and its contract
    (node pads, bit lines and vss rails in its own coordinates)."""
    top = ly.create_cell('jv_bank_strip')
    x0 = y0 = 0.0
    assert 1.6 <= fixed_um <= FIX_MAX, 'fixed_um outside the room kept for it'
    vs = lambda b, t: pcell('via_stack', b_layer=b, t_layer=t, vn_columns=1, vn_rows=1)
    pc = {'mim': pcell('cmim', w='2u', l='2u'), 'fix': pcell('cmim', w='%gu' % fixed_um, l='%gu' % fixed_um),
          'nmos': pcell('nmos', w='0.5u', l='0.13u', ng=1), 'ptap': pcell('ptap1'),
          'vs15': vs('Metal1', 'Metal5'), 'vs3t': vs('Metal3', 'TopMetal1')}
    unit = bank_unit(pc)
    rails = [ry + RAIL_W / 2 for ry in ROWS] + [FIX_Y - 0.45]

    bank = ly.create_cell('jv_bank')
    for r, ry in enumerate(ROWS):
        for c in ([0] if ROW_BIT[r] == 0 else [0, 1]):
            put(bank, unit, COLS[c], ry)
        if r not in FIRST:      # a gate line of its own, from the group's spine to column 1
            box(bank, 'Metal2', X0 - 0.9, ry + UNIT_GATE_Y - 0.15, COLS[1] + 1.9, ry + UNIT_GATE_Y + 0.15)
    for r in FIRST:             # Metal2 spine over a group's row lines (its first row's is the track)
        last = max(i for i, b in enumerate(ROW_BIT) if b == ROW_BIT[r])
        if last > r:
            box(bank, 'Metal2', X0 - 0.9, ROWS[r] + UNIT_GATE_Y - 0.15, X0 - 0.6, ROWS[last] + UNIT_GATE_Y + 0.15)
    # fixed MIM: top plate on the node, Metal5 plate down a via stack to its own vss rail
    put(bank, pc['fix'], SL + 0.02, FIX_Y)            # the 5 um PCell's top plate is 20 nm past its MIM
    stack(bank, pc['vs15'], SL + 0.5, FIX_Y - 0.45)
    # node: TopMetal1 sheet over the top plates into the fixed MIM, a bar up to the Metal3 pad's stack
    box(bank, 'TopMetal1', SL, ROWS[0] + 0.67, SR, FIX_Y + 1.0)
    box(bank, 'TopMetal1', PAD_X - 0.82, FIX_Y + 1.0, PAD_X + 0.82, H)
    put(bank, pc['vs3t'], PAD_X, PAD_Y)
    box(bank, 'Metal4', PAD_X - 0.31, PAD_Y - 0.31, PAD_X + 0.31, PAD_Y + 0.31)
    box(bank, 'Metal3', PAD_X - 0.4, PAD_Y - 0.12, PAD_X + 0.4, H)

    fence = bank_fence(pc, rails)
    for i in range(nb):
        put(top, bank, x0 + i * P, y0)
    for i in range(nb + 1):
        put(top, fence, x0 + i * P, y0)
    w = nb * P + FENCE
    # strip-wide tracks: Metal2 bit lines (0.3 um) and Metal1 vss rails (0.2 um)
    bits = {'b%d' % ROW_BIT[r]: (round(y0 + ROWS[r] + UNIT_GATE_Y, 4), 'Metal2', 0.3) for r in sorted(FIRST)}
    vss = [(round(y0 + y, 4), 'Metal1', RAIL_W) for y in rails]
    for y, lay, wd in list(bits.values()) + vss:
        box(top, lay, x0, y - wd / 2, x0 + w, y + wd / 2)
    node = [(round(x0 + i * P + PAD_X, 4), round(y0 + PAD_Y, 4)) for i in range(nb)]   # the pad stacks
    return top, {'w': round(w, 4), 'h': H, 'node': node, 'bits': bits, 'vss': vss}


# ---------------------------------------------------------------- the core
# Floorplan (design review RV-12): the four cells in a 2 x 2 block about a channel, every link one cell
# long. Upper row c1 (left, turned over) and c3; lower row c2 (left) and c4, both rotated by a half turn,
# so that all four cells turn their node stubs to the channel between the rows and their vdd rails out.
# The ring runs c1 (up) -> c2 (down) -> c3 (up) -> c4 (down) -> c1: every node has one stub from the
# upper row and one from the lower, so that its two stubs add up to the channel's height on every node
# (a node's stubs are its driver's drain stub and its reader's gate stub), and every track has the same
# length (the longest span, p2's and n4's), each over its own stubs; the crossing of c4 back into c1 is
# only which of c1's gate stubs the p4 and n4 tracks take. Each node's bank lies over (upper row) or
# under (lower row) its driver, reached by a Metal4 stub straight up from the driver's drain strap.
# The held current (the hold-down's, up to 1.6 mA at fast) runs inside c1 from its outn load down the
# node's 0.9 um stub to the hold under it and into the cell's vss rail, and never on the channel.
# Layers in the channel: tracks horizontal on Metal3 between two vss tracks, stubs vertical on Metal2;
# enb on Metal4. On the left: vss (Metal1 with Metal4 over it), vdd (Metal5), biasn (Metal5) and vctl
# (Metal3) down the side between the rows, the five bit lines (Metal5) between the bank strips, vctl's
# decoupling MIM and the enable inverter.
XL, XR = 0.0, 25.0              # the two cell columns' centres
T_PITCH = 1.5                   # channel: vss track, eight node tracks, vss track (Metal3, 0.3 um wide)
LEVELS = ['p2', 'p1', 'n4', 'n2', 'n1', 'p3', 'p4', 'n3']     # bottom to top: where two stubs share an
                                # x (one from each row), the upper row's node lies on the higher track;
                                # no two complementary nodes side by side (neighbours 45 to 135 deg apart)
X_LO, X_HI = -12.5, 37.5        # the block
X_VCTL, X_BIASN, X_VDD, X_VSS = -13.5, -15.0, -17.5, -21.0    # the verticals on the left
X_BITS = [-24.0, -25.0, -26.0, -27.0, -28.0]                  # b0 .. b4
STRIP_X0 = -12.6                # bank strips: their pads at -6.2 + 12.45 i, over the Metal4 stubs
Y = {}


def trans(cell):
    """Each cell's placement: (rotation, mirror, x, y) and the map from cell to core coordinates."""
    return {'c1': (2, True, XL, Y['top']), 'c3': (0, False, XR, Y['top']),
            'c2': (2, False, XL, Y['bot']), 'c4': (2, False, XR, Y['bot'])}[cell]


def at(cell, x, y):
    rot, mir, xc, yc = trans(cell)
    t = db.DTrans(rot, mir, xc, yc)
    p = t * db.DPoint(x, y)
    return p.x, p.y


def links():
    """Each node's driver (cell, output) and reader (cell, input)."""
    ln = {}
    for k in range(1, 5):
        d, r = 'c%d' % k, 'c%d' % (k % 4 + 1)
        cross = k == 4              # c4 crossed back into c1: p4 drives c1's inn, n4 its inp
        ln['p%d' % k] = ((d, 'outp'), (r, 'inn' if cross else 'inp'))
        ln['n%d' % k] = ((d, 'outn'), (r, 'inp' if cross else 'inn'))
    return ln


def via_array(c, x1, y1, x2, y2, lo, hi):
    """Metal lo to hi over the rectangle, every via level a grid of cuts 0.5 um apart (V*.b1)."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        box(c, METALS[k], x1, y1, x2, y2)
    nx, ny = int((x2 - x1 - 0.3) / 0.5) + 1, int((y2 - y1 - 0.3) / 0.5) + 1
    xs = [x1 + 0.15 + 0.095 + 0.5 * a for a in range(nx) if x1 + 0.15 + 0.19 + 0.5 * a <= x2 - 0.15]
    ys = [y1 + 0.15 + 0.095 + 0.5 * b for b in range(ny) if y1 + 0.15 + 0.19 + 0.5 * b <= y2 - 0.15]
    for k in range(i, j):
        cuts(c, CUTS[k], xs, ys)


def inverter(c, xi, yh, yvss):
    """enb = not en: nmos 0.5 um under pmos 1 um (l 0.13 um), lower-left active corner at (xi, yh), its
    source down to a vss bar at yvss; returns the enb point (Metal2) and the vdd bar (Metal1)."""
    yp = yh + 1.6
    put(c, pcell('nmos', w='0.5u', l='0.13u', ng=1), xi, yh)
    put(c, pcell('pmos', w='1u', l='0.13u', ng=1), xi, yp)
    box(c, 'GatPoly', xi + 0.34, yh + 0.6, xi + 0.47, yp - 0.1)          # the two gates joined
    box(c, 'GatPoly', xi - 0.45, yh + 0.9, xi + 0.47, yh + 1.2)           # poly to the contact
    gate_contact(c, xi - 0.3, yh + 1.05)
    box(c, 'Metal1', xi - 1.1, yh + 0.9, xi - 0.17, yh + 1.2)             # en
    box(c, 'Metal1', xi + 0.07, yvss, xi + 0.23, yh + 0.1)                # nmos source to vss
    box(c, 'Metal1', xi + 0.58, yh + 0.4, xi + 0.74, yp + 0.1)            # drains: enb
    via(c, xi + 0.66, yh + 1.05, 'Metal1', 'Metal2')
    put(c, pcell('ntap1', w='1u', l='1u'), xi + 1.5, yp + 0.1)
    box(c, 'NWell', xi - 0.35, yp - 0.35, xi + 2.75, yp + 1.4)
    yv = yp + 1.4
    box(c, 'Metal1', xi + 0.07, yp + 0.9, xi + 0.23, yv + 0.15)           # pmos source up
    box(c, 'Metal1', xi + 1.58, yp + 1.0, xi + 2.42, yv)                  # ntap up
    box(c, 'Metal1', xi - 0.3, yv - 0.15, xi + 2.9, yv + 0.45)            # vdd bar
    put(c, pcell('ptap1', w='2u', l='0.4u'), xi - 0.6, yvss - 0.1)
    return (xi + 0.66, yh + 1.05), (xi + 1.3, yv + 0.15)


FIXED_UM = 1.6                  # the banks' fixed MIM side (cap_bank's xcf): trimmed to the least, RV-7


def build(out):
    top = ly.create_cell('ring')
    strip, s = bank_strip(4, FIXED_UM)
    H = s['h']
    ch = EXIT_Y                                   # the cells' stubs leave 2.6 um past their vss rail
    Y['bot'] = H + 1.0 + CELL_H                   # lower row: local y = 0 here, rows running down
    Y['vss_lo'] = Y['bot'] - ch + 0.9
    Y['vss_hi'] = Y['vss_lo'] + T_PITCH * (len(LEVELS) + 1)
    Y['top'] = Y['vss_hi'] + 0.9 - ch             # upper row: local y = 0 here, rows running up
    Y['strip'] = Y['top'] + CELL_H + 1.0 + H      # upper strip, turned over: its pad edge at the bottom
    track_y = {n: Y['vss_lo'] + T_PITCH * (j + 1) for j, n in enumerate(LEVELS)}

    cell = delay_cell()
    ties = hold_tie()
    for name in ('c1', 'c2', 'c3', 'c4'):
        rot, mir, xc, yc = trans(name)
        put(top, cell, xc, yc, rot, mir)
        for side in (-1, 1):
            if not (name == 'c1' and side < 0):   # c1's outn hold is the hold-down: its gate is enb
                put(top, ties[side], xc, yc, rot, mir)
    put(top, strip, STRIP_X0, 0.0)
    put(top, strip, STRIP_X0, Y['strip'], 0, True)

    # banks: each node's Metal4 stub from its driver's cell edge to its bank's pad stack
    ln = links()
    pads = {}
    for i, n in enumerate(['p2', 'n2', 'p4', 'n4']):
        pads[n] = (STRIP_X0 + s['node'][i][0], s['node'][i][1])
    for i, n in enumerate(['p1', 'n1', 'n3', 'p3']):
        pads[n] = (STRIP_X0 + s['node'][i][0], Y['strip'] - s['node'][i][1])
    for n, ((d, pin), _) in ln.items():
        xu, ye = at(d, UP_X[pin], CELL_H)
        xp, yp = pads[n]
        assert abs(xu - xp) < 0.2, 'bank pad of %s is not over its stub' % n
        box(top, 'Metal4', min(xu, xp) - 0.15, min(ye, yp), max(xu, xp) + 0.15, max(ye, yp))

    # channel: equal tracks, each over its own two stubs
    ends = {n: [at(c, STUB_X[p], EXIT_Y) for c, p in ln[n]] for n in ln}
    L = max(abs(a[0] - b[0]) for a, b in ends.values()) + 0.6
    for n, pts in ends.items():
        y = track_y[n]
        xs = [p[0] for p in pts]
        x1 = min(max((min(xs) + max(xs) - L) / 2, X_LO), X_HI - L)
        box(top, 'Metal3', x1, y - 0.15, x1 + L, y + 0.15)
        label(top, 'Metal3', n, x1 + 0.3, y)
        for x, ye in pts:
            ye += 0.1 if ye > y else -0.1               # into the cell's own exit
            box(top, 'Metal2', x - 0.15, min(y, ye), x + 0.15, max(y, ye))
            via(top, x, y, 'Metal2', 'Metal3')
    for y in (Y['vss_lo'], Y['vss_hi']):         # vss tracks, tied to the holds' source bars above/below
        box(top, 'Metal3', X_LO - 0.3, y - 0.15, X_HI + 0.3, y + 0.15)
        yb = Y['top'] + HOLD_Y0 - 0.85 if y > Y['vss_lo'] else Y['bot'] - HOLD_Y0 + 0.85
        for x in (-6.6, 6.6, 18.4, 31.6):
            box(top, 'Metal1', x - 0.2, min(y, yb), x + 0.2, max(y, yb))
            via(top, x, y, 'Metal1', 'Metal3')

    # the rows' lines carried left to the verticals
    for row, sg in (('top', 1), ('bot', -1)):
        y0 = Y[row]
        ly_ = lambda v: y0 + sg * v
        box(top, 'Metal1', X_VSS - 1.0, min(ly_(VSS_Y[0]), ly_(VSS_Y[1])), X_LO, max(ly_(VSS_Y[0]), ly_(VSS_Y[1])))
        box(top, 'Metal4', X_VSS - 1.0, min(ly_(VSS_M4[0]), ly_(VSS_M4[1])), X_LO, max(ly_(VSS_M4[0]), ly_(VSS_M4[1])))
        for x in (-18.5, -17.0, -15.5):
            via(top, x, ly_(VSS_VIA_Y), 'Metal1', 'Metal4')
        yv1, yv2 = sorted((ly_(VDD_Y[0]), ly_(VDD_Y[1])))
        box(top, 'Metal1', X_VDD - 1.0, yv1, X_LO, yv2)
        via_array(top, X_VDD - 1.0, yv1, X_VDD + 1.0, yv2, 'Metal2', 'Metal5')
        box(top, 'Metal2', X_VDD - 1.0, yv1, X_LO, yv2)
        for x in [round(X_VDD + 1.4 + 0.6 * i, 2) for i in range(7)]:
            for y in (yv1 + 0.6, yv2 - 0.6):
                cuts(top, 'Via1', [x], [y])
        yb = ly_(BIASN_Y)
        box(top, 'Metal2', X_BIASN - 0.2, yb - 0.15, X_LO, yb + 0.15)
        yj = ly_(BIASN_Y + 1.3)                 # its stack clear of the vss rail's Metal4 strap
        box(top, 'Metal2', X_BIASN - 0.15, min(yb, yj), X_BIASN + 0.15, max(yb, yj))
        via(top, X_BIASN, yj, 'Metal2', 'Metal5')
        yc = ly_(VCTL_Y)
        box(top, 'Metal3', X_VCTL - 0.15, yc - 0.15, X_LO, yc + 0.15)
    # verticals: vss (the whole height, Metal1 and Metal4), vdd, biasn and vctl (between the rows)
    ytop = Y['strip']
    box(top, 'Metal1', X_VSS - 1.0, 0.0, X_VSS + 1.0, ytop)
    box(top, 'Metal4', X_VSS - 1.0, Y['bot'] - CELL_H, X_VSS + 1.0, Y['top'] + CELL_H)
    for row, sg in (('top', 1), ('bot', -1)):
        ya, yb = sorted((Y[row] + sg * VSS_Y[0], Y[row] + sg * VSS_Y[1]))
        via_array(top, X_VSS - 1.0, ya, X_VSS + 1.0, yb, 'Metal1', 'Metal4')
    vdd_lo, vdd_hi = Y['bot'] - VDD_Y[1], Y['top'] + VDD_Y[1]
    box(top, 'Metal5', X_VDD - 1.0, vdd_lo, X_VDD + 1.0, vdd_hi)
    box(top, 'Metal5', X_BIASN - 0.2, Y['bot'] - BIASN_Y - 1.3, X_BIASN + 0.2, Y['top'] + BIASN_Y + 1.3)
    box(top, 'Metal3', X_VCTL - 0.15, Y['bot'] - VCTL_Y, X_VCTL + 0.15, Y['top'] + VCTL_Y)
    # the strips' vss rails to the vss vertical; their bit lines to the bit verticals (Metal5)
    for yy, flip in ((0.0, False), (Y['strip'], True)):
        f = (lambda v: yy - v) if flip else (lambda v: yy + v)
        for y, lay, w in s['vss']:
            box(top, 'Metal1', X_VSS, f(y) - w / 2, STRIP_X0 + 0.3, f(y) + w / 2)
        for b, (y, lay, w) in s['bits'].items():
            k = int(b[1])
            box(top, 'Metal2', X_BITS[k] - 0.2, f(y) - w / 2, STRIP_X0 + 0.3, f(y) + w / 2)
            via(top, X_BITS[k], f(y), 'Metal2', 'Metal5')
    for k, xb in enumerate(X_BITS):
        y_lo = s['bits']['b%d' % k][0]
        box(top, 'Metal5', xb - 0.2, y_lo, xb + 0.2, Y['strip'] - y_lo)
        label(top, 'Metal2', 'b%d' % k, xb - 0.0, y_lo, w=0.2)

    # the enable inverter, left of the channel; enb on Metal4 along the channel to c1's hold-down
    yi = Y['vss_lo'] + 3.0
    (xe, ye), (xv, yv) = inverter(top, X_VSS + 3.2, yi, yi - 0.8)
    box(top, 'Metal1', X_VSS, yi - 1.1, X_VSS + 3.5, yi - 0.8)
    via(top, xv, yv, 'Metal1', 'Metal5')                          # onto the vdd vertical
    xg, yg = at('c1', *hold_gate(-1))
    yr = Y['vss_hi'] + 0.45
    via(top, xe, ye, 'Metal2', 'Metal4')
    box(top, 'Metal4', xe - 0.15, min(ye, yr), xe + 0.15, max(ye, yr))
    box(top, 'Metal4', xe - 0.15, yr - 0.15, xg + 0.15, yr + 0.15)
    box(top, 'Metal4', xg - 0.15, yr, xg + 0.15, yg)
    cuts(top, 'Via1', [xg], [yg])                                   # the gate pad's own Metal1
    via(top, xg, yg, 'Metal2', 'Metal4')

    # vctl's decoupling MIM, left of the bit lines, beside the upper row; its bottom plate on vctl
    ox, oy = X_BITS[-1] - 1.5 - 26.6, Y['top'] + VCTL_Y - 20.0
    put(top, pcell('cmim', w='26u', l='26u'), ox, oy)
    yc = Y['top'] + VCTL_Y
    box(top, 'Metal3', ox + 26.0, yc - 0.25, X_VCTL, yc + 0.25)
    via(top, ox + 26.3, yc, 'Metal3', 'Metal5')
    box(top, 'Metal5', ox + 25.0, yc - 0.25, ox + 26.5, yc + 0.25)
    yt = oy + 25.6 - 0.9                                             # top plate: vdd, by a TopMetal1
    box(top, 'TopMetal1', ox + 24.0, yt - 0.9, X_VDD + 0.9, yt + 0.9)  # strap to the vdd vertical
    box(top, 'TopVia1', X_VDD - 0.21, yt - 0.21, X_VDD + 0.21, yt + 0.21)

    # ports
    label(top, 'Metal1', 'vss', X_VSS, Y['vss_lo'] - 2.0)
    label(top, 'Metal5', 'vdd', X_VDD, Y['vss_lo'] + 6.0)
    label(top, 'Metal5', 'biasn', X_BIASN, Y['vss_lo'] + 6.0, w=0.3)
    label(top, 'Metal3', 'vctl', X_VCTL, Y['vss_lo'] + 6.0)
    label(top, 'Metal1', 'en', X_VSS + 3.2 - 0.9, yi + 1.05, w=0.2)
    ly.write(out)


if __name__ == '__main__' or 'out' in globals():
    build(globals().get('out', 'build/layout/ring.gds'))
