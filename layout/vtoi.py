# V-to-I converter layout
import sys

from draw import CUT, HEAD, STUB, Drawing

# Floor plan, in um from the lower edge of the first unit's body
#
# | part                 | x              | y              | holds                                   |
# |----------------------|----------------|----------------|-----------------------------------------|
# | string row           | -3.0 to 449.5  | -2.3 to 10.4   | dummy, 149 units on a 3.0 pitch, dummy  |
# | node tracks          | 0.8 to 456.2   | -6.1 to -2.8   | fb and segment nodes on two met2 levels |
# | follower, obs switch | 4.6 to 12.4    | -11.3 to -6.6  | gate, drain and obs pins, p-tap         |
# | isolation resistor   | 12.1 to 96.9   | -14.3 to -13.0 | 0.69 x 80, rep_iso on its left head     |
# | segment switches     | 261.1 to 454.9 | -22.2 to -6.6  | 4 fingers of 15 um each, p-tap beside   |
# | inverters            | 259.0 to 454.7 | -27.5 to -22.8 | p-tap, NMOS, PMOS and n-tap in one well |
# | ground rail          | -4.5 to 456.2  | -28.4 to -27.8 | p-tap strip under met1                  |
#
# Unit 0 starts at fb on its lower head. Units alternate, so every segment node falls on a
# lower strap and the string ends on the upper head of unit 148.
FIXED_UNITS = 86
BITS = 6
UNITS = FIXED_UNITS + 2 ** BITS - 1
UNIT_W, UNIT_L = 2.5, 8.13
GAP = 0.5
PITCH = UNIT_W + GAP

TRACK_A, TRACK_B = -3.5, -5.3
TRACK_HALF = 0.75
SWITCH_FINGERS, SWITCH_FINGER_W = 4, 15.0
COLUMN_W = 0.4
SWITCH_TOP = -6.6
# Switches 2, 1 and 0 sit in order to the right of their nodes, which keeps every node track on
# one of two met2 levels.
SWITCH_X = {5: 262.0, 4: 358.0, 3: 404.0, 2: 413.5, 1: 427.5, 0: 452.0}
TAP_A = (-23.2, -22.79)
INV_N_Y, INV_P_Y = -24.2, -25.86
WELL = (-27.5, -24.6)
TAP_N = (-27.2, -26.79)
RAIL = (-28.3, -27.89)


def via_array(d, x1, y1, x2, y2):
    """Fill a met1/met2 overlap with vias, the pads enclosing them."""
    d.box("met1", x1, y1, x2, y2)
    d.box("met2", x1, y1, x2, y2)
    d.cuts("via", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)


def track(d, level, x1, x2):
    d.box("met2", x1, level - TRACK_HALF, x2, level + TRACK_HALF)


