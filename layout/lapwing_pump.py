"""Charge pump: the two phases mirrored about a vertical axis, the wake-up boost in a strip beneath
them, and the hold capacitors below and beside."""
import pya

from common import Block, CONT, METALS, TIE_WIDTH

# The B phase (input PUMP_A) is drawn once at x >= 0 in a cell of its own, and the A phase is
# that cell mirrored about x = 0, so both phases get the same wires. Only the cross-coupled
# pairs (gatea/gateb, auxa/auxb) are wired in the top cell: each pair crosses the axis on
# Metal3 one way and on Metal4 the other. The core's top edge, y = 0, is the ring's inner edge.

L = 0.13
W = 0.3                 # Metal2 to Metal4 wires, as wide as a via's pad
PAD = 0.39              # square pads where a via stack passes a metal (M2.d to M4.d)
OUTER = 8.0             # inner edge of the capacitor column
TAB = OUTER - 0.61      # top-plate via stacks, just inside the column
FLY = 12.1
SMALL = 6.3
HOLD_BELOW = (41.4, 52.3)   # w, l: 3.26 pF, as wide as the core's capacitor columns
HOLD_SIDE = (55.4, 95.5)    # w, l: 7.95 pF, under the kit's 8 pF maximum, plate from ring edge to ring edge
HOLD_CORNER = (55.4, 9.6)   # w, l: 0.80 pF beneath the side capacitor, level with the lower one
PLATE = 0.6             # Metal5 beyond the MIM
EDGE = OUTER + 2 * PLATE + FLY      # outer edge of the column's Metal5
TM1_SPACE = 1.64
WELL_TIE = (-9.14, -8.78)     # the gate well's tie
VDDS_X = 4.09          # VDDS line on Metal3, from the gate-shift row down to the hold capacitor
VDDS_TOP = -6.9

# capacitor column, top to bottom (MIM lower-left corners)
GATE_MIM = (OUTER + PLATE, -7.1)
FLY_MIM = (OUTER + PLATE, GATE_MIM[1] - TM1_SPACE - FLY)
BOOST_MIM = (OUTER + PLATE, FLY_MIM[1] - TM1_SPACE - SMALL)

# tab heights
GATE_TAB = -5.7
FLY_TAB = -12.0
BOOST_TAB = BOOST_MIM[1] + SMALL - 0.82

# crossings: (own stub x, other gate x, y on Metal3, y on Metal4)
GATE_CROSS = (1.16, 2.215, -6.3, -6.9)
AUX_CROSS = (0.6, 1.405, -15.1, -15.715)
LEVEL_CROSS = (0.6, 1.405, -26.85, -27.45)

# level shift row, below the precharge row, and its node's Metal5 run up to the drivers
LEVEL_X = 2.6
LEVEL_Y = -25.75
INPUT_Y = -1.66

# WAKE-UP BOOST STRIP
# Drawn in the top cell between the core and the lower hold capacitor, devices on the left
# and C on the right of the VDDS strap. Rows: substrate tie, NMOS, channel, VDDA PMOS and
# their tie; below them the gate-shift caps, the gate well and the output switch's well.
# Horizontal wires run on Metal3 tracks, drops on Metal2, long verticals on Metal4.
WAKE_TIE = (-30.66, -30.30)
WAKE_NMOS = -32.1           # NMOS active bottoms, gates below
WAKE_TRACK = -33.2          # first channel track
PITCH = 0.6
WAKE_PMOS = -39.6           # VDDA PMOS active tops, gates above
C_MIM = (5.3, -51.0, 15.4, 19.0)        # x, y, w, l: 0.44 pF
GATEC_MIM = (-20.7, -51.8, 8.2, 8.2)    # 100 fF
GATER_MIM = (-10.5, -51.8, 4.5, 3.3)    # 22 fF
WAKE_BOTTOM = -53.5         # the output switch well, below the lowest Metal5
LEVELA_X = -1.405           # levela, from the A side's level-shift crossing
VDDA_CORE = -4.85           # VDDA, from the A side's level-shift tie
VDDA_X = 2.6                # VDDA down the strip, right of the rows
VDDA_JOG = -29.6
AUXA_X = -11.75             # auxa, on TopMetal1 from the A side's boost capacitor
KICKC_X = -21.0             # over the ring, to the gatec plate's outer margin
KICKR_X = -20.4
KICKR_PLATE_X = -9.0


