"""Sampling switches: two NMOS mirrored about the differential axis."""
from common import Block, TIE_WIDTH, sizing

W = sizing("sampler_w")
L = sizing("sampler_l")
FINGERS = 4       # 1.54 um fingers; the top plate takes the two inner drains only
GAP = 1.2         # between the two switches, across the axis


def draw():
    block = Block("lapwing_sampler")
    width = FINGERS * (L + 0.38) + 0.3
    axis = width + GAP / 2

    ports = {}
    for side, (input_net, top_net) in (( -1, ("INP", "TOPP")), (1, ("INN", "TOPN"))):
        x0 = 0 if side < 0 else 2 * axis - width
        device = block.mos("nmos", x0, 0, W, L, FINGERS)
        finger = device["finger"]

        # input on the outer strips, joined below the active
        below = -0.6
        for left, bottom, right, top in device["source"]:
            block.box("Metal1", left, below, right, bottom)
        xs = [(s[0] + s[2]) / 2 for s in device["source"]]
        block.wire("Metal1", [(min(xs), below), (max(xs), below)], 0.16)

        # top plate on the inner strips, through Metal2 to the outer side
        ys = finger / 2
        for left, bottom, right, top in device["drain"]:
            block.via((left + right) / 2, ys, "Metal1", "Metal2")
        inner = [(s[0] + s[2]) / 2 for s in device["drain"]]
        outer_x = (x0 - 1.3) if side < 0 else (x0 + width + 1.3)
        block.wire("Metal2", [(min(inner + [outer_x]), ys), (max(inner + [outer_x]), ys)], 0.3)
        ports[top_net] = (outer_x, ys)

        # input leaves downwards on Metal2, over the substrate ring
        mid = (x0 + width / 2)
        block.via(mid, below, "Metal1", "Metal2")
        block.wire("Metal2", [(mid, below), (mid, below - 1.4)], 0.3)
        ports[input_net] = (mid, below - 1.4)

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
