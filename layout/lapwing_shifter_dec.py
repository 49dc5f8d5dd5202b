"""Decision shifter: pull-downs, cross-coupled keepers and the output and dummy stages mirrored about x = 0."""
from common import Block, TIE_WIDTH, centre

L = 0.13
PMOS_Y = 2.2           # bottom of the PMOS row; the NMOS row starts at y = 0
PULL_X = 0.58          # pull-down and keeper, from the axis
STAGE_X = 2.2          # output or dummy stage, from the axis
CROSS_X = 0.7          # keeper gate via, from the axis
CROSS_Y = {-1: PMOS_Y + 1.0, 1: PMOS_Y + 1.45}   # Metal2 track of NB (left) and NA (right) over the axis
INPUT_Y = {-1: -1.05, 1: -1.5}   # Metal3 track of IN (from the left) and IN_B (from the right) over the axis
TIE_Y = PMOS_Y + 1.72  # bottom of the ntap strip
SUB_Y = -1.25          # bottom of the ptap strip
SUB_TOP = PMOS_Y - 0.8  # top of the ptap side strips, clear of the NWell
PORT_Y = SUB_Y - 0.4   # lower end of the input and VDDA stubs


def place(block, kind, side, offset, y, w, ng, gate):
    """A device whose near edge is offset from the axis on one side (-1 left, 1 right)."""
    width = ng * (L + 0.38) + 0.3
    x = offset if side > 0 else -offset - width
    return block.mos(kind, x, y, w, L, ng, gate)


def gate_down(block, device):
    """Bottom gate bar down to a Metal1-Metal2 via below the device; returns the via's x."""
    x = centre(device["gate"])
    block.box("Metal1", x - 0.145, -0.6, x + 0.145, device["gate"][3])
    block.via(x, -0.6, "Metal1", "Metal2")
    return x


