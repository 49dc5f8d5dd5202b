"""Gate shifter: cross-coupled pair and output inverters mirrored about the axis, input inverter below."""
import math

from common import Block, TIE_WIDTH, centre

L = 0.13
DEVICE = 0.81     # active width of a one-finger device
PITCH = 1.02      # outer column to the pull-down, actives 0.21 apart
LOAD_SHIFT = 0.36 # the load sits nearer the axis than its pull-down
SPLIT = 0.6       # between the two loads across the axis
GAP = 0.86        # NMOS to PMOS active; the inverter gate bars meet in it, contacts 0.18 apart
PMOS_Y = GAP
TRACK = (0.18, 0.34)  # drain net to the inverter gate, 0.18 above the NMOS strips
DROP = 0.25       # low's drop from the left load's gate bar
OVER = 0.24       # high's Metal2 above low's Metal1
TAP_Y = 2.08      # VDDS ntap, 0.18 clear of high's landing pad
PTAP_Y = -2.03    # VSS ptap, under the vias on the pull-down gates


def via(block, x, y, vertical=True):
    """Metal1 to Metal2, the long side of the pads along a vertical strip when vertical."""
    block.via(x, y, "Metal1", "Metal2", rotation=90 if vertical else 0)


def draw():
    block = Block("lapwing_shifter_up")
    axis = PITCH + LOAD_SHIFT + DEVICE + SPLIT / 2

    def device(kind, x, y, w, gate, side):
        """A device at x in the left half's frame, mirrored on the right; strips listed outer first."""
        left = x if side < 0 else 2 * axis - x - DEVICE
        terminals = block.mos(kind, left, y, w, L, 1, gate)
        strips = sorted(terminals["source"] + terminals["drain"])
        terminals["strips"] = strips if side < 0 else strips[::-1]
        return terminals

    def join_gates(lower, upper):
        """Gate bars of an inverter meeting between its NMOS and PMOS."""
        block.box("Metal1", lower["gate"][0], lower["gate"][1], lower["gate"][2], upper["gate"][3])
        middle = (lower["poly"][0][0] + lower["poly"][0][1]) / 2
        block.box("GatPoly", middle - 0.15, lower["active"][3] + 0.07, middle + 0.15, upper["active"][1] - 0.07)

    nets = {}
    halves = {}
    for side, output in ((-1, "OUT"), (1, "OUT_B")):
        # OUTPUT INVERTER
        n_out = device("nmos", 0.0, -0.3, 0.3, "top", side)
        p_out = device("pmos", 0.0, PMOS_Y, 0.6, "bottom", side)
        join_gates(n_out, p_out)
        out_strip = n_out["strips"][0]
        out_x = centre(out_strip)
        block.box("Metal1", out_strip[0], -0.55, out_strip[2], out_strip[3])
        via(block, out_x, -0.15)
        via(block, out_x, PMOS_Y + 0.3)
        block.wire("Metal2", [(out_x, -0.15), (out_x, PMOS_Y + 0.3)])
        nets[output] = (out_x, GAP / 2 + 0.1)

        # CROSS-COUPLED PAIR (pull-down gate below, load gate above)
        n_pull = device("nmos", PITCH, -1.0, 1.0, "bottom", side)
        p_load = device("pmos", PITCH + LOAD_SHIFT, PMOS_Y, 0.3, "top", side)
        n_drain, p_drain = n_pull["strips"][1], p_load["strips"][1]
        # drain across the gap and along to the inverter gate
        block.box("Metal1", n_drain[0], n_drain[3], n_drain[2], TRACK[1])
        far = p_drain[2] if side < 0 else p_drain[0]
        block.box("Metal1", centre(n_out["gate"]), TRACK[0], far, TRACK[1])
        block.box("Metal1", p_drain[0], TRACK[0], p_drain[2], PMOS_Y)

        # sources to the rails, the inner ones bridged to the outer ones
        n_source = n_out["strips"][1]
        block.box("Metal1", n_source[0], PTAP_Y + 0.3, n_source[2], n_source[3])
        xs = [n_source[0], n_source[2], n_pull["strips"][0][0], n_pull["strips"][0][2]]
        block.box("Metal1", min(xs), -0.23, max(xs), -0.07)
        p_source = p_out["strips"][1]
        block.box("Metal1", p_source[0], p_source[1], p_source[2], TAP_Y + 0.1)
        xs = [p_source[0], p_source[2], p_load["strips"][0][0], p_load["strips"][0][2]]
        block.box("Metal1", min(xs), PMOS_Y + 0.07, max(xs), PMOS_Y + 0.23)

        halves[side] = {"drain_x": centre(p_drain), "p_drain": p_drain, "out_source": n_source,
                        "n_gate": n_pull["gate"], "p_gate": p_load["gate"]}

    # CROSS-COUPLING above the PMOS row
    # The chords cross once. low, whose rise sets the delay, stays on Metal1: along the right load's
    # gate bar and down beside the left load's gate onto its drain. high goes over it on Metal2.
    left, right = halves[-1], halves[1]
    bar, landing = right["p_gate"], left["p_gate"]
    drop = (landing[2] + DROP, landing[2] + DROP + 0.16)
    strip = left["p_drain"]
    block.box("Metal1", drop[0], bar[1], bar[2], bar[3])
    block.box("Metal1", drop[0], strip[1], drop[1], bar[3])
    block.box("Metal1", strip[0], strip[1], drop[1], strip[3])
    over_y = bar[3] + OVER
    landing_x = centre(landing)
    high_via_y = TRACK[1] + 0.18 + 0.145
    via(block, right["drain_x"], high_via_y)
    via(block, landing_x, over_y)
    block.box("Metal1", landing_x - 0.105, landing[3] - 0.05, landing_x + 0.105, over_y)
    block.wire("Metal2", [(right["drain_x"], high_via_y), (right["drain_x"], over_y), (landing_x, over_y)])

    # INPUT INVERTER under the right pull-down, on VDDD
    # The NMOS drain rises straight into the pull-down's gate; the ptap breaks around it.
    inb_x = centre(right["n_gate"])
    in_left = inb_x - DEVICE + 0.15
    n_in_y = right["n_gate"][1] - 0.43 - 0.3
    p_in_y = n_in_y - GAP - 0.6
    n_in = block.mos("nmos", in_left, n_in_y, 0.3, L, 1, "bottom")
    p_in = block.mos("pmos", in_left, p_in_y, 0.6, L, 1, "top")
    n_strips = sorted(n_in["source"] + n_in["drain"])
    p_strips = sorted(p_in["source"] + p_in["drain"])
    join_gates(p_in, n_in)
    block.box("Metal1", n_strips[1][0], n_strips[1][1], n_strips[1][2], right["n_gate"][3])
    via(block, inb_x, n_in_y + 0.15)
    via(block, inb_x, p_in_y + 0.3)
    block.wire("Metal2", [(inb_x, p_in_y + 0.3), (inb_x, n_in_y + 0.15)])
    vddd_tap = p_in_y - 0.48 - TIE_WIDTH
    block.box("Metal1", p_strips[0][0], vddd_tap + 0.1, p_strips[0][2], p_strips[0][1])

    # IN along under the inverter and up to the left pull-down on Metal2
    gate_y = (n_in["gate"][1] + p_in["gate"][3]) / 2
    pull_via_y = left["n_gate"][1] - 0.06
    in_x = centre(left["n_gate"])
    block.box("Metal1", in_x - 0.08, gate_y - 0.08, n_in["gate"][0], gate_y + 0.08)
    via(block, in_x, gate_y)
    via(block, in_x, pull_via_y, vertical=False)
    block.wire("Metal2", [(in_x, gate_y), (in_x, pull_via_y)])
    nets["IN"] = (in_x, PTAP_Y - 0.25)

    # TIES AND WELLS
    # one select over the PMOS row, whose devices' own are 0.21 to 0.24 apart
    right_edge = 2 * axis
    block.box("pSD", -0.18, PMOS_Y - 0.3, right_edge + 0.18, PMOS_Y + 0.9)
    # ends on a 10 nm grid keep the tie contacts on the 5 nm grid
    block.tie("ptap", -0.1, PTAP_Y, math.floor((in_left - 0.27) * 100) / 100, PTAP_Y + TIE_WIDTH)
    block.tie("ptap", math.ceil((in_left + DEVICE + 0.5) * 100) / 100, PTAP_Y, right_edge + 0.1, PTAP_Y + TIE_WIDTH)
    source = n_strips[0]
    block.box("Metal1", in_left - 0.45, n_in_y + 0.12, source[2], n_in_y + 0.28)
    # the right piece joins the rest on Metal2 above the complement's via
    jumper_y = n_in_y + 0.72
    block.box("Metal1", source[0], source[3], source[2], jumper_y + 0.145)
    via(block, centre(source), jumper_y)
    via(block, centre(right["out_source"]), jumper_y)
    block.wire("Metal2", [(centre(source), jumper_y), (centre(right["out_source"]), jumper_y)])
    block.tie("ntap", -0.1, TAP_Y, right_edge + 0.1, TAP_Y + TIE_WIDTH)
    block.box("NWell", -0.34, PMOS_Y - 0.31, right_edge + 0.34, TAP_Y + TIE_WIDTH + 0.24)
    tap_middle, tap_half = in_left + DEVICE / 2, 0.8
    block.tie("ntap", tap_middle - tap_half, vddd_tap, tap_middle + tap_half, vddd_tap + TIE_WIDTH)
    block.box("NWell", tap_middle - tap_half - 0.24, vddd_tap - 0.24, tap_middle + tap_half + 0.24, p_in_y + 0.6 + 0.31)

    nets["VSS"] = (0.3, PTAP_Y + TIE_WIDTH / 2)
    nets["VDDS"] = (0.3, TAP_Y + TIE_WIDTH / 2)
    nets["VDDD"] = (tap_middle, vddd_tap + TIE_WIDTH / 2)
    for net, (x, y) in nets.items():
        block.label(net, "Metal1" if net.startswith("V") else "Metal2", x, y)
    return block
