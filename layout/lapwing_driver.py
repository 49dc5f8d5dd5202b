"""Switch driver: two inverters on VDDS, gates meeting between the NMOS and PMOS rows."""
from common import Block, TIE_WIDTH, centre, sizing

L = sizing("driver_l")
WN1, WP1 = sizing("driver_wn1"), sizing("driver_wp1")
WN2, WP2 = sizing("driver_wn2"), sizing("driver_wp2")
FINGERS2 = 2
GAP = 0.86                # NMOS to PMOS active; gate bars meet in it, contacts 0.18 apart
SECOND_X = 1.02           # second stage, clear of the first stage's drain jog


def draw():
    block = Block("lapwing_driver")
    finger_n, finger_p = WN2 / FINGERS2, WP2 / FINGERS2

    def stage(x, wn, wp, fingers):
        n = block.mos("nmos", x, -wn / fingers, wn, L, fingers, "top")
        p = block.mos("pmos", x, GAP, wp, L, fingers, "bottom")
        block.box("Metal1", n["gate"][0], n["gate"][1], n["gate"][2], p["gate"][3])
        first, last = n["poly"][0], n["poly"][-1]
        left = min(first[0], sum(first) / 2 - 0.15)
        block.box("GatPoly", left, 0.07, max(last[1], sum(last) / 2 + 0.15), GAP - 0.07)
        return n, p

    n1, p1 = stage(0.0, WN1, WP1, 1)
    n2, p2 = stage(SECOND_X, WN2, WP2, FINGERS2)

    # RAILS
    ptap_y = -finger_n - 0.35 - TIE_WIDTH
    ntap_y = GAP + finger_p + 0.48
    right = SECOND_X + n2["active"][2] - n2["active"][0]
    block.tie("ptap", -0.1, ptap_y, right + 0.1, ptap_y + TIE_WIDTH)
    block.tie("ntap", -0.1, ntap_y, right + 0.1, ntap_y + TIE_WIDTH)
    block.box("NWell", -0.34, GAP - 0.31, right + 0.34, ntap_y + TIE_WIDTH + 0.24)
    block.box("pSD", -0.18, GAP - 0.3, right + 0.18, GAP + finger_p + 0.3)
    for strip in n1["source"] + n2["source"]:
        block.box("Metal1", strip[0], ptap_y + 0.1, strip[2], strip[3])
    for strip in p1["source"] + p2["source"]:
        block.box("Metal1", strip[0], strip[1], strip[2], ntap_y + 0.1)

    # FIRST STAGE DRAIN to the second stage's gate
    # It jogs clear of the first stage's own gate bar on its way across the gap.
    n_drain, p_drain = n1["drain"][0], p1["drain"][0]
    jog = (n1["gate"][2] + 0.18, n1["gate"][2] + 0.34)
    block.box("Metal1", n_drain[0], -0.16, jog[1], 0.0)
    block.box("Metal1", p_drain[0], GAP, jog[1], GAP + 0.16)
    block.box("Metal1", jog[0], -0.16, jog[1], GAP + 0.16)
    middle_y = GAP / 2
    block.box("Metal1", jog[0], middle_y - 0.08, centre(n2["gate"]), middle_y + 0.08)

    # OUTPUT on Metal2 over the second stage's gate bar
    out_x = centre(n2["drain"][0])
    block.via(out_x, -finger_n / 2, "Metal1", "Metal2", rotation=90)
    block.via(out_x, GAP + finger_p / 2, "Metal1", "Metal2", columns=2, rotation=90)
    block.wire("Metal2", [(out_x, -finger_n / 2), (out_x, GAP + finger_p / 2)], 0.21)

    # INPUT from the left on Metal2
    in_x = -0.35
    block.box("Metal1", in_x - 0.08, middle_y - 0.08, centre(n1["gate"]), middle_y + 0.08)
    block.via(in_x, middle_y, "Metal1", "Metal2", rotation=90)
    block.box("Metal2", in_x - 0.1, middle_y - 0.38, in_x + 0.1, middle_y + 0.38)    # Metal2 area

    block.label("IN", "Metal2", in_x, middle_y)
    block.label("OUT", "Metal2", out_x, middle_y)
    block.label("VSS", "Metal1", 0.3, ptap_y + TIE_WIDTH / 2)
    block.label("VDDS", "Metal1", 0.3, ntap_y + TIE_WIDTH / 2)
    return block
