# ring -- layout of the Jinvo core (cells/ring.spice: ring, ring_core, delay_cell, cap_bank) from the
# kit's PCells (library SG13_dev), with every wire a rectangle at coordinates computed here.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ring.py -rd out=build/layout/ring.gds
#
# Floorplan, bottom to top: the eight capacitor banks (bank_strip, p1 n1 p2 n2 p3 n3 p4 n4 left to right);
# a row of eight hold devices, each beside its node's bank pad; the node bus (eight Metal3 tracks between
# two vss tracks); the four delay cells in one row; vctl's decoupling MIM and the enable inverter on the left.
# Layers: in a cell, horizontal wires on Metal1/Metal2 and the node stubs vertical on Metal3; in the bus,
# the tracks horizontal on Metal3 and the stubs vertical on Metal2; vss on Metal1, vdd to the inverter on
# Metal4, the MIMs on Metal5/TopMetal1.
# Node wiring, made equal by construction: every node has two stubs up (its driver's drains, its reader's
# gates, both ending at the cells' lower edge) and two down (its hold's drain, its bank's pad), so that
# stub length and crossings add up to the same on every track; every track has the same length (the
# longest span, n2's), placed over its own stubs; the crossing of c4 back into c1 is only which of c1's
# gate stubs the p4 and n4 tracks take.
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
# One cell, placed four times. Local x = 0 at its centre, y = 0 at its lower edge (the bus side).
# Bottom to top: vss rail on a ptap row; the tail xm3 (22 fingers, one PCell, gates on a poly bar below,
# biasn on Metal2); the tail node (Metal1 strap); the pair's gate straps; the input pair; its drain
# straps; the loads; the vdd rail. A ptap column at each side runs beside tail, pair and rppd.
# Input pair: xm1 (A) and xm2 (B) each as two 20 um / 4-finger halves, interdigitated A B A B, sources on
# their own strap just below the fingers, taken down to the tail at both ends of the pair. B is A moved
# one half to the right, with the same pads and its straps one level further from the devices, so outp's
# wiring is outn's moved, and inn's is inp's: every node sees the same, whichever gates it drives.
YT, YP, YM = 1.9, 6.35, 13.45        # tail, pair and loads (pmos and rppd) lower active edges
HX = [-5.67 + 3.0 * i for i in range(4)]          # pair halves' left edges: A B A B, 0.66 um apart
# Supply rails, sized for the kit's current densities (the process specification's "Maximum Current
# Densities": Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a via cut) at the fast corner, running and
# held (benches/rail_currents.sp): each cell 0.62 mA running; held, c1's loads about 2.1 mA and the
# row 3.4 mA in all, since the hold-down sinks n1's load current. vdd: Metal1 2.0 um with Metal2 2.0 um
# over it, Via1 cuts every 0.6 um in two rows. vss: Metal1 1.3 um (down into the gap above the bus) with
# a Metal4 strap 2.0 um over it, joined by a Metal1-Metal4 stack wherever no node stub runs.
VSS_Y = (-0.6, 0.7)                               # cell's vss rail (Metal1) over the ptap row
VDD_Y = (YM + 10.3, YM + 12.3)                    # vdd rail (Metal1, Metal2 over it), joins the rppd heads
VSS_M4 = (-0.7, 1.3)                              # the vss rail's Metal4 strap
VSS_VIA_Y = 0.05                                  # its stacks' centre line
RAIL_CUT_X = [round(-12.2 + 0.6 * i, 2) for i in range(41)]    # vdd rail Via1 columns
BIASN_Y = YT - 0.6                                # biasn line (Metal2), the whole row
VCTL_Y = YM + 5.8                                 # vctl line (Metal2), the whole row
GATE_Y = {'A': YP - 1.2, 'B': YP - 1.75}          # pair gate straps (Metal2)
DRAIN_Y = {'A': YP + 5.95, 'B': YP + 6.55}        # pair drain straps (Metal2)
STUB_X = {'inp': -4.5, 'inn': -1.5, 'outn': 0.0, 'outp': 3.0}   # node stubs (Metal3) down to y = 0
CELL_W, CELL_H = 25.0, VDD_Y[1]
ROW_SPAN = (-12.5, 12.5)        # the rails run through the whole cell width