def column_to(d, x, top, level):
    """Run a column's met1 up to a track and land it on two vias."""
    d.box("met1", x - STUB / 2, top, x + STUB / 2, level + 0.33)
    for y in (level - 0.17, level + 0.17):
        d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw_string(d):
    """Draw the unit row and its straps, and return the segment nodes' strap centres."""
    # Junction between two units: 24 mcons a head at 9.3 Ohm each is 0.39 Ohm, and the met1
    # strap, 3.0 um between head centres over 2.16 um at 0.125 Ohm/sq, is 0.17 Ohm, so a
    # junction costs 0.95 Ohm. Segment 5 then carries 30 Ohm of wiring (0.025 unit) and the
    # fixed part 82 Ohm, both in proportion to their units. The li under the mcons sits on the
    # licon slots, so no current runs along it.
    heads = []
    for unit in range(-1, UNITS + 1):
        heads.append(d.resistor(unit * PITCH, 0.0, UNIT_W, UNIT_L))
    d.implants(-PITCH, -HEAD, (UNITS + 1) * PITCH + UNIT_W, UNIT_L + HEAD)
    lower = {}
    for node in range(1, UNITS):
        side = 0 if node % 2 == 0 else 1
        left, right = heads[node][side], heads[node + 1][side]
        d.box("met1", left[0], left[1], right[2], right[3])
        if side == 0:
            lower[node] = node * PITCH - GAP / 2

    # dummies tied to ground on their outer sides, the last unit's upper head through the
    # right dummy's upper head
    last, right_dummy = heads[UNITS], heads[UNITS + 1]
    d.box("met1", last[1][0], last[1][1], right_dummy[1][2], right_dummy[1][3])
    ground_x = {"left": -PITCH - 1.0, "right": (UNITS + 1) * PITCH + 1.0}
    for dummy, x in ((heads[0], ground_x["left"]), (right_dummy, ground_x["right"])):
        for head in dummy:
            d.box("met1", min(head[0], x - 0.5), head[1], max(head[2], x + 0.5), head[3])
    d.box("met1", ground_x["left"] - 0.5, RAIL[0] - 0.1, ground_x["left"] + 0.5, heads[0][1][3])
    d.box("met1", ground_x["right"] - 0.5, TRACK_B - 0.5, ground_x["right"] + 0.5, right_dummy[1][3])
    via_array(d, ground_x["right"] - 0.5, TRACK_B - 0.5, ground_x["right"] + 0.5, TRACK_B + 0.5)
    d.label("vss", ground_x["right"], 4.0)
    return lower, heads[1][0], ground_x


def drop(d, x, level):
    """Drop a node from its lower strap to a track on a 1 um met1 wire and a via array."""
    d.box("met1", x - 0.5, level - 0.5, x + 0.5, -2.0)
    via_array(d, x - 0.5, level - 0.5, x + 0.5, level + 0.5)


def switch_column(d, device, index, level):
    """Strap a switch column on 0.4 um met1 up to its track and land it on four vias."""
    x = device["columns"][index]
    d.column_met1(device, index)
    d.box("met1", x - COLUMN_W / 2, device["y"][0] - 0.04, x + COLUMN_W / 2, level + 0.67)
    for y in (level - 0.51, level - 0.17, level + 0.17, level + 0.51):
        d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw_switch(d, bit, x0, drain_level, source_level):
    """Draw a segment switch as four fingers of 15 um, and return its gate bar's x range."""
    # 0.6 um pitch columns, drains on the outer and middle ones
    low = SWITCH_TOP - SWITCH_FINGER_W
    device = d.mos(x0, low, SWITCH_FINGER_W, 0.15, fingers=SWITCH_FINGERS, pad=None)
    for index in range(len(device["columns"])):
        switch_column(d, device, index, drain_level if index % 2 == 0 else source_level)

    # gates joined by a poly bar under the diffusion
    bar = (low - 0.6, low - 0.27)
    for left, right in device["gates"]:
        d.box("poly", left, bar[0], right, low)
    first, last = device["gates"][0][0], device["gates"][-1][1]
    d.box("poly", first, bar[0], last, bar[1])
    middle = sum(bar) / 2
    d.cuts("licon", first + 0.05, middle - 0.085, last - 0.05, middle + 0.085, CUT, 0.17)
    d.box("npc", first - 0.05, middle - 0.185, last + 0.05, middle + 0.185)
    d.box("li1", first, middle - 0.165, last, middle + 0.165)

    # Place a p-tap beside the diffusion, because the inverters' tap strip is beyond the
    # 15 um latch-up reach of the upper half of each finger.
    d.tap(x0 - 0.92, low, x0 - 0.5, SWITCH_TOP)
    return first, last, middle


