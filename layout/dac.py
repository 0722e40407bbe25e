# DAC layout
import sys

from draw import HEAD, STUB, Drawing

# Array plan, top row first, for the six active rows and twelve active columns inside the
# dummy ring. Digits are the bit that a unit serves and b marks the bias diode. Every group is
# point-symmetric about the array centre, except that the bit-0 unit and the ninth bias unit
# share the pair of places next to the centre.
PLAN = [
    "555444555424",
    "55555bb42143",
    "55555bbb3334",
    "4333b0b55555",
    "34124bb55555",
    "424555444555",
]
COLUMNS, ROWS = 14, 8
PITCH_X, PITCH_Y = 13.0, 8.8
UNIT_W, UNIT_L = 6.5, 10.0
CASCODE_W, CASCODE_L = 4.0, 0.5
CASCODE_X = 11.2

# The 0.7 um source/drain columns of the switches and drivers let every gate stub run on met1
# beside the column straps, 0.165 um apart.
SWITCH_SD = 0.7

# places inside a cell, relative to its lower left corner
JOG_Y, VSS_Y, TAP_Y, VBN_Y, ODAC_Y = 0.8, 2.0, 7.5, 7.6, 8.2
VBN_GATE_X, ODAC_GATE_X = 10.1, 11.9
LANES = [1.2 + 1.6 * lane for lane in range(6)]

# switch rows, n and p gate tracks and the drivers
TOP_ZONE = {"n5": -2.0, "n4": -2.5, "n3": -3.0, "n2": -3.5, "n1": -4.0, "n0": -4.5, "vdd": -5.0}
MIDDLE_ZONE = {"p5": -7.9, "p4": -8.4, "p3": -8.9, "p2": -9.4, "p1": -9.9, "p0": -10.4,
               "iout": -10.9, "vbn": -11.4}
BOTTOM_ZONE = {"vdd": -14.0, "n0": -14.5, "n1": -15.0, "n2": -15.5, "n3": -16.0, "n4": -16.5,
               "n5": -17.0}
ROW_A_Y, ROW_B_Y = -6.8, -13.1
DRIVER_X = 171.0
VDD_STRAP_X, IOUT_PIN_X = 168.0, 168.6
VBN_STRAP_X, ODAC_STRAP_X = -2.0, -2.6
RING = (-1.0, -1.0, 182.2, 69.3)


def cell_origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def via2(d, x, y):
    """Via2 on a met2 track, under the met3 plane."""
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)


def vss_stack(d, x, y):
    """Drop from li1 to the met3 plane."""
    d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.via(x, y)
    via2(d, x, y)