def vss_stack_x():
    """x of the cell's vss stacks: every 1 um across the cell, none closer than 1 um to a node stub."""
    return [x for x in range(-12, 13) if all(abs(x - u) >= 1.0 for u in STUB_X.values())]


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
        xr = x0 + 1.17                                          # riser, same shape for A and B
        box(c, 'Metal1', xr - 0.115, YP + 5.25, xr + 0.115, YP + 6.8)
        box(c, 'Via1', xr - 0.095, DRAIN_Y[n] - 0.095, xr + 0.095, DRAIN_Y[n] + 0.095)
    # tail node: the pair's source strap, down at both ends of the pair to the tail's strap
    box(c, 'Metal1', HX[0] - 0.55, YP - 0.55, HX[3] + 2.89, YP - 0.25)
    for x in (HX[0] - 0.55, HX[3] + 2.59):
        box(c, 'Metal1', x, 3.75, x + 0.3, YP - 0.25)
    # straps: A over halves 0 and 2, B over 1 and 3 (A moved by one half); drains reach the rppd heads
    box(c, 'Metal2', HX[0] + 0.51, GATE_Y['A'] - 0.15, HX[2] + 1.83, GATE_Y['A'] + 0.15)
    box(c, 'Metal2', HX[1] + 0.51, GATE_Y['B'] - 0.15, HX[3] + 1.83, GATE_Y['B'] + 0.15)
    box(c, 'Metal2', -8.65, DRAIN_Y['A'] - 0.15, HX[2] + 1.32, DRAIN_Y['A'] + 0.15)
    box(c, 'Metal2', HX[1] + 1.02, DRAIN_Y['B'] - 0.15, 8.65, DRAIN_Y['B'] + 0.15)

    # loads: rppd R1 (outn) left, R2 (outp) right; pmos P1 (outn) and P2 (outp) in one n-well with its tie
    for s, n in ((-1, 'A'), (1, 'B')):
        xr = s * 8.5
        put(c, pcell('rppd', w='2u', l='10u'), xr - 1.0, YM)
        box(c, 'Metal1', xr - 0.115, DRAIN_Y[n] - 0.2, xr + 0.115, YM - 0.2)       # lower head to strap
        box(c, 'Via1', xr - 0.095, DRAIN_Y[n] - 0.095, xr + 0.095, DRAIN_Y[n] + 0.095)
        box(c, 'Metal1', xr - 0.98, YM + 10.2, xr + 0.98, VDD_Y[1])                # upper head to vdd
        xd = s * 2.4                                            # pmos drain strip
        x0 = xd - 1.03
        put(c, pcell('pmos', w='10u', l='0.5u', ng=2), x0, YM)
        box(c, 'Metal1', xd - 0.115, DRAIN_Y[n] - 0.2, xd + 0.115, YM + 0.1)       # drain down to strap
        box(c, 'Via1', xd - 0.095, DRAIN_Y[n] - 0.095, xd + 0.095, DRAIN_Y[n] + 0.095)
        box(c, 'GatPoly', x0 + 0.34, YM + 5.18, x0 + 1.72, YM + 5.48)            # gate bar on top
        gate_contact(c, xd, YM + 5.33)
        box(c, 'Metal1', xd - 0.115, YM + 5.2, xd + 0.115, VCTL_Y + 0.2)
        box(c, 'Via1', xd - 0.095, VCTL_Y - 0.095, xd + 0.095, VCTL_Y + 0.095)
        for xs in (0.07, 1.83):                                 # sources up to the vdd rail
            box(c, 'Metal1', x0 + xs, YM + 4.9, x0 + xs + 0.16, VDD_Y[1])
    put(c, pcell('ntap1', w='1u', l='1u'), -0.5, YM + 1.5)
    box(c, 'Metal1', -0.3, YM + 1.6, 0.3, VDD_Y[1])
    box(c, 'NWell', -3.85, YM - 0.4, 3.85, YM + 5.7)
    box(c, 'Metal1', ROW_SPAN[0], VDD_Y[0], ROW_SPAN[1], VDD_Y[1])                # vdd rail
    box(c, 'Metal2', ROW_SPAN[0], VDD_Y[0], ROW_SPAN[1], VDD_Y[1])
    for x in RAIL_CUT_X:
        for y in (VDD_Y[0] + 0.6, VDD_Y[1] - 0.6):
            box(c, 'Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # vss strap: Metal4 over the rail, a stack every 1 um except closer than 1 um to a node stub (whose
    # Metal3, and the bus's Metal2 landing below the cell, pass there)
    box(c, 'Metal4', ROW_SPAN[0], VSS_M4[0], ROW_SPAN[1], VSS_M4[1])
    for x in vss_stack_x():
        via(c, x, VSS_VIA_Y, 'Metal1', 'Metal4')
    box(c, 'Metal2', ROW_SPAN[0], BIASN_Y - 0.15, ROW_SPAN[1], BIASN_Y + 0.15)      # biasn line
    box(c, 'Metal2', ROW_SPAN[0], VCTL_Y - 0.15, ROW_SPAN[1], VCTL_Y + 0.15)        # vctl line

    # node stubs, Metal3, from their strap down to the cell's lower edge
    ends = {'inp': GATE_Y['A'], 'inn': GATE_Y['B'], 'outn': DRAIN_Y['A'], 'outp': DRAIN_Y['B']}
    for k, x in STUB_X.items():
        box(c, 'Metal3', x - 0.15, -0.0, x + 0.15, ends[k] + 0.15)
        box(c, 'Via2', x - 0.095, ends[k] - 0.095, x + 0.095, ends[k] + 0.095)
    return c


# ---------------------------------------------------------------- the eight banks (cells/cap_bank.spice)
# Drawn left to right in a strip below the bus.
#
# A bank (cell jv_bank, placed eight times; index 0..7 = ring nodes p1 n1 p2 n2 p3 n3 p4 n4) stacks its
# 31 units two abreast, one bit to a group of rows: b4 rows 0-7, b3 8-11, b2 12-13, b1 14, b0 15 (one
# unit); the fixed MIM above them and the node's landing pad above that, on the top edge.
# A unit (cell jv_bank_unit) is a 2 x 2 um cap_cmim over its own switch (sg13_lv_nmos w=1u l=0.13u): the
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
P = 12.45                       # bank pitch: eight banks and the last fence in 99.9 um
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
    put(u, pc['nmos'], 1.2, 0.4)           # Activ 1.2..2.01 x 0.4..1.4; source left, drain right
    box(u, 'Metal1', 1.27, 0.0, 1.43, 0.41)        # source to the vss rail
    stack(u, pc['vs15'], 2.0, 0.9)                 # drain up to the bottom plate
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


def bank_strip(top, x0, y0, fixed_um):
    """Draw the eight banks into top, lower-left corner at (x0, y0) um; returns the contract dict."""
    assert 1.6 <= fixed_um <= FIX_MAX, 'fixed_um outside the room kept for it'
    vs = lambda b, t: pcell('via_stack', b_layer=b, t_layer=t, vn_columns=1, vn_rows=1)
    pc = {'mim': pcell('cmim', w='2u', l='2u'), 'fix': pcell('cmim', w='%gu' % fixed_um, l='%gu' % fixed_um),
          'nmos': pcell('nmos', w='1u', l='0.13u', ng=1), 'ptap': pcell('ptap1'),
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
    for i in range(8):
        put(top, bank, x0 + i * P, y0)
    for i in range(9):
        put(top, fence, x0 + i * P, y0)
    w = 8 * P + FENCE
    # strip-wide tracks: Metal2 bit lines (0.3 um) and Metal1 vss rails (0.2 um)
    bits = {'b%d' % ROW_BIT[r]: (round(y0 + ROWS[r] + UNIT_GATE_Y, 4), 'Metal2', 0.3) for r in sorted(FIRST)}
    vss = [(round(y0 + y, 4), 'Metal1', RAIL_W) for y in rails]
    for y, lay, wd in list(bits.values()) + vss:
        box(top, lay, x0, y - wd / 2, x0 + w, y + wd / 2)
    node = [(round(x0 + i * P + PAD_X, 4), round(y0 + H - 0.4, 4)) for i in range(8)]  # 0.8 x 0.8 um
    return {'w': round(w, 4), 'h': H, 'node': node, 'bits': bits, 'vss': vss}


# ---------------------------------------------------------------- the core
# Cells in one row, left to right c2 c1 c3 c4, 25 um apart; c1 and c4 mirrored (drawn alike: the same
# cell, turned over). This order keeps every node's span (driver, reader, hold, bank pad) under 49 um,
# p4 and n4 (the crossing back into c1) included; the natural order needs about 80 um for them, and
# every track would be that long. The offset (24.5 um) suits bank_strip's pads at 6.4 + 12.45 i um.
CELLS = {'c2': (24.5, False), 'c1': (49.5, True), 'c3': (74.5, False), 'c4': (99.5, True)}
T_PITCH = 1.5                   # bus: vss track, eight node tracks, vss track (Metal3, 0.3 um wide)
TRACKS = ['n1', 'p1', 'p2', 'n2', 'p4', 'n4', 'p3', 'n3']     # bottom to top: neighbours overlap most
X_SPINE = -1.3                  # vss spine (Metal1), left of the strip
SPINE = (-1.9, -0.4)            # its width: Metal1, with a Metal4 strap over it from the hold row up
NODES = ['p1', 'n1', 'p2', 'n2', 'p3', 'n3', 'p4', 'n4']       # bank order, as in bank_strip
Y = {}                          # heights above the strip, set once its height is known


def heights(h):
    Y['hrail'] = (h + 0.4, h + 0.8)         # hold row: vss rail (Metal1) on a ptap row
    Y['hold'] = h + 1.8                     # hold devices' lower active edge
    Y['hvia'] = h + 4.2                     # hold drains up to Metal2
    Y['bus'] = h + 5.2                      # lower vss track
    Y['cell'] = Y['bus'] + T_PITCH * (len(TRACKS) + 1) + 1.0     # the cell row's lower edge


def node_pins():
    """(x of its driver's drain stub, x of its reader's gate stub) for each node."""
    def x(cell, pin):
        xc, mir = CELLS[cell]
        return xc + (-1 if mir else 1) * STUB_X[pin]
    pins = {}
    for k in range(1, 5):
        r = 'c%d' % (k % 4 + 1)
        cross = k == 4              # c4 crossed back into c1: p4 drives c1's inn, n4 its inp
        pins['p%d' % k] = (x('c%d' % k, 'outp'), x(r, 'inn' if cross else 'inp'))
        pins['n%d' % k] = (x('c%d' % k, 'outn'), x(r, 'inp' if cross else 'inn'))
    return pins


def hold(c, xd, gate_vss):
    """Hold device (w 4 um, 2 fingers) with its drain strip at xd: drain up to Metal2 at Y['hvia'],
    sources to the row's vss rail, gate pad below; gate_vss bridges the pad to the source (always off)."""
    x0 = xd - 0.66
    put(c, pcell('nmos', w='4u', l='0.13u', ng=2), x0, Y['hold'])
    box(c, 'GatPoly', x0 + 0.34, Y['hold'] - 0.48, x0 + 0.98, Y['hold'] - 0.18)
    gate_contact(c, xd, Y['hold'] - 0.33)
    box(c, 'Metal1', xd - 0.115, Y['hold'] - 0.78, xd + 0.115, Y['hold'] - 0.20)
    for xs in (0.07, 1.09):
        box(c, 'Metal1', x0 + xs, Y['hrail'][1] - 0.1, x0 + xs + 0.16, Y['hold'] + 0.1)
    box(c, 'Metal1', xd - 0.08, Y['hold'] + 1.9, xd + 0.08, Y['hvia'])
    via(c, xd, Y['hvia'], 'Metal1', 'Metal2')
    if gate_vss:
        box(c, 'Metal1', x0 + 0.07, Y['hold'] - 0.78, xd + 0.115, Y['hold'] - 0.55)


def inverter(c, xi):
    """enb = not en: nmos 0.5 um under pmos 1 um (l 0.13 um), lower-left active corner at (xi, Y['hold']);
    returns the enb via (Metal2) and the vdd point (Metal1, for the Metal4 drop)."""
    yp = Y['hold'] + 1.6
    put(c, pcell('nmos', w='0.5u', l='0.13u', ng=1), xi, Y['hold'])
    put(c, pcell('pmos', w='1u', l='0.13u', ng=1), xi, yp)
    box(c, 'GatPoly', xi + 0.34, Y['hold'] + 0.6, xi + 0.47, yp - 0.1)          # the two gates joined
    box(c, 'GatPoly', xi - 0.45, Y['hold'] + 0.9, xi + 0.47, Y['hold'] + 1.2)      # poly to the contact
    gate_contact(c, xi - 0.3, Y['hold'] + 1.05)
    box(c, 'Metal1', xi - 1.1, Y['hold'] + 0.9, xi - 0.17, Y['hold'] + 1.2)        # en
    box(c, 'Metal1', xi + 0.07, Y['hrail'][1] - 0.1, xi + 0.23, Y['hold'] + 0.1)   # nmos source to vss
    box(c, 'Metal1', xi + 0.58, Y['hold'] + 0.4, xi + 0.74, yp + 0.1)           # drains: enb
    via(c, xi + 0.66, Y['hold'] + 1.05, 'Metal1', 'Metal2')
    put(c, pcell('ntap1', w='1u', l='1u'), xi + 1.5, yp + 0.1)
    box(c, 'NWell', xi - 0.35, yp - 0.35, xi + 2.75, yp + 1.4)
    yv = yp + 1.4
    box(c, 'Metal1', xi + 0.07, yp + 0.9, xi + 0.23, yv + 0.15)              # pmos source up
    box(c, 'Metal1', xi + 1.58, yp + 1.0, xi + 2.42, yv)                     # ntap up
    box(c, 'Metal1', xi + 0.07, yv - 0.15, xi + 2.9, yv + 0.15)              # vdd bar
    return (xi + 0.66, Y['hold'] + 1.05), (xi + 2.5, yv)


FIXED_UM = 1.6                  # the banks' fixed MIM side (cap_bank's xcf): trimmed to the least, RV-7


def build(out):
    top = ly.create_cell('ring')
    s = bank_strip(top, 0.0, 0.0, FIXED_UM)
    pads = dict(zip(NODES, s['node']))
    heights(s['h'])
    pins = node_pins()

    # cells, and the row's rails carried to the left edge (vss spine, vdd drop, decap, labels)
    cell = delay_cell()
    for xc, mir in CELLS.values():
        put(top, cell, xc, Y['cell'], 2 if mir else 0, mir)
    xl = min(xc for xc, _ in CELLS.values()) - CELL_W / 2
    yvdd = Y['cell'] + sum(VDD_Y) / 2
    box(top, 'Metal1', SPINE[0], Y['cell'] + VSS_Y[0], xl, Y['cell'] + VSS_Y[1])
    box(top, 'Metal4', SPINE[0], Y['cell'] + VSS_M4[0], xl, Y['cell'] + VSS_M4[1])
    for x in (0.0, 1.5, 3.0, 4.5, 6.0, 7.5, 9.0, 10.5):
        via(top, x, Y['cell'] + VSS_VIA_Y, 'Metal1', 'Metal4')
    box(top, 'Metal1', -2.6, Y['cell'] + VDD_Y[0], xl, Y['cell'] + VDD_Y[1])
    box(top, 'Metal2', -2.0, Y['cell'] + VDD_Y[0], xl, Y['cell'] + VDD_Y[1])
    for x in [round(-1.7 + 0.6 * i, 2) for i in range(23)]:
        for y in (VDD_Y[0] + 0.6, VDD_Y[1] - 0.6):
            box(top, 'Via1', x - 0.095, Y['cell'] + y - 0.095, x + 0.095, Y['cell'] + y + 0.095)
    box(top, 'Metal2', 0.5, Y['cell'] + BIASN_Y - 0.15, xl, Y['cell'] + BIASN_Y + 0.15)
    box(top, 'Metal2', -3.3, Y['cell'] + VCTL_Y - 0.15, xl, Y['cell'] + VCTL_Y + 0.15)

    # holds: one beside each node's bank pad (1.5 um left, or right where a cell stub runs), n1's at
    # the left end, beside the inverter; no two stubs of the bus share an x
    # (a down stub may pass an up stub's x only below the up stub's track)
    level = {n: j for j, n in enumerate(TRACKS)}
    def free(n, x):
        return all(abs(x - u) > 0.8 or (m != n and level[n] < level[m])
                   for m in NODES for u in pins[m]) and all(abs(x - p[0]) > 0.8 for p in pads.values())
    hx = {n: next(x for x in (pads[n][0] + d for d in (-1.5, 1.5, -2.5, 2.5)) if free(n, x))
          for n in NODES}
    hx['n1'] = 2.0
    for n in NODES:
        assert all(abs(pads[n][0] - u) > 0.8 or level[n] < level[m] for m in NODES if m != n
                   for u in pins[m]), 'bank pad of %s meets another node\'s stub' % n
    for n in NODES:
        hold(top, hx[n], n != 'n1')
    x_end = s['node'][-1][0] + 1.0
    put(top, pcell('ptap1', w='%gu' % (x_end + 5.5), l='0.4u'), -5.5, Y['hrail'][0])
    box(top, 'Metal1', -5.5, Y['hrail'][0], x_end, Y['hrail'][1])
    (xe, ye), (xv, yv) = inverter(top, -5.0)
    xh = hx['n1']                                               # enb to h1n's gate
    box(top, 'Metal2', xe - 0.15, Y['hold'] - 0.75, xe + 0.15, ye)
    box(top, 'Metal2', xe - 0.15, Y['hold'] - 0.75, xh + 0.15, Y['hold'] - 0.45)
    via(top, xh, Y['hold'] - 0.6, 'Metal1', 'Metal2', pad=0.3)

    # node bus: equal tracks, each over its own stubs
    pts = {n: [*pins[n], hx[n], pads[n][0]] for n in NODES}
    L = max(max(v) - min(v) for v in pts.values()) + 0.6
    x_lo = 0.5
    x_hi = max(x_end, max(x for v in pins.values() for x in v) + 0.5)
    for j, n in enumerate(TRACKS):
        y = Y['bus'] + T_PITCH * (j + 1)
        x1 = min(max((min(pts[n]) + max(pts[n]) - L) / 2, x_lo), x_hi - L)
        box(top, 'Metal3', x1, y - 0.15, x1 + L, y + 0.15)
        label(top, 'Metal3', n, x1 + 0.3, y)
        for x in pins[n]:                                       # up: to the cell row
            box(top, 'Metal2', x - 0.15, y, x + 0.15, Y['cell'] - 0.3)
            via(top, x, y, 'Metal2', 'Metal3')
            via(top, x, Y['cell'] - 0.3, 'Metal2', 'Metal3')
            box(top, 'Metal3', x - 0.15, Y['cell'] - 0.3, x + 0.15, Y['cell'] + 0.2)
        box(top, 'Metal2', hx[n] - 0.15, Y['hvia'], hx[n] + 0.15, y)    # down: hold, bank pad
        via(top, hx[n], y, 'Metal2', 'Metal3')
        xp, yp = pads[n]
        box(top, 'Metal2', xp - 0.15, yp, xp + 0.15, y)
        via(top, xp, y, 'Metal2', 'Metal3')
        via(top, xp, yp, 'Metal2', 'Metal3')
        xs = sorted(pts[n])
        for xa, xb in zip(xs, xs[1:]):                          # two stubs too close: one landing
            if xb - xa < 0.8:
                box(top, 'Metal2', xa, y - 0.195, xb, y + 0.195)
    for y in (Y['bus'], Y['bus'] + T_PITCH * (len(TRACKS) + 1)):     # vss tracks at both edges
        box(top, 'Metal3', X_SPINE - 0.3, y - 0.15, x_hi + 0.3, y + 0.15)
        via(top, X_SPINE, y, 'Metal1', 'Metal3')

    # vss spine: strip rails, hold row, bus edges, cell row
    box(top, 'Metal1', SPINE[0], 0.0, SPINE[1], Y['cell'] + VSS_Y[1])
    # the held path: the n1 hold's current runs up the spine to the pin, on Metal1 and a Metal4 strap
    box(top, 'Metal4', SPINE[0], Y['hrail'][0], SPINE[1], Y['cell'] + VSS_M4[1])
    for y in (Y['hold'] + 0.7, Y['hold'] + 1.5, Y['cell'] + VSS_VIA_Y):
        for x in (SPINE[0] + 0.3, SPINE[1] - 0.3):
            via(top, x, y, 'Metal1', 'Metal4')
    # and from the n1 hold's sources to the spine: the hold row's rail there doubled on Metal2 to Metal4,
    # a cut of each via every 0.45 um (the enb line on Metal2 passes 0.25 um above)
    yr = sum(Y['hrail']) / 2
    for lay in ('Metal2', 'Metal3', 'Metal4'):
        box(top, lay, SPINE[0], Y['hrail'][0], hx['n1'] + 0.8, Y['hrail'][1])
    for i in range(int((hx['n1'] + 0.6 - SPINE[0] - 0.2) / 0.45) + 1):
        x = SPINE[0] + 0.2 + 0.45 * i
        for cut in CUTS[:3]:
            box(top, cut, x - 0.095, yr - 0.095, x + 0.095, yr + 0.095)
    for y, lay, w in s['vss']:
        box(top, 'Metal1', X_SPINE, y - w / 2, 0.3, y + w / 2)
    box(top, 'Metal1', X_SPINE - 0.3, Y['hrail'][0], -5.5, Y['hrail'][1])

    # vdd down the left side to the inverter (Metal4), vctl's decoupling MIM left of the cell row
    via(top, xv, yv, 'Metal1', 'Metal4')
    via(top, xv, yvdd, 'Metal1', 'Metal4')
    box(top, 'Metal4', xv - 0.15, yv, xv + 0.15, yvdd)
    ox, oy = -30.0, Y['cell'] + CELL_H - 26.6
    put(top, pcell('cmim', w='26u', l='26u'), ox, oy)
    yc = Y['cell'] + VCTL_Y
    box(top, 'Metal5', ox + 26.6, yc - 0.25, -2.9, yc + 0.25)         # bottom plate: vctl
    via(top, -3.1, yc, 'Metal2', 'Metal5')
    yt = oy + 25.6 - 0.9                                             # top plate: vdd, by a
    box(top, 'TopMetal1', ox + 24.0, yt - 0.9, 1.8, yt + 0.9)         # TopMetal1 strap to a stack
    box(top, 'TopVia1', 0.79, yt - 0.21, 1.21, yt + 0.21)
    box(top, 'Metal5', 0.69, yt - 0.31, 1.31, yt + 0.31)
    via(top, 1.0, yt, 'Metal1', 'Metal5')
    box(top, 'Metal1', 0.8, yt, 1.2, yvdd)

    # ports
    label(top, 'Metal1', 'vss', X_SPINE, Y['cell'] + VSS_VIA_Y)
    label(top, 'Metal1', 'vdd', 3.0, yvdd)
    label(top, 'Metal2', 'biasn', 1.0, Y['cell'] + BIASN_Y)
    label(top, 'Metal2', 'vctl', 1.0, yc)
    label(top, 'Metal1', 'en', -5.8, Y['hold'] + 1.05)
    for b, (y, lay, w) in s['bits'].items():
        label(top, lay, b, 0.3, y)
    ly.write(out)


if __name__ == '__main__' or 'out' in globals():
    build(globals().get('out', 'build/layout/ring.gds'))
