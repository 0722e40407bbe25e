# Cascoded PMOS mirror layout
import sys

from draw import PAD, PAD_GAP, Drawing

# Unit array plan, rows from the bottom, one letter a half unit (one 20/4 finger): I input,
# B cascode bias, D odac, R orep. Rows 4 and 5 repeat rows 2 and 1 turned end for end, and
# row 3 reads the same both ways, so every group is point-symmetric about the array centre.
# A dummy row below row 1 and another above row 5 give the edge rows the same neighbours as
# the inner rows.
UNIT_ROWS = [
    "RDRRDRDRRDRRDR",
    "RDRDRRDRRDRRDR",
    "DRRDRBIIBRDRRD",
    "RDRRDRRDRRDRDR",
    "RDRRDRRDRDRRDR",
]

# Cascode row plan, one letter a 10/0.5 cascode unit. The ends mirror about the input and one
# replica unit in the centre, because 21 replica units cannot split evenly.
CASCODE_SIDE = "RDRRDRDRRDRRDRDR"
CASCODE_ROW = CASCODE_SIDE + "IR" + CASCODE_SIDE[::-1]

DRAIN = {"I": "sin", "B": "nb", "D": "sdac", "R": "srep"}
CASCODE_NETS = {"I": ("sin", "in", "vcp"), "D": ("sdac", "odac", "vcp"), "R": ("srep", "orep", "vcr")}

# unit islands
# Each island holds two half units on a shared source with a drain column at either end, so
# neighbouring half units may belong to any group. Every finger has a shared source on one
# side and an island edge on the other, and one dummy finger past each end of the array
# stands in for the missing neighbour island.
FINGER_W, FINGER_L = 20.0, 4.0
COLUMN = 0.45
ISLAND = 3 * COLUMN + 2 * FINGER_L
DUMMY = 2 * COLUMN + FINGER_L
GAP = 0.5
ISLAND_X = [DUMMY + GAP + index * (ISLAND + GAP) for index in range(7)]
ROW_LENGTH = ISLAND_X[-1] + ISLAND + GAP + DUMMY
ROW_PITCH = 22.0
CASCODE_W, CASCODE_L = 10.0, 0.5
ISLAND_PITCH = 1.67

# row tracks, offsets from the row's diffusion edge
# The drain tracks (0.3 um met2, 34 Ohm across a row with at most 7.7 uA) and the 0.5 um met1
# spines (5.5 Ohm a row, 27 Ohm up to the cascode row with at most 36 uA) spread the unit
# drains by about 0.5 mV. At 0.053 /V of gds/Id (xmr1 at ss) that moves a unit by 0.003%.
ROW_VDD = (0.4, 4.6)
ROW_TRACKS = {"sdac": 5.2, "srep": 5.9, "sin": 6.6, "nb": 7.3, "in": 8.0}

# dummy rows
# Each is one horizontal 4 um finger the row's length, 2 um from the edge row as the rows are
# from each other, so it adds one shorted device.
ROW_GAP = ROW_PITCH - FINGER_W
DUMMY_ROWS = (-ROW_GAP - DUMMY, 4 * ROW_PITCH + FINGER_W + ROW_GAP)

# ring taps
# Each row gap holds an n-tap strip at the same height above every row, the gaps to the dummy
# rows included, so every unit row sees the same taps. The ring taps sit beyond the dummy rows.
GAP_TAP = 0.8
EDGE_TAPS = (FINGER_W + GAP_TAP - ROW_PITCH, 4 * ROW_PITCH + FINGER_W + GAP_TAP)
MIDDLE_TAP = DUMMY_ROWS[1] + DUMMY + GAP_TAP
BOTTOM_TAP = DUMMY_ROWS[0] - GAP_TAP - 0.41

# cascode row and bias block heights
CASCODE_Y = MIDDLE_TAP + 2.8
CASCODE_TRACKS = {net: CASCODE_Y + offset for net, offset in
                  (("sin", 0.5), ("sdac", 1.2), ("srep", 1.9), ("in", 2.6), ("odac", 3.3), ("orep", 4.0))}
GATE_TRACKS = {"vcp": CASCODE_Y + CASCODE_W + 1.4, "vcr": CASCODE_Y + CASCODE_W + 2.1}
TOP_TAP = CASCODE_Y + CASCODE_W + 3.3

# bias block heights, given from a top tap at 94.3 um
BIAS = TOP_TAP - 94.3
GAP_TRACKS = {net: BIAS + y for net, y in
              (("vdd", 100.0), ("vcp", 100.6), ("vcr", 101.2), ("rep_enb", 101.8), ("nb", 102.4), ("vss", 103.0))}