def draw_inverter(d, bit, x, gate_y):
    """Draw the inverter of one trim bit under its switch, centred on gate x."""
    nmos = d.mos(x - 0.525, INV_N_Y, 0.42, 0.15, pad=None)
    pmos = d.mos(x - 0.525, INV_P_Y, 0.84, 0.15, pad=None, implant="psdm")
    left, right = nmos["gates"][0]
    d.box("poly", left, INV_P_Y - 0.64, right, INV_N_Y + 0.42)
    d.poly_contact(x + 0.15, INV_P_Y - 0.475)
    d.box("poly", left, INV_P_Y - 0.64, x + 0.315, INV_P_Y - 0.31)
    d.label(f"t{bit}", x + 0.15, INV_P_Y - 0.475)

    # sources to the taps on li, drains up to the switch gate on met1
    source = nmos["columns"][0]
    d.box("li1", source - 0.085, INV_N_Y, source + 0.085, TAP_A[1] - 0.04)
    d.box("li1", source - 0.085, TAP_N[0] + 0.04, source + 0.085, INV_P_Y + 0.84)
    drain = nmos["columns"][1]
    d.column_met1(nmos, 1)
    d.column_met1(pmos, 1)
    d.box("met1", drain - STUB / 2, INV_P_Y, drain + STUB / 2, gate_y + 0.145)
    d.box("mcon", drain - 0.085, gate_y - 0.085, drain + 0.085, gate_y + 0.085)

    # tap strip tied down to the ground rail
    tie = x - 1.2
    d.box("mcon", tie - 0.085, sum(TAP_A) / 2 - 0.085, tie + 0.085, sum(TAP_A) / 2 + 0.085)
    d.box("met1", tie - 0.15, RAIL[0], tie + 0.15, TAP_A[1])


def draw_switches(d, lower, ground_x):
    """Draw the six segment switches, their inverters, the node tracks and the n-well."""
    # Bypass wiring of a closed switch: two drops of 0.4 Ohm with nine vias (0.5 Ohm) each, the
    # 1.5 um met2 tracks at 0.083 Ohm/um (1.0 Ohm at bit 0 up to 8.0 Ohm over the 96 um of bit
    # 5), and the switch columns. A column holds 44 licons at 185 Ohm (4.2 Ohm), 42 mcons
    # (0.2 Ohm), 15 um of 0.4 um met1 fed along its length (1.6 Ohm), a riser of up to 1.0 Ohm
    # and four vias (1.1 Ohm). The outer drain columns carry a quarter of the current and the
    # others half, so both sides weigh 0.875 of one column: 3.7 Ohm of licons and 3.2 Ohm of
    # metal. The worst, bit 5, is 17 Ohm, 1.4% of a unit, beside the 15 Ohm of the switch
    # itself.
    nodes = {bit: lower[FIXED_UNITS + sum(2 ** k for k in range(bit + 1, BITS))] for bit in range(BITS)}
    level = {bit: TRACK_A if bit % 2 == 0 else TRACK_B for bit in range(BITS)}
    level[-1] = TRACK_B
    spans = {bit: [nodes[bit] - 0.5, nodes[bit] + 0.5] for bit in range(BITS)}
    spans[-1] = [ground_x["right"] - 0.5, ground_x["right"] + 0.5]
    width = 0.45 * (SWITCH_FINGERS + 1) + 0.15 * SWITCH_FINGERS
    for bit in range(BITS):
        drop(d, nodes[bit], level[bit])
        x0 = SWITCH_X[bit]
        first, last, bar_y = draw_switch(d, bit, x0, level[bit], level[bit - 1])
        for net in (bit, bit - 1):
            spans[net][0] = min(spans[net][0], x0)
            spans[net][1] = max(spans[net][1], x0 + width)
        draw_inverter(d, bit, (first + last) / 2, bar_y)
    for net, (x1, x2) in spans.items():
        track(d, level[net], x1, x2)

    # ground track down to the rail past switch 0
    end = spans[-1][1] + 0.3
    track(d, TRACK_B, spans[-1][0], end + 1.0)
    via_array(d, end, TRACK_B - 0.5, end + 1.0, TRACK_B + 0.5)
    d.box("met1", end, RAIL[0], end + 1.0, TRACK_B + 0.5)

    # Well, taps and the vdd pin. The well starts 3 um left of switch 5 so that the vdd pad
    # clears the bit 5 tap tie.
    x1, x2 = SWITCH_X[5] - 3.0, end - 0.5
    d.box("nwell", x1, WELL[0], x2, WELL[1])
    d.tap(x1 + 0.4, TAP_N[0], x2 - 0.4, TAP_N[1], kind="n")
    d.tap(x1 + 0.4, TAP_A[0], x2 - 0.4, TAP_A[1])
    middle = sum(TAP_N) / 2
    d.mcons(x1 + 0.5, middle - 0.085, x1 + 1.5, middle + 0.085)
    d.box("met1", x1 + 0.45, middle - 0.145, x1 + 1.55, middle + 0.145)
    d.label("vdd", x1 + 1.0, middle)
    return end + 1.0


