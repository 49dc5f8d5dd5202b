"""Charge pump: the two phases mirrored about a vertical axis, the hold capacitors beneath and beside them."""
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
HOLD_BELOW = (41.4, 65.2)   # w, l: 4.06 pF, as wide as the core's capacitor columns
HOLD_SIDE = (55.4, 95.5)    # w, l: 7.95 pF, under the kit's 8 pF maximum, plate from ring edge to ring edge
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
    """Hold capacitors below and beside the core, ring beneath their outer edges."""
    below_w, below_l = HOLD_BELOW
    side_w, side_l = HOLD_SIDE
    below_top = BOOST_MIM[1] - TM1_SPACE - 0.12    # the PCell's TopMetal1 may reach past its MIM
    below = (-EDGE + PLATE, below_top - below_l)
    side = (EDGE + 0.6 + PLATE, below[1])        # M5.f from the column's plates
    block.pcell("cmim", *below, w=f"{below_w}u", l=f"{below_l}u")
    block.pcell("cmim", *side, w=f"{side_w}u", l=f"{side_l}u")

    # ring under the plates' outer edges
    left, bottom = -EDGE, below[1] - PLATE
    right, top = side[0] + side_w + PLATE, TIE_WIDTH
    block.tie_ring("ptap", left, bottom, right, top)
    strap(block, (left, bottom, EDGE, below_top + PLATE), ("left", "bottom"))
    strap(block, (side[0] - PLATE, bottom, right, top), ("bottom", "right", "top"))

    # top plates joined on TopMetal1, the core's VDDS strap from the axis
    middle = below[1] + below_l / 2
    block.box("TopMetal1", EDGE - 5, middle - 5, EDGE + 6, middle + 5)
    block.box("TopMetal1", -4.88, -19.82, 4.88, -18.18)
    block.box("TopMetal1", -1.5, below_top - 1.0, 1.5, -18.18)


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

    hold(block)

    block.label("PUMP_A", "Metal1", input_x, -26.7)
    block.label("PUMP_B", "Metal1", -input_x, -26.7)
    block.label("VDDA", "Metal1", 3.0, -5.06)
    block.label("VDDS", "TopMetal1", 0, -25.0)
    block.label("VSS", "Metal1", 10.0, TIE_WIDTH / 2)
    return block