def draw():
    block = Block("lapwing_shifter_dec")
    ports = {}
    input_x = {}
    stage_gate_x = {}

    # NB side on the left with the output stage, NA side on the right with the dummy
    for side, gate_net in ((-1, "IN"), (1, "IN_B")):
        pull = place(block, "nmos", side, PULL_X, 0, 3.0, 2, "bottom")
        keeper = place(block, "pmos", side, PULL_X, PMOS_Y, 0.5, 1, "top")
        stage_n = place(block, "nmos", side, STAGE_X, 0, 2.0, 2, "bottom")
        stage_p = place(block, "pmos", side, STAGE_X, PMOS_Y, 1.5, 2, "top")
        outer = min if side < 0 else max
        inner = max if side < 0 else min

        # pull-down and stage NMOS sources to the ptap strip
        for strip in pull["source"] + stage_n["source"]:
            block.box("Metal1", strip[0], SUB_Y + 0.3, strip[2], strip[3])

        # gates down to Metal2; the stage's gate is the other side's input
        input_x[side] = gate_down(block, pull)
        stage_gate_x[-side] = gate_down(block, stage_n)

        # pull-down drain straight up to the keeper drain
        trunk = pull["drain"][0]
        keeper_drain = outer(keeper["source"] + keeper["drain"], key=centre)
        keeper_source = inner(keeper["source"] + keeper["drain"], key=centre)
        block.box("Metal1", trunk[0], trunk[1], trunk[2], keeper_drain[3])

        # keeper source to the ntap on the axis
        block.box("Metal1", side * 0.16, keeper_source[1], keeper_source[2] if side > 0 else keeper_source[0],
                  keeper_source[3])

        # cross-coupling over the axis to the other keeper's gate
        # Both verticals and both gate stubs reach the upper track, so NA and NB see the same wiring.
        track_y = CROSS_Y[side]
        drain_x = centre(keeper_drain)
        top_y = max(CROSS_Y.values())
        block.via(drain_x, PMOS_Y + 0.25, "Metal1", "Metal2")
        block.wire("Metal2", [(drain_x, PMOS_Y + 0.25), (drain_x, top_y)])
        block.wire("Metal2", [(drain_x, track_y), (-side * CROSS_X, track_y)])
        block.via(-side * CROSS_X, track_y, "Metal1", "Metal2")
        far_bar = (-keeper["gate"][2], keeper["gate"][1], -keeper["gate"][0], keeper["gate"][3])
        block.box("Metal1", -side * (CROSS_X - 0.145), far_bar[1], far_bar[2] if side > 0 else far_bar[0],
                  top_y + 0.105)

        # node out to the stage PMOS gate on Metal2, over its supply strip
        # The via sits above the gate bar, clear of the middle strip.
        gate_x = centre(stage_p["gate"])
        gate_y = stage_p["gate"][3] + 0.16
        block.box("Metal1", gate_x - 0.145, stage_p["gate"][1], gate_x + 0.145, gate_y + 0.145)
        block.via(gate_x, gate_y, "Metal1", "Metal2")
        block.wire("Metal2", [(drain_x, gate_y), (gate_x, gate_y)])

        # stage PMOS sources to the ntap strip
        for strip in stage_p["source"]:
            block.box("Metal1", strip[0], strip[1], strip[2], TIE_Y + 0.1)

        # stage output: the middle strips joined straight across the gap
        n_middle, p_middle = stage_n["drain"][0], stage_p["drain"][0]
        block.box("Metal1", n_middle[0], n_middle[1], n_middle[2], p_middle[3])
        if side < 0:
            ports["OUT"] = (centre(n_middle), (n_middle[3] + p_middle[1]) / 2)
        edge = max(abs(stage_n["active"][0]), abs(stage_n["active"][2]))

    # inputs: each to its own pull-down and, over the axis on Metal3, to the far stage NMOS
    # Every stub runs down to the port row, so IN and IN_B see the same wiring.
    for side, net in ((-1, "IN"), (1, "IN_B")):
        track_y = INPUT_Y[side]
        for x in (input_x[side], stage_gate_x[side]):
            block.wire("Metal2", [(x, -0.6), (x, PORT_Y)], 0.3)
            block.via(x, track_y, "Metal2", "Metal3")
        block.wire("Metal3", [(input_x[side], track_y), (stage_gate_x[side], track_y)])
        ports[net] = (input_x[side], PORT_Y)

    # ptap strip below the NMOS, with sides up to the gap
    side_x = edge + 0.3
    block.tie("ptap", -side_x - TIE_WIDTH, SUB_Y, side_x + TIE_WIDTH, SUB_Y + TIE_WIDTH)
    for x in (-side_x - TIE_WIDTH, side_x):
        block.tie("ptap", x, SUB_Y + TIE_WIDTH, x + TIE_WIDTH, SUB_TOP, metal=False)
        block.box("Metal1", x + 0.02, SUB_Y + 0.02, x + TIE_WIDTH - 0.02, SUB_TOP - 0.02)
    ports["VSS"] = (-side_x - TIE_WIDTH / 2, SUB_TOP / 2)

    # ntap strip above the PMOS and down the axis between the keepers
    block.tie("ntap", -edge, TIE_Y, edge, TIE_Y + TIE_WIDTH)
    block.tie("ntap", -TIE_WIDTH / 2, PMOS_Y, TIE_WIDTH / 2, TIE_Y, metal=False)
    block.box("Metal1", -TIE_WIDTH / 2 + 0.02, PMOS_Y + 0.02, TIE_WIDTH / 2 - 0.02, TIE_Y + 0.1)
    well = edge + 0.31
    block.box("NWell", -well, PMOS_Y - 0.31, well, TIE_Y + TIE_WIDTH + 0.24)
    ports["VDDD"] = (0, TIE_Y + TIE_WIDTH / 2)

    # VDDA reaches no device. Its pin is a bare Metal2 stub on the axis between the inputs, away from NA and NB.
    block.wire("Metal2", [(0, PORT_Y), (0, SUB_Y + 0.4)], 0.3)
    ports["VDDA"] = (0, PORT_Y)

    for net, (x, y) in ports.items():
        block.label(net, "Metal2" if net in ("IN", "IN_B", "VDDA") else "Metal1", x, y)
    return block
