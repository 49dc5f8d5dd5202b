"""Sampling switches: two NMOS mirrored about the differential axis."""
from common import Block, TIE_WIDTH, sizing

W = sizing("sampler_w")
L = sizing("sampler_l")
FINGERS = 1       # the sized width in one finger: split fingers simulate weaker at ss (narrow-width shift)
GAP = 1.2         # between the two switches, across the axis


def draw():
    block = Block("lapwing_sampler")
    width = FINGERS * (L + 0.38) + 0.3
    axis = width + GAP / 2

    ports = {}
    for side, (input_net, top_net) in ((-1, ("INP", "TOPP")), (1, ("INN", "TOPN"))):
        x0 = 0 if side < 0 else 2 * axis - width
        device = block.mos("nmos", x0, 0, W, L, FINGERS)
        finger = device["finger"]
        strips = sorted(device["source"] + device["drain"])
        outer, inner = (strips[0], strips[-1]) if side < 0 else (strips[-1], strips[0])

        # input on the outer strip, leaving downwards on Metal2 over the substrate ring
        below = -0.6
        input_x = (outer[0] + outer[2]) / 2
        block.box("Metal1", outer[0], below - 0.15, outer[2], outer[1])
        block.via(input_x, below, "Metal1", "Metal2")
        block.wire("Metal2", [(input_x, below), (input_x, below - 1.4)], 0.3)
        ports[input_net] = (input_x, below - 1.4)

        # top plate on the inner strip, through a via column and Metal2 to the outer side
        ys = finger / 2
        top_x = (inner[0] + inner[2]) / 2
        block.via(top_x, ys, "Metal1", "Metal2", rows=8)
        outer_x = (x0 - 1.3) if side < 0 else (x0 + width + 1.3)
        block.wire("Metal2", [(min(top_x, outer_x), ys), (max(top_x, outer_x), ys)], 0.3)
        ports[top_net] = (outer_x, ys)

        ports.setdefault("gate_bars", []).append(device["gate"])

    # gate bars joined across the axis, the port at its middle
    bars = ports.pop("gate_bars")
    gate_y = (bars[0][1] + bars[0][3]) / 2
    block.wire("Metal1", [(bars[0][0] + 0.1, gate_y), (bars[1][2] - 0.1, gate_y)], 0.16)
    block.via(axis, gate_y, "Metal1", "Metal2")
    block.wire("Metal2", [(axis, gate_y), (axis, gate_y + 1.4)], 0.3)
    ports["GATE"] = (axis, gate_y + 1.4)

    # substrate ring
    margin = 0.5
    x1, x2 = -margin - TIE_WIDTH, 2 * axis + margin + TIE_WIDTH
    y1, y2 = -0.6 - 0.3 - margin - TIE_WIDTH, gate_y + 0.3 + margin + TIE_WIDTH
    block.tie_ring("ptap", x1, y1, x2, y2)
    ports["VSS"] = (x1 + TIE_WIDTH / 2, (y1 + y2) / 2)

    for net, (x, y) in ports.items():
        block.label(net, "Metal1" if net == "VSS" else "Metal2", x, y)
    return block