def stack(block, x, y, bottom, top, pad=(PAD, PAD)):
    """A via stack, with pads big enough for the minimum area on the metals it passes."""
    block.via(x, y, bottom, top)
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            block.box(name, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def mos(block, kind, x, y, w, l, ng, gate):
    """The kit's transistor with its gate bar's Metal1 doubled away from the active (M1.d).

    Adds "via": where a via stack on the gate bar keeps its pad clear of the strips.
    """
    device = block.mos(kind, x, y, w, l, ng, gate=gate)
    left, bottom, right, top = device["gate"]
    if gate == "top":
        device["gate"] = block.box("Metal1", left, bottom, right, top + 0.2)
        device["via"] = (round((left + right) / 2, 3), round(bottom + 0.105, 3))
    else:
        device["gate"] = block.box("Metal1", left, bottom - 0.2, right, top)
        device["via"] = (round((left + right) / 2, 3), round(top - 0.105, 3))
    return device


def narrow_nmos(block, x, y, w, l):
    """An NMOS narrower than a contact (the kit draws it as a dogbone), gate contact below.

    Returns its source and drain strips and the gate contact's Metal1.
    """
    cell, trans = block.pcell("nmos", x, y, w=f"{w:.3f}u", l=f"{l:.3f}u", ng="1")
    strips = sorted(block.shapes_of(cell, "Metal1", trans))
    middle = x + 0.37 + l / 2
    near, far = y - 0.18, y - 0.18 - CONT
    block.box("GatPoly", middle - 0.15, far - 0.07, middle + 0.15, y - 0.1)
    block.box("Cont", middle - CONT / 2, far, middle + CONT / 2, near)
    bar = block.box("Metal1", middle - 0.13, far - 0.2, middle + 0.13, near)
    return {"source": strips[0], "drain": strips[1], "gate": bar}


def centre(strip):
    return round((strip[0] + strip[2]) / 2, 3)


def to_bar(block, strip, bar):
    """Joins a strip to its own gate bar above the active (diode or tied gate)."""
    left, bottom, right, top = strip
    block.box("Metal1", left, top, right, bar[3])
    block.box("Metal1", min(left, bar[0]), bar[1], max(right, bar[2]), bar[3])


def extend(block, strip, y):
    """Runs a Metal1 strip on to y (a rail or tie)."""
    left, bottom, right, top = strip
    block.box("Metal1", left, min(bottom, y), right, max(top, y))


def nwell(block, x1, y1, x2, y2):
    block.box("NWell", x1, y1, x2, y2)


def drivers(block):
    """Input inverter, phase driver and kick driver of one phase, NMOS above PMOS."""
    # NMOS against the ring, gates below
    kick_n = narrow_nmos(block, 0.8, -1.4, 0.15, 0.5)
    extend(block, kick_n["drain"], -0.8)
    input_n = mos(block, "nmos", 2.8, -1.4, 0.5, L, 1, "bottom")
    phase_n = mos(block, "nmos", 4.4, -1.4, 1.0, 0.3, 1, "bottom")

    # PMOS in the VDDA well, gates above
    kick_p = mos(block, "pmos", 1.23, -3.4, 1.0, L, 1, "top")
    input_p = mos(block, "pmos", 2.8, -3.4, 1.0, L, 1, "top")
    phase_p = mos(block, "pmos", 4.4, -4.4, 4.0, 0.3, 2, "top")

    block.box("pSD", 1.05, -4.7, 6.24, -2.1)      # one implant over the row (pSD.b)

    # VDDA tie and well
    tie_y = (-5.24, -4.88)
    block.tie("ntap", 0, tie_y[0], 6.3, tie_y[1])
    block.box("Metal1", 0, tie_y[0] + 0.02, 0.1, tie_y[1] - 0.02)
    nwell(block, 0, tie_y[0] - 0.24, 6.54, -2.09)

    # sources to the ring and to the tie
    for device in (kick_n, input_n, phase_n):
        sources = [device["source"]] if isinstance(device["source"], tuple) else device["source"]
        for strip in sources:
            extend(block, strip, 0.1)
    for device in (kick_p, input_p, phase_p):
        for strip in device["source"]:
            extend(block, strip, tie_y[1] - 0.02)

    # gate joins
    for n, p in ((kick_n, kick_p), (input_n, input_p), (phase_n, phase_p)):
        nb, pb = n["gate"], p["gate"]
        block.box("Metal1", nb[0], pb[1], max(nb[2], min(pb[2], nb[0] + 0.475)), nb[3])

    # level node on Metal3 between the kick and input gates
    block.box("Metal1", 0.45, kick_n["gate"][1], kick_n["gate"][2], kick_n["gate"][3])
    block.box("Metal1", 2.45, input_n["gate"][1], input_n["gate"][2], input_n["gate"][3])
    gate_y = -1.66
    stack(block, 0.6, gate_y, "Metal1", "Metal3")
    stack(block, 2.6, gate_y, "Metal1", "Metal3")
    block.wire("Metal3", [(0.6, gate_y), (2.6, gate_y)], W)

    # phase: input drains to the phase driver gates
    block.box("Metal1", 4.05, phase_n["gate"][1], phase_n["gate"][2], phase_n["gate"][3])
    x = centre(input_n["drain"][0])
    stack(block, x, -1.15, "Metal1", "Metal2")
    stack(block, x, -2.9, "Metal1", "Metal2")
    block.wire("Metal2", [(x, -1.15), (x, -2.9)], W)
    stack(block, 4.2, gate_y, "Metal1", "Metal2")
    block.wire("Metal2", [(x, gate_y), (4.2, gate_y)], W)

    # kick: drains to the gate-shift capacitor's bottom plate
    x = centre(kick_n["drain"])
    stack(block, x, -1.25, "Metal1", "Metal2")
    stack(block, x, -2.9, "Metal1", "Metal3")
    block.wire("Metal2", [(x, -1.25), (x, -2.9)], W)
    block.wire("Metal3", [(x, -2.9), (OUTER + 0.3, -2.9)], W)
    stack(block, OUTER + 0.3, -2.9, "Metal3", "Metal5")

    # bottom plate: phase driver drains down the column's edge to the flying plate
    x = centre(phase_n["drain"][0])
    stack(block, x, -0.9, "Metal1", "Metal2")
    stack(block, x, -3.4, "Metal1", "Metal2")
    stack(block, x, -3.8, "Metal2", "Metal3")
    block.wire("Metal2", [(x, -0.9), (x, -3.8)], W)
    plate_y = FLY_MIM[1] + FLY + 0.14
    block.wire("Metal3", [(x, -3.8), (6.8, -3.8), (6.8, plate_y), (OUTER + 0.3, plate_y)], W)
    stack(block, OUTER + 0.3, plate_y, "Metal3", "Metal5")


def gate_shift(block):
    """Gate-shift PMOS, its well's switches and the gate clamp, in a well that spans the axis."""
    shift = mos(block, "pmos", 1.81, -8.3, 0.5, L, 1, "top")
    to_vdds = mos(block, "pmos", 3.0, -8.1, 0.3, L, 1, "top")     # xpvb: VDDS inner, gatewell outer
    to_vdda = mos(block, "pmos", 4.8, -8.1, 0.3, L, 1, "top")     # xpab: VDDA inner, gatewell outer
    clamp = mos(block, "pmos", 5.9, -8.1, 0.3, L, 1, "top")       # xpcb: kicka inner, gateb outer
    block.box("pSD", 1.63, -8.6, 6.95, -7.5)
    tie_y = WELL_TIE
    block.tie("ntap", 0, tie_y[0], 6.85, tie_y[1])
    block.box("Metal1", 0, tie_y[0] + 0.02, 0.1, tie_y[1] - 0.02)
    nwell(block, 0, tie_y[0] - 0.24, 7.1, -7.49)

    # the small devices' strips that carry a via stack get Metal1 down towards the tie (M1.d)
    for strip in (to_vdda["source"][0], clamp["source"][0]):
        block.box("Metal1", strip[0], -8.45, strip[2], strip[3])

    # the well switches' outer strips are the well
    for device in (to_vdds, to_vdda):
        extend(block, device["drain"][0], tie_y[1] - 0.02)

    # own gate node: shift drain, stub up to the crossing and the tab
    drain = shift["source"][0]          # the inner strip
    own_x, other_x, _, _ = GATE_CROSS
    block.box("Metal1", own_x - 0.08, -8.1, drain[2], -7.8)
    top = GATE_TAB + 0.1
    block.box("Metal1", own_x - 0.08, -8.1, own_x + 0.08, top)
    block.box("Metal1", other_x - 0.08, shift["gate"][1], other_x + 0.08, GATE_CROSS[2] + 0.1)

    # gate node to the capacitor's tab and down to the output switch
    stack(block, own_x, GATE_TAB, "Metal1", "Metal2")
    block.wire("Metal2", [(own_x, GATE_TAB), (TAB, GATE_TAB)], W)
    stack(block, TAB, GATE_TAB, "Metal2", "TopMetal1")
    stack(block, own_x, -7.95, "Metal1", "Metal2")

    # VDDS: the shift's outer strip, the inner strip of the switch to VDDS, and the gate of
    # the switch to VDDA, onto the VDDS line on Metal3
    vdds_x = VDDS_X
    for strip in (shift["drain"][0], to_vdds["source"][0]):
        stack(block, centre(strip), -8.1, "Metal1", "Metal2")
    block.wire("Metal2", [(centre(shift["drain"][0]), -8.1), (vdds_x, -8.1)], W)
    stack(block, vdds_x, -8.1, "Metal2", "Metal3")
    gate = to_vdda["gate"]
    block.box("Metal1", centre(gate) - 0.08, gate[3], centre(gate) + 0.08, VDDS_TOP)
    stack(block, centre(gate), VDDS_TOP, "Metal1", "Metal2")
    block.wire("Metal2", [(centre(gate), VDDS_TOP), (vdds_x, VDDS_TOP)], W)
    stack(block, vdds_x, VDDS_TOP, "Metal2", "Metal3")

    # VDDA: the switch to VDDS's gate and the inner strip of the switch to VDDA, from the
    # VDDA line on Metal4
    vdda_strip = centre(to_vdda["source"][0])
    gate_x, gate_y = to_vdds["via"]
    stack(block, gate_x, gate_y, "Metal1", "Metal2")
    block.wire("Metal2", [(gate_x, gate_y), (vdda_strip, gate_y), (vdda_strip, -7.95)], W)
    block.box("Metal2", vdda_strip - PAD / 2, -7.95 - PAD / 2, vdda_strip + PAD / 2, gate_y + W / 2)
    stack(block, vdda_strip, -7.95, "Metal1", "Metal4")

    # clamp: outer strip and gate on the gate node's tab wire, inner strip to the kick node
    # on Metal5 from the kick wire of the drivers
    to_bar(block, clamp["drain"][0], clamp["gate"])
    node_x = centre(clamp["drain"][0])
    block.box("Metal1", node_x - 0.08, clamp["gate"][3], node_x + 0.08, GATE_TAB + 0.13)
    stack(block, node_x, GATE_TAB, "Metal1", "Metal2")
    kick_x = centre(clamp["source"][0])
    stack(block, kick_x, -7.95, "Metal1", "Metal5")
    block.wire("Metal5", [(kick_x, -7.95), (kick_x, -2.9)], W)
    stack(block, kick_x, -2.9, "Metal3", "Metal5")
    return own_x, -7.95


def output_switch(block, gate_from):
    """Output PMOS and its two well switches in the B well."""
    well = mos(block, "pmos", 1.3, -13.6, 2.0, L, 1, "top")      # xpwb1: VDDS, flyb gate, wellb
    back = mos(block, "pmos", 3.655, -13.6, 2.0, L, 1, "top")    # xpwb2: wellb, VDDS gate, flyb
    switch = mos(block, "pmos", 4.95, -13.6, 4.0, L, 2, "top")   # xppb: VDDS outer, flyb inner
    block.box("pSD", 1.12, -13.9, 6.45, -11.3)
    tie_y = (-14.44, -14.08)
    block.tie("ntap", 1.2, tie_y[0], 6.5, tie_y[1])
    nwell(block, 0.9, tie_y[0] - 0.24, 6.74, -11.29)

    # well ties
    extend(block, well["drain"][0], tie_y[1] - 0.02)
    extend(block, back["source"][0], tie_y[1] - 0.02)

    # rails across the row: flyb above, VDDS below
    fly_y, vdds_y = FLY_TAB, -13.0
    well_gate = centre(well["gate"])
    bar_y = well["via"][1]
    stack(block, well_gate, bar_y, "Metal1", "Metal2")
    block.wire("Metal2", [(well_gate, bar_y), (well_gate, fly_y), (TAB, fly_y)], W)
    for strip in (back["drain"][0], switch["drain"][0]):
        stack(block, centre(strip), fly_y, "Metal1", "Metal2")
    stack(block, TAB, fly_y, "Metal2", "TopMetal1")
    vdds_strips = [well["source"][0]] + switch["source"]
    for strip in vdds_strips:
        stack(block, centre(strip), vdds_y, "Metal1", "Metal2")
    block.wire("Metal2", [(centre(vdds_strips[0]), vdds_y), (centre(vdds_strips[-1]), vdds_y)], W)

    # VDDS down from the gate-shift tie, through the back switch's gate and the rail
    vdds_x = centre(back["gate"])
    stack(block, vdds_x, bar_y, "Metal1", "Metal3")
    stack(block, vdds_x, vdds_y, "Metal2", "Metal3")

    # output switch gate from the gate node
    switch_gate = centre(switch["gate"])
    gate_x, gate_y = gate_from
    block.wire("Metal2", [(gate_x, gate_y), (gate_x, -10.4), (switch_gate, -10.4), (switch_gate, bar_y)], W)
    stack(block, switch_gate, bar_y, "Metal1", "Metal2")
    return vdds_x


def precharge(block, vdds_x):
    """Boost pair, precharge, start-up diodes and the substrate tie below them."""
    boost = mos(block, "nmos", 1.0, -16.5, 0.5, L, 1, "top")       # xnab: auxb inner, VDDA outer
    catch = mos(block, "nmos", 2.2, -16.5, 0.5, L, 1, "top")       # xnxb: VDDA inner, auxb outer
    start = mos(block, "nmos", 3.4, -17.0, 1.0, L, 1, "top")       # half of xnsv: VDDA inner, VDDS outer
    pre = mos(block, "nmos", 4.7, -17.0, 2.0, L, 2, "top")         # xnpb: VDDA outer, flyb inner
    tie_y = (-17.71, -17.35)
    block.tie("ptap", 0, tie_y[0], 6.3, tie_y[1])
    block.box("Metal1", 0, tie_y[0] + 0.02, 0.1, tie_y[1] - 0.02)

    # VDDA: the boost pair's shared strips, both diode gates, then a rail
    block.box("Metal1", boost["drain"][0][0], -16.5, catch["source"][0][2], -16.0)
    to_bar(block, catch["source"][0], catch["gate"])
    to_bar(block, start["source"][0], start["gate"])
    block.box("Metal1", catch["source"][0][0], catch["gate"][1], start["gate"][2], catch["gate"][3])
    vdda_y = -16.85
    vdda_strips = [start["source"][0]] + pre["source"]
    for strip in vdda_strips:
        stack(block, centre(strip), vdda_y, "Metal1", "Metal2")
    block.wire("Metal2", [(centre(vdda_strips[0]), vdda_y), (centre(vdda_strips[-1]), vdda_y)], W)
    vdda_x = centre(pre["source"][0])
    stack(block, vdda_x, vdda_y, "Metal2", "Metal4")
    stack(block, vdda_x, -5.06, "Metal1", "Metal4")
    block.wire("Metal4", [(vdda_x, -5.06), (vdda_x, vdda_y)], W)

    # VDDS: the start-up diode's source, and on down to the hold capacitor's strap
    strip = start["drain"][0]
    stack(block, centre(strip), -16.25, "Metal1", "Metal3", pad=(0.5, 0.29))
    block.wire("Metal3", [(vdds_x, VDDS_TOP), (vdds_x, -19.0)], W)
    stack(block, vdds_x, -19.0, "Metal3", "TopMetal1")

    # flyb: down from the rail to the precharge drain
    fly_x = centre(pre["drain"][0])
    stack(block, fly_x, FLY_TAB, "Metal2", "Metal3")
    block.wire("Metal3", [(fly_x, FLY_TAB), (fly_x, -16.25)], W)
    stack(block, fly_x, -16.25, "Metal1", "Metal3", pad=(0.5, 0.29))

    # auxb: own stub to the crossing, rail between the pair, down and out to the boost tab
    own_x, other_x, y3, y4 = AUX_CROSS
    inner = boost["source"][0]
    block.box("Metal1", own_x - 0.08, -16.33, inner[2], -16.17)
    block.box("Metal1", own_x - 0.08, -16.33, own_x + 0.08, y3 + 0.1)
    aux_x = centre(catch["drain"][0])
    stack(block, centre(inner), -16.3, "Metal1", "Metal2")
    stack(block, aux_x, -16.3, "Metal1", "Metal3")
    block.wire("Metal2", [(centre(inner), -16.3), (aux_x, -16.3)], W)
    block.wire("Metal3", [(aux_x, -16.3), (aux_x, BOOST_TAB), (TAB, BOOST_TAB)], W)
    stack(block, TAB, BOOST_TAB, "Metal3", "TopMetal1")

    # auxa gate: boost and precharge gates on Metal2, stub up to the crossing
    bar_y = boost["via"][1]
    for device in (boost, pre):
        stack(block, centre(device["gate"]), bar_y, "Metal1", "Metal2")
    block.wire("Metal2", [(centre(boost["gate"]), bar_y), (centre(pre["gate"]), bar_y)], W)
    block.box("Metal1", other_x - 0.08, boost["gate"][1], other_x + 0.08, y3 + 0.1)
    return vdda_x


def level_shift(block, vdda_x):
    """Pass NMOS from the PUMP input and the PMOS of the cross-coupled pair on VDDA."""
    lift = mos(block, "pmos", 1.0, -26.0, 0.5, L, 1, "bottom")     # xpla: VDDA inner, levela outer
    passing = mos(block, "nmos", 3.0, -27.2, 1.0, L, 1, "top")     # xnla: PUMP_A inner, levela outer
    block.box("pSD", 0.82, -26.3, 2.05, -25.2)

    # VDDA tie and well; the pass gate and the VDDA rail join the tie's Metal1
    tie_y = (-24.84, -24.48)
    block.tie("ntap", 0, tie_y[0], 1.9, tie_y[1])
    block.box("Metal1", 0, tie_y[0] + 0.02, 5.1, tie_y[1] - 0.02)
    nwell(block, 0, -26.31, 2.2, tie_y[1] + 0.24)
    extend(block, lift["source"][0], tie_y[1] - 0.02)
    gate = passing["gate"]
    block.box("Metal1", centre(gate) - 0.08, gate[3], centre(gate) + 0.08, tie_y[1] - 0.02)
    middle = round(sum(tie_y) / 2, 3)
    stack(block, vdda_x, middle, "Metal1", "Metal4")
    block.wire("Metal4", [(vdda_x, -16.85), (vdda_x, middle)], W)

    # substrate tie, joined to VSS on the axis
    block.tie("ptap", 0, -28.3, 4.3, -27.94)
    block.box("Metal1", 0, -28.28, 0.1, -27.96)

    # level node: both drains, the own stub of the crossing, and Metal5 up to the drivers
    own_x, other_x, y3, y4 = LEVEL_CROSS
    lift_drain = centre(lift["drain"][0])
    pass_drain = centre(passing["drain"][0])
    stack(block, lift_drain, LEVEL_Y, "Metal1", "Metal2")
    stack(block, pass_drain, -26.7, "Metal1", "Metal2")
    block.wire("Metal2", [(own_x, y4), (own_x, LEVEL_Y), (pass_drain, LEVEL_Y), (pass_drain, -26.7)], W)
    block.box("Metal1", own_x - 0.08, y4 - 0.1, own_x + 0.08, y3 + 0.1)
    stack(block, LEVEL_X, LEVEL_Y, "Metal2", "Metal5")
    block.wire("Metal5", [(LEVEL_X, LEVEL_Y), (LEVEL_X, INPUT_Y)], W)
    stack(block, LEVEL_X, INPUT_Y, "Metal3", "Metal5")

    # PMOS gate: stub down to the crossing
    bar = lift["gate"]
    block.box("Metal1", other_x - 0.08, y4 - 0.1, other_x + 0.08, bar[1])
    return centre(passing["source"][0])


def capacitors(block):
    """Gate-shift, flying and boost capacitors with their top plates' tabs."""
    for (x, y), size, tab_y in ((GATE_MIM, SMALL, GATE_TAB), (FLY_MIM, FLY, FLY_TAB),
                                (BOOST_MIM, SMALL, BOOST_TAB)):
        block.pcell("cmim", x, y, w=f"{size}u", l=f"{size}u")
        block.box("TopMetal1", TAB - 0.82, tab_y - 0.82, x + 0.5, tab_y + 0.82)

    # the flying and boost capacitors share one bottom plate
    block.box("Metal5", OUTER, BOOST_MIM[1] + SMALL, OUTER + SMALL + 2 * PLATE, FLY_MIM[1])


def draw_half(block):
    drivers(block)
    gate_from = gate_shift(block)
    vdds_x = output_switch(block, gate_from)
    vdda_x = precharge(block, vdds_x)
    input_x = level_shift(block, vdda_x)
    capacitors(block)
    return input_x


def cross(block, spec):
    """The B phase's own node to the A phase's gate on Metal3, and the mirror on Metal4."""
    own_x, other_x, y3, y4 = spec
    stack(block, own_x, y3, "Metal1", "Metal3")
    stack(block, -other_x, y3, "Metal1", "Metal3")
    block.wire("Metal3", [(own_x, y3), (-other_x, y3)], W)
    stack(block, -own_x, y4, "Metal1", "Metal4")
    stack(block, other_x, y4, "Metal1", "Metal4")
    block.wire("Metal4", [(-own_x, y4), (other_x, y4)], W)


def strap(block, plate, sides):
    """Via stacks from the ring up to a bottom plate, along the plate's sides that lie on the ring."""
    left, bottom, right, top = plate
    inset = TIE_WIDTH / 2
    lines = {"left": ((left + inset, bottom), (left + inset, top)),
             "right": ((right - inset, bottom), (right - inset, top)),
             "bottom": ((left, bottom + inset), (right, bottom + inset)),
             "top": ((left, top - inset), (right, top - inset))}
    for side in sides:
        (xa, ya), (xb, yb) = lines[side]
        count = max(2, round(max(xb - xa, yb - ya) / 6.6))
        for step in range(1, count):
            along = step / count
            stack(block, round(xa + along * (xb - xa), 2), round(ya + along * (yb - ya), 2), "Metal1", "Metal5")


def hold(block):
    """Hold capacitors below the boost strip, beside the core and beneath that, ring beneath their outer edges."""
    below_w, below_l = HOLD_BELOW
    side_w, side_l = HOLD_SIDE
    corner_w, corner_l = HOLD_CORNER
    below_top = WAKE_BOTTOM - 2 * PLATE - 0.2
    below = (-EDGE + PLATE, below_top - below_l)
    side = (EDGE + 0.6 + PLATE, TIE_WIDTH - PLATE - side_l)     # M5.f from the column's plates
    corner = (side[0], below[1])
    corner_top = corner[1] + corner_l
    if side[1] - corner_top < 3 * PLATE:
        raise ValueError("the corner capacitor's plate meets the side capacitor's")
    block.pcell("cmim", *below, w=f"{below_w}u", l=f"{below_l}u")
    block.pcell("cmim", *side, w=f"{side_w}u", l=f"{side_l}u")
    block.pcell("cmim", *corner, w=f"{corner_w}u", l=f"{corner_l}u")

    # ring under the plates' outer edges
    left, bottom = -EDGE, below[1] - PLATE
    right, top = side[0] + side_w + PLATE, TIE_WIDTH
    block.tie_ring("ptap", left, bottom, right, top)
    strap(block, (left, bottom, EDGE, below_top + PLATE), ("left", "bottom"))
    strap(block, (side[0] - PLATE, side[1] - PLATE, right, top), ("right", "top"))
    strap(block, (corner[0] - PLATE, bottom, right, corner_top + PLATE), ("bottom", "right"))

    # top plates joined on TopMetal1, the core's VDDS strap from the axis
    middle = below[1] + below_l / 2
    block.box("TopMetal1", EDGE - 5, middle - 5, EDGE + 6, middle + 5)
    block.box("TopMetal1", side[0] + 20, corner_top - 1.5, side[0] + 30, side[1] + 1.5)
    block.box("TopMetal1", -4.88, -19.82, 4.88, -18.18)
    block.box("TopMetal1", -1.5, below_top - 1.0, 1.5, -18.18)


class Channel:
    """Metal3 tracks, one a net, reached by drops on Metal2 (NMOS) or Metal4 (PMOS).

    Drops of different nets on one metal must not come closer than a wire pitch where they
    overlap in height; clashes() finds those that would.
    """

    def __init__(self, block, nets, top):
        self.block = block
        self.y = {net: round(top - index * PITCH, 3) for index, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}
        self.drops = {"Metal2": [], "Metal4": []}

    def clashes(self, net, x, y, layer="Metal2"):
        track = self.y[net]
        reach = 0.505 if layer == "Metal2" else 0.6
        return [other for other_x, low, high, other in self.drops[layer]
                if abs(other_x - x) < reach and min(high, max(y, track)) > max(low, min(y, track)) - 0.45
                and other != net]

    def reserve(self, net, x, low, high, layer="Metal4"):
        self.drops[layer].append((x, low, high, net))

    def drop(self, net, x, y, layer="Metal2"):
        """A via up from Metal1 at x, y and a wire on layer to the net's track."""
        track = self.y[net]
        if self.clashes(net, x, y, layer):
            raise ValueError(f"drop {net} at {x} meets {self.clashes(net, x, y, layer)}")
        self.drops[layer].append((x, min(y, track), max(y, track), net))
        if layer == "Metal2":
            self.block.via(x, y, "Metal1", "Metal2")
            self.block.via(x, track, "Metal2", "Metal3")
        else:
            stack(self.block, x, y, "Metal1", "Metal4")
            self.block.via(x, track, "Metal3", "Metal4")
        self.block.wire(layer, [(x, y), (x, track)], W)
        self.xs[net].append(x)

    def tap(self, net, x):
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            if len(xs) > 1:
                self.block.wire("Metal3", [(min(xs), self.y[net]), (max(xs), self.y[net])], W)


def drops_of(block, kind, devices, x, edge, gate, supply, layer):
    """Places a row on block; returns its devices, the drops that it needs and its combs.

    On Metal4 the stacks are too wide for neighbouring strips, so a net on several strips of
    one device is joined by a Metal2 comb across the fingers and drops from one strip only.
    """
    gap, reach = (0.8, 0.37) if layer == "Metal2" else (1.0, 0.47)
    placed, drops, combs = [], [], []
    for w, l, ng, nets, gate_net in devices:
        y = edge if gate == "bottom" else round(edge - w / ng, 3)
        device = block.mos(kind, x, y, w, l, ng, gate=gate)
        strips = sorted(device["source"] + device["drain"])
        bar = device["gate"]
        pad_y = y + 0.2 if gate == "bottom" else edge - 0.2
        if gate_net:
            drops.append((gate_net, x - reach, round((bar[1] + bar[3]) / 2, 3)))
        chosen = []
        for net in dict.fromkeys(nets):
            if not net or net == supply:
                continue
            mine = [centre(strip) for strip, other in zip(strips, nets) if other == net]
            if layer == "Metal4" and len(mine) > 1:
                combs.append((mine, round(edge - 0.9 - 0.6 * len(combs), 3) if gate == "top"
                              else round(edge + 0.9 + 0.6 * len(combs), 3)))
                mine = [max(mine, key=lambda at: min([abs(at - c) for c in chosen] or [9]))]
            for at in mine:
                drops.append((net, at, pad_y))
                chosen.append(at)
        placed.append((device, strips, x, reach))
        x = round(device["active"][2] + gap, 3)
    return placed, drops, combs


def row(block, channel, kind, devices, x, edge, gate, supply_y=None, supply=None, layer="Metal2"):
    """A row of transistors from the first clear start at or right of x.

    Each device is (w, l, ng, strip nets, gate net). NMOS rows (gate="bottom") have their
    active bottoms at edge, PMOS rows their tops. Strips of the supply net run to the tie at
    supply_y, the others drop to the channel, and each gate bar runs out to the left of its
    device to a drop of its own. Returns the active boxes and the sorted strips.
    """
    scratch = Block("scratch")
    for step in range(80):
        start = round(x + 0.05 * step, 3)
        _, drops, _ = drops_of(scratch, kind, devices, start, edge, gate, supply, layer)
        if not any(channel.clashes(net, dx, dy, layer) for net, dx, dy in drops):
            break
    else:
        raise ValueError("no clear start for the row")
    placed, drops, combs = drops_of(block, kind, devices, start, edge, gate, supply, layer)
    for (device, strips, left, reach), (w, l, ng, nets, gate_net) in zip(placed, devices):
        bar = device["gate"]
        block.box("Metal1", left - reach - 0.15, bar[1], bar[2], bar[3])
        for strip, net in zip(strips, nets):
            if net == supply:
                extend(block, strip, supply_y)
    for xs, y in combs:
        for at in xs:
            block.via(at, y, "Metal1", "Metal2")
        block.wire("Metal2", [(min(xs), y), (max(xs), y)], W)
    gates = {round(left - reach, 3) for device, strips, left, reach in placed}
    for net, dx, dy in drops:
        if round(dx, 3) not in gates:
            block.box("Metal1", dx - 0.145, dy - 0.16, dx + 0.145, dy + 0.16)
        channel.drop(net, dx, dy, layer)
    return [(device["active"], strips) for device, strips, left, reach in placed]


def cap_tab(block, mim, x, y):
    """A via stack from Metal3 to a capacitor's top plate, outside its bottom plate."""
    left, bottom, w, l = mim
    if x < left:
        block.box("TopMetal1", x - 0.82, y - 0.82, left + 0.9, y + 0.82)
    elif x > left + w:
        block.box("TopMetal1", left + w - 0.9, y - 0.82, x + 0.82, y + 0.82)
    else:
        block.box("TopMetal1", x - 0.82, bottom + l - 0.9, x + 0.82, y + 0.82)
    stack(block, x, y, "Metal3", "TopMetal1")


def wake_boost(block):
    """The wake-up boost: level shift, gates and drivers, precharge, output switch and capacitors."""
    # NETS ON THE TRACKS
    upper = Channel(block, ["auxa", "VDDA", "flyc", "levelc", "offc", "levela", "phasec", "kickc", "botc",
                            "kickr"], WAKE_TRACK)
    block.tie("ptap", -EDGE + TIE_WIDTH, WAKE_TIE[0], 3.0, WAKE_TIE[1])
    block.box("Metal1", -EDGE + 0.2, WAKE_TIE[0] + 0.02, -EDGE + 0.5, WAKE_TIE[1] - 0.02)
    vss_y = WAKE_TIE[0] + 0.1

    # NMOS: level shift, inverter, NAND, input inverter, slow kick, NOR and precharge
    nmos = [(1.0, L, 1, ["levelc", None], "VDDA"),          # xnlc: BOOST to levelc
            (0.5, L, 1, ["levelc", "VDDA"], None),          # xnuc: follower, gate BOOST
            (2.0, L, 2, ["VSS", "offc", "VSS"], "levelc"),  # xnoc
            (0.5, L, 1, ["VSS", None], "levelc"),           # xnkd, drain stackc
            (0.5, L, 1, [None, "kickc"], "levela"),         # xnkc, source stackc
            (1.0, L, 1, ["VSS", "phasec"], "levela"),       # xnic
            (0.3, 1.0, 1, ["VSS", "kickr"], "phasec"),      # xnkr
            (2.0, L, 2, ["VSS", "botc", "VSS"], "phasec"),  # xnc1
            (0.5, L, 1, ["VSS", "botc"], "offc"),           # xnc2
            (4.0, L, 4, ["VDDA", "flyc", "VDDA", "flyc", "VDDA"], "auxa")]     # xnpc
    placed = row(block, upper, "nmos", nmos, -19.6, WAKE_NMOS, "bottom", vss_y, "VSS")

    # BOOST: the pass device's drain to the follower's gate bar, on Metal2 above the track
    boost_strip = placed[0][1][1]
    follower = placed[1][0]
    bar_y = WAKE_NMOS - 0.26
    block.via(centre(boost_strip), WAKE_NMOS + 0.2, "Metal1", "Metal2")
    block.via(follower[0] - 0.37, bar_y, "Metal1", "Metal2")
    block.wire("Metal2", [(centre(boost_strip), WAKE_NMOS + 0.2), (centre(boost_strip), WAKE_TRACK + 0.35),
                          (follower[0] - 0.37, WAKE_TRACK + 0.35), (follower[0] - 0.37, bar_y)], W)
    block.label("BOOST", "Metal2", centre(boost_strip), WAKE_TRACK + 0.35)

    # stackc: a Metal1 bridge between the NAND's two NMOS, under the substrate tie
    lower_strip = placed[3][1][1]
    upper_strip = placed[4][1][0]
    bridge = (WAKE_TIE[0] - 0.36, WAKE_TIE[0] - 0.2)
    for strip in (lower_strip, upper_strip):
        block.box("Metal1", strip[0], strip[3], strip[2], bridge[1])
    block.box("Metal1", lower_strip[0], bridge[0], upper_strip[2], bridge[1])

    # LONG VERTICALS ON METAL4
    tie_top = WAKE_PMOS - 2.0 - 0.48
    tie_y = (tie_top - 0.36, tie_top)
    lower_nets = ["gatec", "VDDS", "gater", "kickr", "kickc", "VDDA", "flyc"]
    well_tie_top = tie_y[0] - 0.24 - 0.66 - 0.24
    gate_tie = (well_tie_top - 0.36, well_tie_top)
    gate_edge = gate_tie[0] - 0.48
    lower = Channel(block, lower_nets, gate_edge - 0.5 - 0.9)
    gx, gy, gw, gl = GATEC_MIM
    rx, ry, rw, rl = GATER_MIM
    verticals = [("VDDA", VDDA_X, lower.y["VDDA"], VDDA_JOG), ("levela", LEVELA_X, upper.y["levela"], LEVEL_CROSS[2]),
                 ("kickc", KICKC_X, lower.y["kickc"], upper.y["kickc"]),
                 ("kickr", KICKR_X, lower.y["kickr"], upper.y["kickr"]),
                 ("kickr", KICKR_PLATE_X, ry + rl + 0.3, lower.y["kickr"])]
    for net, x, low, high in verticals:
        upper.reserve(net, x, low, high)
        lower.reserve(net, x, low, high)

    # VDDA PMOS: keeper, inverter, NAND, input inverter, NOR and slow kick
    pmos = [(0.3, 0.5, 1, ["VDDA", "levelc"], "offc"),     # xplc
            (0.3, 0.5, 1, ["VDDA", "offc"], "levelc"),     # xpoc
            (1.0, L, 1, ["VDDA", "kickc"], "levelc"),      # xpkd
            (1.0, L, 1, ["VDDA", "kickc"], "levela"),      # xpkc
            (2.0, L, 2, ["VDDA", "phasec", "VDDA"], "levela"),     # xpic
            (8.0, 0.3, 4, ["VDDA", None, "VDDA", None, "VDDA"], "offc"),        # xpc1, drains pullc
            (8.0, 0.3, 4, [None, "botc", None, "botc", None], "phasec"),        # xpc2, sources pullc
            (1.0, L, 1, ["VDDA", "kickr"], "phasec")]      # xpkr
    placed = row(block, upper, "pmos", pmos, -19.6, WAKE_PMOS, "top", tie_y[1] - 0.02, "VDDA", "Metal4")
    first, last = placed[0][0], placed[-1][0]
    block.box("pSD", first[0] - 0.18, WAKE_PMOS - 2.3, last[2] + 0.18, WAKE_PMOS + 0.3)
    block.tie("ntap", first[0] - 0.2, tie_y[0], VDDA_X + 0.3, tie_y[1])
    nwell(block, first[0] - 0.44, tie_y[0] - 0.24, VDDA_X + 0.54, WAKE_PMOS + 0.31)
    stack(block, VDDA_X, sum(tie_y) / 2, "Metal1", "Metal4")

    # pullc: drains of the first NOR device to sources of the second, on Metal2
    pull_y = WAKE_PMOS - 1.5
    pull = [strip for strip in placed[5][1][1::2]] + [strip for strip in placed[6][1][0::2]]
    for strip in pull:
        block.via(centre(strip), pull_y, "Metal1", "Metal2")
    block.wire("Metal2", [(min(map(centre, pull)), pull_y), (max(map(centre, pull)), pull_y)], W)

    # LOWER ROWS: GATE WELL AND OUTPUT SWITCH WELL
    gate_well = [(0.5, L, 1, ["VDDS", "gatec"], "gater"),     # xpgc
                 (0.3, L, 1, ["VDDS", "gater"], "gatec"),     # xpgr
                 (0.3, L, 1, ["kickc", "gatec"], "gatec"),    # xpcc
                 (0.3, L, 1, ["kickr", "gater"], "gater"),    # xpcr
                 (0.3, L, 1, ["VDDS", "gatewellc"], "VDDA"),  # xpvc
                 (0.3, L, 1, ["VDDA", "gatewellc"], "VDDS")]  # xpac
    # the gate well row hangs from its tie, tops at gate_edge
    gate_devices = [(w, l, ng, nets, g) for w, l, ng, nets, g in gate_well]
    placed = []
    x = -4.05
    for w, l, ng, nets, gate_net in gate_devices:
        y = round(gate_edge - w, 3)
        device = block.mos("pmos", x, y, w, l, ng, gate="bottom")
        strips = sorted(device["source"] + device["drain"])
        bar = device["gate"]
        block.box("Metal1", x - 0.52, bar[1], bar[2], bar[3])
        lower.drop(gate_net, x - 0.37, round((bar[1] + bar[3]) / 2, 3))
        for strip, net in zip(strips, nets):
            if net == "gatewellc":
                extend(block, strip, gate_tie[1] - 0.02)
            else:
                block.box("Metal1", centre(strip) - 0.145, y, centre(strip) + 0.145, y + 0.32)
                lower.drop(net, centre(strip), round(y + 0.15, 3))
        placed.append(device["active"])
        x = round(device["active"][2] + 0.8, 3)
    first, last = placed[0], placed[-1]
    block.box("pSD", first[0] - 0.18, gate_edge - 0.8, last[2] + 0.18, gate_edge + 0.3)
    block.tie("ntap", first[0] - 0.2, gate_tie[0], last[2] + 0.2, gate_tie[1])
    nwell(block, first[0] - 0.44, gate_edge - 0.5 - 0.31, last[2] + 0.44, gate_tie[1] + 0.24)

    switch_edge = lower.y["flyc"] - 0.9
    switch_tie = (switch_edge - 2.0 - 0.84, switch_edge - 2.0 - 0.48)
    switch = [(8.0, L, 4, ["VDDS", "flyc", "VDDS", "flyc", "VDDS"], "gatec"),    # xppc
              (2.0, L, 1, ["VDDS", "wellc"], "flyc"),       # xpwc1
              (2.0, L, 1, ["flyc", "wellc"], "VDDS")]       # xpwc2
    placed = row(block, lower, "pmos", switch, -4.05, switch_edge, "top", switch_tie[1] - 0.02, "wellc", "Metal4")
    first, last = placed[0][0], placed[-1][0]
    block.box("pSD", first[0] - 0.18, switch_edge - 2.3, last[2] + 0.18, switch_edge + 0.3)
    block.tie("ntap", first[0] - 0.2, switch_tie[0], last[2] + 0.2, switch_tie[1])
    nwell(block, first[0] - 0.44, switch_tie[0] - 0.24, last[2] + 0.44, switch_edge + 0.31)

    # CAPACITORS
    for x, y, w, l in (C_MIM, GATEC_MIM, GATER_MIM):
        block.pcell("cmim", x, y, w=f"{w}u", l=f"{l}u")
    cx, cy, cw, cl = C_MIM
    block.box("Metal5", cx - PLATE, cy - PLATE, EDGE, cy + cl + PLATE)
    for x, y, w, l in (GATEC_MIM, GATER_MIM):
        block.box("Metal5", x - PLATE, y - PLATE, x + w + PLATE, y + l + PLATE)

    # C: top plate to both channels, bottom plate from the NOR
    tab_x = cx - PLATE - 0.61
    cap_tab(block, C_MIM, tab_x, upper.y["flyc"])
    cap_tab(block, C_MIM, tab_x, lower.y["flyc"])
    upper.tap("flyc", tab_x)
    lower.tap("flyc", tab_x)
    stack(block, cx - 0.3, upper.y["botc"], "Metal3", "Metal5")
    upper.tap("botc", cx - 0.3)

    # gate-shift capacitors: top plates to the lower channel, bottom plates on Metal4 from
    # the upper one
    cap_tab(block, GATEC_MIM, gx + gw + PLATE + 0.61, lower.y["gatec"])
    lower.tap("gatec", gx + gw + PLATE + 0.61)
    cap_tab(block, GATER_MIM, rx + rw - 1.4, lower.y["gater"])
    lower.tap("gater", rx + rw - 1.4)
    for x, net in ((KICKC_X, "kickc"), (KICKR_X, "kickr")):
        block.via(x, upper.y[net], "Metal3", "Metal4")
        block.via(x, lower.y[net], "Metal3", "Metal4")
        block.wire("Metal4", [(x, upper.y[net]), (x, lower.y[net])], W)
        upper.tap(net, x)
        lower.tap(net, x)
    stack(block, KICKC_X, gy + gl - 0.3, "Metal4", "Metal5")
    plate_y = ry + rl + 0.3
    block.via(KICKR_PLATE_X, lower.y["kickr"], "Metal3", "Metal4")
    block.wire("Metal4", [(KICKR_PLATE_X, lower.y["kickr"]), (KICKR_PLATE_X, plate_y)], W)
    stack(block, KICKR_PLATE_X, plate_y, "Metal4", "Metal5")
    lower.tap("kickr", KICKR_PLATE_X)

    # SUPPLIES AND INPUTS FROM THE CORE
    stack(block, VDDA_CORE, VDDA_JOG, "Metal3", "Metal4")
    block.wire("Metal4", [(VDDA_CORE, -24.66), (VDDA_CORE, VDDA_JOG)], W)
    block.wire("Metal3", [(VDDA_CORE, VDDA_JOG), (VDDA_X, VDDA_JOG)], W)
    stack(block, VDDA_X, VDDA_JOG, "Metal3", "Metal4")
    block.via(VDDA_X, upper.y["VDDA"], "Metal3", "Metal4")
    block.via(VDDA_X, lower.y["VDDA"], "Metal3", "Metal4")
    block.wire("Metal4", [(VDDA_X, VDDA_JOG), (VDDA_X, lower.y["VDDA"])], W)
    upper.tap("VDDA", VDDA_X)
    lower.tap("VDDA", VDDA_X)
    stack(block, LEVELA_X, LEVEL_CROSS[2], "Metal3", "Metal4")
    block.via(LEVELA_X, upper.y["levela"], "Metal3", "Metal4")
    block.wire("Metal4", [(LEVELA_X, LEVEL_CROSS[2]), (LEVELA_X, upper.y["levela"])], W)
    upper.tap("levela", LEVELA_X)
    block.box("TopMetal1", AUXA_X - 0.82, upper.y["auxa"] - 0.82, AUXA_X + 0.82, -28.5)
    stack(block, AUXA_X, upper.y["auxa"], "Metal3", "TopMetal1")
    upper.tap("auxa", AUXA_X)
    stack(block, 0, lower.y["VDDS"], "Metal3", "TopMetal1")
    lower.tap("VDDS", 0)

    upper.draw()
    lower.draw()


def draw():
    block = Block("lapwing_pump")
    top = block.cell
    half = block.layout.create_cell("lapwing_pump_half")
    block.cell = half
    input_x = draw_half(block)
    block.cell = top
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DCplxTrans(1, 0, False, 0, 0)))
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DCplxTrans(1, 180, True, 0, 0)))

    cross(block, GATE_CROSS)
    cross(block, AUX_CROSS)
    cross(block, LEVEL_CROSS)

    # VSS down the axis, from the ring to the lower ties
    block.wire("Metal2", [(0, 0.18), (0, -28.12)], W)
    for y in (0.18, -17.53, -28.12):
        stack(block, 0, y, "Metal1", "Metal2")

    wake_boost(block)
    hold(block)

    block.label("PUMP_A", "Metal1", input_x, -26.7)
    block.label("PUMP_B", "Metal1", -input_x, -26.7)
    block.label("VDDA", "Metal1", 3.0, -5.06)
    block.label("VDDS", "TopMetal1", 0, -25.0)
    block.label("VSS", "Metal1", 10.0, TIE_WIDTH / 2)
    return block