def draw_follower(d, fb_head):
    """Draw the follower, the obs switch, the isolation resistor and the fb track."""
    # fb from the first unit's lower head to the follower and obs sources
    fb_x = (fb_head[0] + fb_head[2]) / 2
    d.box("met1", fb_x - 0.5, TRACK_A - 0.5, fb_x + 0.5, fb_head[1] + 0.5)
    via_array(d, fb_x - 0.5, TRACK_A - 0.5, fb_x + 0.5, TRACK_A + 0.5)
    d.label("fb", fb_x, TRACK_A)

    # p-tap within latch-up reach of the follower and the obs switch
    d.tap(4.6, -10.6, 5.02, -6.6)

    follower = d.mos(6.0, -10.6, 4.0, 1.0, pad="bottom")
    d.column_met1(follower, 0)
    column_to(d, follower["columns"][0], -6.6, TRACK_A)
    d.column_met1(follower, 1)
    drain_x = follower["columns"][1]
    d.box("met1", drain_x - STUB / 2, -6.6, drain_x + STUB / 2, TRACK_B)
    d.label("drain", drain_x, TRACK_B)
    gate_x = sum(follower["gates"][0]) / 2
    d.gate_met1(follower, gate_x)
    d.box("met1", gate_x - STUB / 2, follower["pad"] - 0.2, gate_x + STUB / 2, follower["pad"] + 0.2)
    d.label("gate", gate_x, follower["pad"])

    obs = d.mos(10.5, -7.6, 1.0, 1.0, pad="bottom")
    d.column_met1(obs, 0)
    column_to(d, obs["columns"][0], -6.6, TRACK_A)
    gate_x = sum(obs["gates"][0]) / 2
    d.gate_met1(obs, gate_x)
    d.box("met1", gate_x - STUB / 2, obs["pad"] - 0.2, gate_x + STUB / 2, obs["pad"] + 0.2)
    d.label("obs", gate_x, obs["pad"])
    track(d, TRACK_A, fb_x - 0.5, obs["columns"][0] + 0.3)

    # isolation resistor along the fixed part, rep_iso at its left head
    iso = d.resistor(14.5, -14.0, 0.69, 80.0, vertical=False)
    d.column_met1(obs, 1)
    iso_x = obs["columns"][1]
    head = iso[0]
    d.box("met1", iso_x - STUB / 2, head[1], iso_x + STUB / 2, -7.6)
    d.box("met1", iso_x - STUB / 2, head[1], head[2], head[3])
    d.label("rep", (iso[1][0] + iso[1][2]) / 2, (iso[1][1] + iso[1][3]) / 2)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vtoi.gds"
    d = Drawing("vtoi")
    print("vtoi: drawing the string row", flush=True)
    lower, fb_head, ground_x = draw_string(d)
    print("vtoi: drawing the switches, inverters and follower", flush=True)
    right = draw_switches(d, lower, ground_x)
    draw_follower(d, fb_head)

    # ground rail over a p-tap strip
    left = ground_x["left"] - 0.5
    d.tap(left, RAIL[0], right, RAIL[1])
    d.mcons(left + 0.2, sum(RAIL) / 2 - 0.085, right - 0.2, sum(RAIL) / 2 + 0.085)
    d.box("met1", left, RAIL[0] - 0.1, right, RAIL[1] + 0.1)
    d.save(path)
    print(f"vtoi: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