PMOS_GATE_TRACKS = {"rep_en": BIAS + 95.4, "rep_enb": BIAS + 95.9}
NMOS_GATE_TRACK = BIAS + 106.9

# right-hand spines, and the output pins beyond them
SPINES = {net: ROW_LENGTH + 3.05 + index for index, net in enumerate(("in", "sin", "nb", "sdac", "srep"))}
OUTPUTS = {"odac": ROW_LENGTH + 9.05, "orep": ROW_LENGTH + 10.05}

RING = (-1.61, BOTTOM_TAP, ROW_LENGTH + 1.61, TOP_TAP + 0.41)

# vdd rail
# Half units draw at most 0.85 uA (1.7 uA input, the top of the V-to-I range) and their gm/Id
# reaches 18.2 /V (xmin at ss in the schematic), so 0.1% of a unit's current allows 55 uV
# between any two sources. Each row's 4.2 um met2 rail is fed by 8 um met3 straps at both ends
# and the centre. The 28 um between straps is 6.6 squares at 125 mOhm/sq, 0.8 Ohm, and the 5 uA
# of its three source columns sags it 0.5 uV at the midpoint. A strap climbs 22 um a row, 2.75
# squares at 47 mOhm/sq or 0.13 Ohm, carrying 16, 12, 8 and 4 uA above the first row, so the
# top row sits 5.2 uV below the first. Every source column feeds two half units (1.7 uA)
# through 12 via1 of 4.5 Ohm (0.6 uV) and 58 pdiff contacts of 585 Ohm (10 Ohm, 17 uV), the
# same at every column. The worst pair differs by 6 uV, or 0.011%.
STRAPS = [(0.0, 8.0), ((ROW_LENGTH - 8.0) / 2, (ROW_LENGTH + 8.0) / 2), (ROW_LENGTH - 8.0, ROW_LENGTH)]
BUS = (BOTTOM_TAP - 3.4, BOTTOM_TAP - 1.4)