def fet(d, x, y, width, gates, implant):
    """Draw a short-channel FET row with 0.7 um source/drain columns.

    gates holds one pad side ("top", "bottom" or None) for each 0.15 um gate. The result holds
    the column centres, gate centres and pad centres.
    """
    length = 0.15
    total = SWITCH_SD * (len(gates) + 1) + length * len(gates)
    d.box("diff", x, y, x + total, y + width)
    d.box(implant, x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
    columns, centres, pads = [], [], []
    for index in range(len(gates) + 1):
        centre = x + index * (SWITCH_SD + length) + SWITCH_SD / 2
        columns.append(centre)
        d.licons(centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        d.box("li1", centre - 0.085, y - 0.02, centre + 0.085, y + width + 0.02)
    for index, side in enumerate(gates):
        left = x + SWITCH_SD + index * (SWITCH_SD + length)
        centre = left + length / 2
        centres.append(centre)
        d.box("poly", left, y - 0.13, left + length, y + width + 0.13)
        pad = None
        if side == "top":
            pad = y + width + 0.435
            d.box("poly", left, y + width, left + length, pad)
        elif side == "bottom":
            pad = y - 0.435
            d.box("poly", left, pad, left + length, y)
        if pad is not None:
            d.poly_contact(centre, pad)
        pads.append(pad)
    return {"columns": columns, "gates": centres, "pads": pads, "y": (y, y + width)}


def draw_dummy(d, x0, y0, part):
    """Draw one shorted dummy, the unit or the cascode of a cell, tied to its vss track."""
    if part == "unit":
        device = d.mos(x0, y0, UNIT_W, UNIT_L, pad="top", implant=None)
    else:
        device = d.mos(x0 + CASCODE_X, y0, CASCODE_W, CASCODE_L, pad="top", implant=None)
    d.column_met1(device, 0)
    for offset in (-0.2, 0.2):
        d.via(device["columns"][0], y0 + VSS_Y + offset)
    d.short(device)


def draw_cell(d, x0, y0):
    """Draw one unit with its cascode, and return the cascode drain place."""
    unit = d.mos(x0, y0, UNIT_W, UNIT_L, pad="top", implant=None)
    cascode = d.mos(x0 + CASCODE_X, y0, CASCODE_W, CASCODE_L, pad="top", implant=None)

    # unit drain to cascode source on li1
    d.box("li1", unit["columns"][1] - 0.085, y0 + 1.0, cascode["columns"][0] + 0.085, y0 + 1.3)

    # unit source down to the vss track with two vias
    d.column_met1(unit, 0)
    for offset in (-0.2, 0.2):
        d.via(unit["columns"][0], y0 + VSS_Y + offset)

    # gates up to the vbn and odac tracks
    d.gate_met1(unit, x0 + VBN_GATE_X)
    d.vstub(x0 + VBN_GATE_X, unit["pad"], y0 + VBN_Y)
    d.via(x0 + VBN_GATE_X, y0 + VBN_Y)
    d.gate_met1(cascode, x0 + ODAC_GATE_X)
    d.vstub(x0 + ODAC_GATE_X, cascode["pad"], y0 + ODAC_Y)
    d.via(x0 + ODAC_GATE_X, y0 + ODAC_Y)

    # cascode drain on met1, out to the jog track
    d.column_met1(cascode, 1)
    d.via(cascode["columns"][1], y0 + JOG_Y)
    return cascode["columns"][1]


def draw_array(d):
    """Draw the unit array with its dummy ring, p-tap ring and row tracks."""
    left, bottom, right, top = RING
    d.tap(left, bottom, right + 0.41, bottom + 0.41)
    d.tap(left, top, right + 0.41, top + 0.41)
    for x in (left, right):
        d.tap(x, bottom + 0.41, x + 0.41, top)
        d.box("li1", x + 0.04, bottom + 0.04, x + 0.37, top + 0.37)

    # n implant a row, with a p-tap strip above every row but the top one
    last_x = (COLUMNS - 1) * PITCH_X + CASCODE_X + 1.4
    for row in range(ROWS):
        y0 = row * PITCH_Y
        d.box("nsdm", -0.125, y0 - 0.125, last_x + 0.125, y0 + UNIT_W + 0.125)
        if row < ROWS - 1:
            d.tap(left + 0.41, y0 + TAP_Y, right, y0 + TAP_Y + 0.41)
            d.box("li1", left + 0.04, y0 + TAP_Y + 0.04, right + 0.37, y0 + TAP_Y + 0.37)

    # Draw each ring dummy as the one device that faces an active unit. The left column
    # keeps the cascode, 0.4 um from the first unit of its row, and the other sides keep the
    # unit. A corner only meets a unit diagonally, 3.1 um away past the edge dummies, so the
    # corners stay empty to save a device in every transient step of the whole-circuit benches.
    lanes = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            x0, y0 = cell_origin(column, row)
            edge_row = row in (0, ROWS - 1)
            edge_column = column in (0, COLUMNS - 1)
            if edge_row and edge_column:
                continue
            if edge_row or edge_column:
                draw_dummy(d, x0, y0, "cascode" if column == 0 else "unit")
                continue
            drain = draw_cell(d, x0, y0)
            kind = PLAN[ROWS - 2 - row][column - 1]

            # Active row r takes lane r - 1. Even lanes end on switch row A and odd lanes pass
            # between its pairs down to row B.
            lane_x = x0 + LANES[row - 1]
            d.htrack(y0 + JOG_Y, lane_x, drain)
            d.via(lane_x, y0 + JOG_Y)
            lanes[(column, row)] = (kind, lane_x, y0 + JOG_Y)

    # vss tracks, 0.8 um of met2 with via2s into the plane beside every unit source
    # A unit runs at gm/Id of 13.7 /V at ss and 0 C, so 0.1% of Iu allows 73 uV between two
    # sources. Each source has its own 13 Ohm down to the met3 plane (19 licons at 185 Ohm, 18
    # mcons at 9.3 Ohm, two vias at 4.5 Ohm, 1 um of track, eight via2s at 3.41 Ohm), alike in
    # every unit. The plane (47 mOhm/sq, 190 by 88 um) carries the 114 uA of all 72 units to
    # the pin with 5.2 uV between any two units, 0.007% of Iu.
    for row in range(ROWS):
        y = row * PITCH_Y + VSS_Y
        d.box("met2", left + 0.045, y - 0.4, right + 0.365, y + 0.4)
        for x in (left + 0.205, right + 0.205):
            d.box("met1", x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
            for offset in (-0.2, 0.2):
                d.box("mcon", x - 0.085, y + offset - 0.085, x + 0.085, y + offset + 0.085)
                d.via(x, y + offset)
        for column in range(COLUMNS):
            for step in range(4):
                for offset in (-0.2, 0.2):
                    via2(d, column * PITCH_X + 0.8 + 0.4 * step, y + offset)

    # vbn and odac tracks out to their straps on the left
    end = (COLUMNS - 2) * PITCH_X + ODAC_GATE_X
    for row in range(1, ROWS - 1):
        y0 = row * PITCH_Y
        for net, y, x_strap in (("vbn", y0 + VBN_Y, VBN_STRAP_X), ("odac", y0 + ODAC_Y, ODAC_STRAP_X)):
            d.htrack(y, x_strap, end)
            d.via(x_strap, y)
    return lanes


def draw_switches(d, lanes):
    """Draw the switch pairs in rows A and B under the lanes, with their gate tracks."""
    for (column, row), (kind, lane_x, lane_y) in lanes.items():
        upper = (row - 1) % 2 == 0
        y = ROW_A_Y if upper else ROW_B_Y
        d.vstub(lane_x, lane_y, y + 0.5)
        near, far = ("bottom", "top") if upper else ("top", "bottom")
        n_zone = TOP_ZONE if upper else BOTTOM_ZONE
        if kind == "b":
            # bias switch, its gate on vdd and its drain on vbn
            device = fet(d, lane_x - 1.2, y, 1.0, [far], "nsdm")
            d.column_met1(device, 0)
            d.column_met1(device, 1)
            gate_x = device["gates"][0]
            d.vstub(gate_x, device["pads"][0], n_zone["vdd"])
            d.via(gate_x, n_zone["vdd"])
            d.vstub(device["columns"][0], sum(device["y"]) / 2, MIDDLE_ZONE["vbn"])
            d.via(device["columns"][0], MIDDLE_ZONE["vbn"])
            continue

        # iout | p gate | drain | n gate | vdd
        device = fet(d, lane_x - 1.2, y, 1.0, [near, far], "nsdm")
        for index in range(3):
            d.column_met1(device, index)
        p_track = MIDDLE_ZONE[f"p{kind}"]
        n_track = n_zone[f"n{kind}"]
        ends = [(device["gates"][0], device["pads"][0], p_track),
                (device["gates"][1], device["pads"][1], n_track),
                (device["columns"][0], sum(device["y"]) / 2, MIDDLE_ZONE["iout"]),
                (device["columns"][2], sum(device["y"]) / 2, n_zone["vdd"])]
        for x, start, track in ends:
            d.vstub(x, start, track)
            d.via(x, track)


def draw_drivers(d):
    """Draw the six driver pairs, their p-tap and n-tap and the output straps."""
    nmos_y, pmos_y = -19.5, -23.0
    ptap_y, ntap_y = -18.3, -23.8
    d.tap(12.0, ptap_y, DRIVER_X + 5 * 3.2 + 1.7, ptap_y + 0.41)
    d.box("nwell", VDD_STRAP_X - 0.6, -24.3, DRIVER_X + 5 * 3.2 + 2.0, -21.5)
    d.tap(VDD_STRAP_X - 0.3, ntap_y, DRIVER_X + 5 * 3.2 + 1.7, ntap_y + 0.41, kind="n")
    straps = {}
    for bit in range(6):
        x = DRIVER_X + 3.2 * bit
        nmos = fet(d, x - 1.2, nmos_y, 0.65, [None, None], "nsdm")
        pmos = fet(d, x - 1.2, pmos_y, 1.0, [None, None], "psdm")

        # gates run from the PMOS to the NMOS, input pad above the n-line pad
        for gate_x in nmos["gates"]:
            d.box("poly", gate_x - 0.075, pmos_y + 1.0, gate_x + 0.075, nmos_y)
        input_x, second_x = nmos["gates"]
        d.poly_contact(input_x, -20.5)
        d.box("met1", input_x - STUB / 2, -20.75, input_x + STUB / 2, -20.25)
        d.label(f"c{bit}", input_x, -20.5)
        d.box("poly", second_x - 0.2, -21.385, second_x + 0.2, -21.015)
        d.box("licon", second_x - 0.085, -21.285, second_x + 0.085, -21.115)
        d.box("npc", second_x - 0.185, -21.385, second_x + 0.185, -21.015)
        d.box("li1", second_x - 0.085, -21.37, second_x + 0.085, -21.03)

        # sources to the taps on li1
        d.box("li1", nmos["columns"][1] - 0.085, nmos_y + 0.65, nmos["columns"][1] + 0.085, ptap_y + 0.2)
        d.box("li1", pmos["columns"][1] - 0.085, ntap_y + 0.2, pmos["columns"][1] + 0.085, pmos_y)

        # n line to the second gate, and both outputs up as straps
        n_x, p_x = nmos["columns"][0], nmos["columns"][2]
        d.box("li1", n_x - 0.085, -21.285, second_x + 0.085, -21.115)
        d.box("mcon", n_x - 0.085, -21.285, n_x + 0.085, -21.115)
        for device in (nmos, pmos):
            d.column_met1(device, 0)
            d.column_met1(device, 2)
        d.vstub(n_x, pmos_y + 0.5, TOP_ZONE[f"n{bit}"])
        d.vstub(p_x, pmos_y + 0.5, MIDDLE_ZONE[f"p{bit}"])
        straps[f"n{bit}"] = n_x
        straps[f"p{bit}"] = p_x

    # vdd strap from the n-tap to both vdd tracks
    d.box("mcon", VDD_STRAP_X - 0.085, ntap_y + 0.12, VDD_STRAP_X + 0.085, ntap_y + 0.29)
    d.vstub(VDD_STRAP_X, ntap_y + 0.205, TOP_ZONE["vdd"])
    d.label("vdd", VDD_STRAP_X, -12.5)
    straps["vdd"] = VDD_STRAP_X
    return straps


def draw_tracks(d, straps):
    """Run the switch-row tracks out to the driver straps."""
    start = PITCH_X - 0.2
    for zone in (TOP_ZONE, MIDDLE_ZONE, BOTTOM_ZONE):
        for net, y in zone.items():
            if net == "vbn":
                d.htrack(y, VBN_STRAP_X, (COLUMNS - 2) * PITCH_X)
                d.via(VBN_STRAP_X, y)
            elif net == "iout":
                # The 0.3 um met2 track is 156 um long, 65 Ohm end to end and 3.3 mV at full
                # scale. That moves a unit by about 2 ppm, because 10 mV on iout moves full
                # scale by 7 ppm.
                d.htrack(y, start, IOUT_PIN_X)
                d.via(IOUT_PIN_X, y)
                d.box("met1", IOUT_PIN_X - STUB / 2, y - 0.3, IOUT_PIN_X + STUB / 2, y + 0.3)
                d.label("iout", IOUT_PIN_X, y)
            else:
                d.htrack(y, start, straps[net])
                d.via(straps[net], y)


def draw_resistor(d):
    """Draw the res_high_po cascode bias resistor beside the array, odac at the top."""
    x, width, length, low = -9.0, 0.69, 42.0, 12.0
    heads = d.resistor(x, low, width, length)
    d.implants(x, low - HEAD, x + width, low + length + HEAD)
    centre = x + width / 2
    ends = {name: (head[1] + head[3]) / 2 for name, head in zip(("vbn", "odac"), heads)}

    # vbn on met2 under the odac strap, odac on met1
    d.via(centre, ends["vbn"])
    d.htrack(ends["vbn"], centre, VBN_STRAP_X)
    d.via(VBN_STRAP_X, ends["vbn"])
    d.box("met1", centre, ends["odac"] - 0.3, ODAC_STRAP_X, ends["odac"] + 0.3)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac.gds"
    d = Drawing("dac")
    print("dac: drawing the unit array", flush=True)
    lanes = draw_array(d)
    print("dac: drawing the switches, drivers and bias resistor", flush=True)
    draw_switches(d, lanes)
    straps = draw_drivers(d)
    draw_tracks(d, straps)
    draw_resistor(d)

    # vbn and odac straps
    # Only the resistor current flows on these straps. The unit gates tap vbn above the
    # resistor head, where the strap carries none, so every unit sees the same vbn. The 14 uA
    # on the odac strap moves the cascode gates by 0.1 mV at most, which the cascodes reject.
    top_vbn = (ROWS - 2) * PITCH_Y + VBN_Y
    top_odac = (ROWS - 2) * PITCH_Y + ODAC_Y
    d.vstub(VBN_STRAP_X, MIDDLE_ZONE["vbn"], top_vbn)
    d.vstub(ODAC_STRAP_X, PITCH_Y + ODAC_Y, top_odac)
    d.label("odac", ODAC_STRAP_X, 40.0)

    # met3 plane, and the vss pin on the ring end of the middle vss track
    d.box("met3", RING[0], -18.5, RING[2] + 0.41 + 6.0, RING[3] + 0.41)
    for x in (12.6, 90.0, 166.9):
        vss_stack(d, x, -18.095)
    d.label("vss", RING[0] + 0.205, 4 * PITCH_Y + VSS_Y)
    d.save(path)
    print(f"dac: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