def via_column(d, x, y1, y2):
    """Stack of via1 down one met1 column strap."""
    count = int((y2 - y1 - 0.15) // 0.32) + 1
    for index in range(count):
        y = y1 + index * 0.32
        d.box("via", x - 0.075, y, x + 0.075, y + 0.15)


def short_gate_pad(d, device, gate=0):
    """Widen a 0.15 um gate's pad so that its licon, npc and li1 fit."""
    left, right = device["gates"][gate]
    centre, bar = (left + right) / 2, device["bars"][gate]
    d.box("poly", centre - 0.25, bar - 0.165, centre + 0.25, bar + 0.165)
    d.box("npc", centre - 0.27, bar - 0.2, centre + 0.27, bar + 0.2)
    d.box("li1", centre - 0.085, bar - 0.165, centre + 0.085, bar + 0.165)
    return centre


def draw_ring(d):
    """Draw the n-tap ring round the array and cascode row, with met1 on both sides."""
    left, bottom, right, top = RING
    d.box("nwell", left - 0.3, bottom - 0.3, right + 0.3, BIAS + 99.6)
    full = (bottom,) + EDGE_TAPS + (MIDDLE_TAP, TOP_TAP)
    for y in full:
        d.tap(left, y, right, y + 0.41, kind="n")

    # n-taps between the rows
    # Each row gap holds a strip, because the array is wider than twice the 15 um latch-up
    # reach of the ring. It stops short of the end dummies, which its li1 ties to vdd.
    for row in range(4):
        y = row * ROW_PITCH + FINGER_W + GAP_TAP
        d.tap(DUMMY + 0.4, y, ROW_LENGTH - DUMMY - 0.4, y + 0.41, kind="n")
        d.box("li1", left + 0.04, y + 0.04, right - 0.04, y + 0.37)

    # side columns, split at every full-width tap so that their licon grids never overlap
    for x in (left, right - 0.41):
        for low, high in zip(full, full[1:]):
            d.tap(x, low + 0.41, x + 0.41, high, kind="n")
        d.box("li1", x + 0.04, bottom + 0.04, x + 0.37, top - 0.04)
        d.mcons(x + 0.12, bottom + 0.12, x + 0.29, top - 0.12)
        d.box("met1", x + 0.055, bottom + 0.055, x + 0.355, top - 0.055)


def draw_units(d):
    """Draw the unit islands, the end dummies and the row tracks."""
    left, bottom, right, top = RING
    height = 4 * ROW_PITCH + FINGER_W

    # end dummies, one finger the height of the array at each end
    for x in (0.0, ROW_LENGTH - DUMMY):
        d.short(d.mos(x, 0.0, height, FINGER_L, pad="top", implant=None))
        d.box("psdm", x - 0.125, -0.125, x + DUMMY + 0.125, height + 0.125)

    for row, plan in enumerate(UNIT_ROWS):
        y = row * ROW_PITCH

        # islands, sources to the vdd rail and drains to their group's track
        drains = {}
        gate_x = None
        for index, x in enumerate(ISLAND_X):
            island = d.mos(x, y, FINGER_W, FINGER_L, fingers=2, pad="top", implant=None)
            for column, column_x in enumerate(island["columns"]):
                d.column_met1(island, column)
                if column == 1:
                    via_column(d, column_x, y + ROW_VDD[0] + 0.2, y + ROW_VDD[1] - 0.2)
                    continue
                net = DRAIN[plan[2 * index + column // 2]]
                d.via(column_x, y + ROW_TRACKS[net])
                drains.setdefault(net, column_x)
            gate_x = sum(island["gates"][-1]) / 2
        bar = island["pad"]
        d.box("li1", ISLAND_X[0] + COLUMN, bar - 0.085, ISLAND_X[-1] + ISLAND - COLUMN, bar + 0.085)
        d.box("psdm", -0.125, y - 0.125, ROW_LENGTH + 0.125, y + FINGER_W + 0.125)

        # vdd rail, fed from the ring columns
        d.box("met2", left + 0.05, y + ROW_VDD[0], right - 0.05, y + ROW_VDD[1])
        for x in (left + 0.205, right - 0.205):
            via_column(d, x, y + ROW_VDD[0] + 0.2, y + ROW_VDD[1] - 0.2)

        # gate bar down to the row's in track
        d.gate_met1(island, gate_x, gate=1)
        d.vstub(gate_x, bar, y + ROW_TRACKS["in"])
        d.via(gate_x, y + ROW_TRACKS["in"])
        drains["in"] = gate_x

        # row tracks out to the spines
        for net, x in sorted(drains.items()):
            d.htrack(y + ROW_TRACKS[net], x, SPINES[net])
            d.via(SPINES[net], y + ROW_TRACKS[net])

        # via2 from the row rail up to the met3 straps
        for x1, x2 in STRAPS:
            d.cuts("via2", x1 + 0.15, y + ROW_VDD[0] + 0.15, x2 - 0.15, y + ROW_VDD[1] - 0.15, 0.2, 0.2)

    # met3 straps and the bus below the ring
    for x1, x2 in STRAPS:
        d.box("met3", x1, BUS[0], x2, 4 * ROW_PITCH + ROW_VDD[1])
    d.box("met3", STRAPS[0][0], BUS[0], STRAPS[-1][1], BUS[1])


def draw_dummy_row(d, y, reach):
    """Draw one shorted horizontal finger along the array, tied on li1 to the tap at reach."""
    top = y + DUMMY
    d.box("diff", 0.0, y, ROW_LENGTH, top)
    d.box("psdm", -0.125, y - 0.125, ROW_LENGTH + 0.125, top + 0.125)
    d.box("poly", -PAD_GAP - PAD, y + COLUMN, ROW_LENGTH + PAD_GAP + PAD, top - COLUMN)

    # source and drain strips
    for centre in (y + COLUMN / 2, top - COLUMN / 2):
        d.licons(0.06, centre - 0.085, ROW_LENGTH - 0.06, centre + 0.085)
        d.box("li1", -PAD_GAP - PAD + 0.08, centre - 0.085, ROW_LENGTH + PAD_GAP + PAD - 0.08, centre + 0.085)

    # gate pads at both ends, joined to the strips and the tap
    for bar in (-PAD_GAP - PAD / 2, ROW_LENGTH + PAD_GAP + PAD / 2):
        d.licons(bar - 0.085, y + COLUMN + 0.08, bar + 0.085, top - COLUMN - 0.08)
        d.box("npc", bar - 0.185, y + COLUMN - 0.02, bar + 0.185, top - COLUMN + 0.02)
        d.box("li1", bar - 0.085, min(y + 0.14, reach), bar + 0.085, max(top - 0.14, reach))


def draw_cascodes(d):
    """Draw the cascode units as single islands with a dummy at each end."""
    count = len(CASCODE_ROW) + 2
    x0 = (ROW_LENGTH - (count * ISLAND_PITCH - 0.27)) / 2
    ends = {}
    for index in range(count):
        x = x0 + index * ISLAND_PITCH
        unit = d.mos(x, CASCODE_Y, CASCODE_W, CASCODE_L, pad="top", implant=None)
        if index in (0, count - 1):
            d.short(unit, TOP_TAP + 0.2)
            continue
        source, drain, gate = CASCODE_NETS[CASCODE_ROW[index - 1]]
        for column, net in ((0, source), (1, drain)):
            d.column_met1(unit, column)
            d.via(unit["columns"][column], CASCODE_TRACKS[net])
            ends.setdefault(net, unit["columns"][column])
        centre = sum(unit["gates"][0]) / 2
        d.gate_met1(unit, centre)
        d.vstub(centre, unit["pad"], GATE_TRACKS[gate])
        d.via(centre, GATE_TRACKS[gate])
        ends[gate] = centre
    d.box("psdm", x0 - 0.125, CASCODE_Y - 0.125, x0 + count * ISLAND_PITCH - 0.145, CASCODE_Y + CASCODE_W + 0.125)

    # source and input tracks to the spines, outputs to their pins
    for net in ("sin", "sdac", "srep", "in"):
        d.htrack(CASCODE_TRACKS[net], ends[net], SPINES[net])
        d.via(SPINES[net], CASCODE_TRACKS[net])
    for net, x in OUTPUTS.items():
        d.htrack(CASCODE_TRACKS[net], ends[net], x)
        d.via(x, CASCODE_TRACKS[net])
        d.vstub(x, CASCODE_TRACKS[net] - 0.3, CASCODE_TRACKS[net] + 0.3)
        d.label(net, x, CASCODE_TRACKS[net])

    # gate tracks out to the bias block on the left
    d.htrack(GATE_TRACKS["vcp"], 8.0, ends["vcp"])
    d.htrack(GATE_TRACKS["vcr"], 7.0, ends["vcr"])


def draw_bias(d):
    """Draw the cascode bias and the replica enable above the cascode row."""
    stubs = {}

    def column(device, index, net, up):
        x = device["columns"][index]
        d.column_met1(device, index)
        low, high = device["y"]
        if up:
            d.vstub(x, high, GAP_TRACKS[net])
        else:
            d.vstub(x, GAP_TRACKS[net], low)
        d.via(x, GAP_TRACKS[net])
        stubs.setdefault(net, []).append(x)

    # xpb, diode at vcp, over xnb2
    xpb = d.mos(10.0, BIAS + 97.3, 2.0, 4.0, pad="bottom", implant="psdm")
    d.box("li1", xpb["columns"][1] - 0.085, xpb["pad"] - 0.085, xpb["columns"][1] + 0.085, BIAS + 97.3)
    d.box("li1", xpb["gates"][0][1] - 0.1, xpb["pad"] - 0.085, xpb["columns"][1] + 0.085, xpb["pad"] + 0.085)
    column(xpb, 0, "vdd", True)
    column(xpb, 1, "vcp", True)

    # xnb2 and the diode xnb1, gates joined on li1
    xnb2 = d.mos(10.0, BIAS + 103.7, 2.0, 4.0, pad="top")
    xnb1 = d.mos(16.0, BIAS + 103.7, 2.0, 4.0, pad="top")
    d.box("li1", xnb2["gates"][0][1] - 0.1, xnb2["pad"] - 0.085, xnb1["gates"][0][0] + 0.1, xnb2["pad"] + 0.085)
    d.box("li1", xnb1["columns"][1] - 0.085, BIAS + 105.7, xnb1["columns"][1] + 0.085, xnb1["pad"] + 0.085)
    d.box("li1", xnb1["gates"][0][1] - 0.1, xnb1["pad"] - 0.085, xnb1["columns"][1] + 0.085, xnb1["pad"] + 0.085)
    column(xnb2, 0, "vss", False)
    column(xnb2, 1, "vcp", False)
    column(xnb1, 0, "vss", False)
    column(xnb1, 1, "nb", False)

    # transmission gate, off switch and inverter
    gates = {}
    for name, x, net0, net1, gate in (("xtgp", 24.0, "vcp", "vcr", "rep_enb"), ("xoff", 30.0, "vdd", "vcr", "rep_en"),
                                      ("xinvp", 36.0, "vdd", "rep_enb", "rep_en")):
        device = d.mos(x, BIAS + 98.3, 1.0, 0.15, pad="bottom", implant="psdm")
        centre = short_gate_pad(d, device)
        d.gate_met1(device, centre)
        d.vstub(centre, PMOS_GATE_TRACKS[gate], device["pad"])
        d.via(centre, PMOS_GATE_TRACKS[gate])
        gates.setdefault(gate, []).append(centre)
        column(device, 0, net0, True)
        column(device, 1, net1, True)
    for x, net0, net1 in ((24.0, "vcp", "vcr"), (36.0, "vss", "rep_enb")):
        device = d.mos(x, BIAS + 103.7, 0.65, 0.15, pad="top")
        centre = short_gate_pad(d, device)
        d.gate_met1(device, centre)
        d.vstub(centre, device["pad"], NMOS_GATE_TRACK)
        d.via(centre, NMOS_GATE_TRACK)
        gates["rep_en"].append(centre)
        column(device, 0, net0, False)
        column(device, 1, net1, False)

    # gap tracks and their ties
    left = RING[0] + 0.205
    d.box("met1", RING[0] + 0.055, TOP_TAP, RING[0] + 0.355, GAP_TRACKS["vdd"] + 0.16)
    d.via(left, GAP_TRACKS["vdd"])
    d.htrack(GAP_TRACKS["vdd"], left, max(stubs["vdd"]))
    for net, x in (("vcp", 8.0), ("vcr", 7.0)):
        d.vstub(x, GATE_TRACKS[net], GAP_TRACKS[net])
        d.via(x, GATE_TRACKS[net])
        d.via(x, GAP_TRACKS[net])
        d.htrack(GAP_TRACKS[net], x, max(stubs[net]))
    d.htrack(GAP_TRACKS["nb"], min(stubs["nb"]), SPINES["nb"])
    d.via(SPINES["nb"], GAP_TRACKS["nb"])
    d.htrack(GAP_TRACKS["rep_enb"], min(stubs["rep_enb"]), 42.0)
    d.via(42.0, GAP_TRACKS["rep_enb"])
    d.vstub(42.0, PMOS_GATE_TRACKS["rep_enb"], GAP_TRACKS["rep_enb"])
    d.via(42.0, PMOS_GATE_TRACKS["rep_enb"])
    d.htrack(PMOS_GATE_TRACKS["rep_enb"], min(gates["rep_enb"]), 42.0)

    # rep_en from both gate tracks to its pin
    d.htrack(PMOS_GATE_TRACKS["rep_en"], min(gates["rep_en"][:2]), 44.0)
    d.htrack(NMOS_GATE_TRACK, min(gates["rep_en"][2:]), 44.0)
    d.vstub(44.0, PMOS_GATE_TRACKS["rep_en"], NMOS_GATE_TRACK)
    d.via(44.0, PMOS_GATE_TRACKS["rep_en"])
    d.via(44.0, NMOS_GATE_TRACK)
    d.label("rep_en", 44.0, BIAS + 99.0)

    # vss from its track to the p-tap
    d.tap(8.5, BIAS + 107.6, 45.0, BIAS + 108.01)
    d.htrack(GAP_TRACKS["vss"], 9.0, max(stubs["vss"]))
    d.via(9.0, GAP_TRACKS["vss"])
    d.vstub(9.0, GAP_TRACKS["vss"], BIAS + 107.805)
    d.mcons(8.915, BIAS + 107.72, 9.085, BIAS + 107.89)
    d.label("vss", 9.0, BIAS + 105.0)


def draw_spines(d):
    """Draw the right-hand met1 spines between the rows, the cascode row and the bias block."""
    for net, x in SPINES.items():
        rows = [row * ROW_PITCH + ROW_TRACKS[net] for row in range(5) if net in nets_in_row(row)]
        top = GAP_TRACKS["nb"] if net == "nb" else CASCODE_TRACKS[net]
        d.box("met1", x - 0.25, min(rows) - 0.16, x + 0.25, top + 0.16)
    d.label("in", SPINES["in"], 60.0)


def nets_in_row(row):
    return {DRAIN[letter] for letter in UNIT_ROWS[row]} | {"in"}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmirror.gds"
    for row in range(5):
        assert UNIT_ROWS[row] == UNIT_ROWS[4 - row][::-1]
    units = "".join(UNIT_ROWS)
    assert [units.count(k) for k in "IBDR"] == [2, 2, 24, 42]
    assert [CASCODE_ROW.count(k) for k in "IDR"] == [1, 12, 21]

    d = Drawing("pmirror")
    print("pmirror: drawing the unit array and its vdd rail", flush=True)
    draw_ring(d)
    draw_units(d)
    draw_dummy_row(d, DUMMY_ROWS[0], EDGE_TAPS[0] + 0.2)
    draw_dummy_row(d, DUMMY_ROWS[1], EDGE_TAPS[1] + 0.2)
    print("pmirror: drawing the cascode row and the bias block", flush=True)
    draw_cascodes(d)
    draw_bias(d)
    draw_spines(d)
    d.label("vdd", RING[0] + 0.205, 40.0)
    d.save(path)
    print(f"pmirror: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
