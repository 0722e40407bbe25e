# Cascoded PMOS mirror layout
import sys

from draw import Drawing

# Unit array plan, rows from the bottom, one letter a half unit (two 10/4 fingers on one
# drain column): I input, B cascode bias, D odac, R orep. Rows 4 and 5 repeat rows 2 and 1
# turned end for end, and row 3 reads the same both ways, so every group is point-symmetric
# about the array centre.
UNIT_ROWS = [
    "RDRRDRDRRDRRDR",
    "RDRDRRDRRDRRDR",
    "DRRDRBIIBRDRRD",
    "RDRRDRRDRRDRDR",
    "RDRRDRRDRDRRDR",
]

# Cascode row plan, one letter a 5/0.5 finger (two to a cascode unit), mirrored about the
# two input fingers in the centre.
CASCODE_ROW = "RDRRDRDRRDRRDRRDRDRRDRRDRRDRDRRDR" + "II" + "RDRRDRDRRDRRDRRDRDRRDRRDRRDRDRRDR"

DRAIN = {"I": "sin", "B": "nb", "D": "sdac", "R": "srep"}
CASCODE_NETS = {"I": ("sin", "in", "vcp"), "D": ("sdac", "odac", "vcp"), "R": ("srep", "orep", "vcr")}

FINGER_W, FINGER_L = 10.0, 4.0
PITCH = 4.45
ROW_PITCH = 12.0
ROW_LENGTH = 31 * 0.45 + 30 * FINGER_L
CASCODE_W, CASCODE_L = 5.0, 0.5
ISLAND_PITCH = 1.67

# row tracks, offsets from the row's diffusion edge
# The drain tracks (0.3 um met2, 55 Ohm across a row with at most 7.7 uA) and the 0.5 um met1
# spines (17 Ohm up to the cascode row with at most 36 uA) spread the unit drains by about
# 0.5 mV. At 0.053 /V of gds/Id (xmr1 at ss) that moves a unit by 0.003%.
ROW_VDD = (0.4, 4.6)
ROW_TRACKS = {"sdac": 5.2, "srep": 5.9, "sin": 6.6, "nb": 7.3, "in": 8.0}

# cascode row and bias block heights
CASCODE_Y = 86.0
CASCODE_TRACKS = {"sin": 86.5, "sdac": 87.2, "srep": 87.9, "in": 88.6, "odac": 89.3, "orep": 90.0}
GATE_TRACKS = {"vcp": 92.4, "vcr": 93.1}
GAP_TRACKS = {"vdd": 100.0, "vcp": 100.6, "vcr": 101.2, "rep_enb": 101.8, "nb": 102.4, "vss": 103.0}
PMOS_GATE_TRACKS = {"rep_en": 95.4, "rep_enb": 95.9}
NMOS_GATE_TRACK = 106.9

# right-hand spines, and the output pins beyond them
SPINES = {"in": 137.0, "sin": 138.0, "nb": 139.0, "sdac": 140.0, "srep": 141.0}
OUTPUTS = {"odac": 143.0, "orep": 144.0}

RING = (-1.61, -1.61, ROW_LENGTH + 1.61, 94.71)
MIDDLE_TAP = 83.2
GAP_TAP = 0.8
TOP_TAP = 94.3

# vdd rail
# Half units draw at most 0.85 uA (1.7 uA input, the top of the V-to-I range) and their
# gm/Id reaches 18.2 /V (xmin at ss in the schematic), so 0.1% of a unit's current allows
# 55 uV between any two sources. Each row's 4.2 um met2 rail is fed by 8 um met3 straps at
# both ends and the centre. The 55 um between straps is 13 squares at 125 mOhm/sq, 1.6 Ohm,
# and its 6 uA spread along it sags 1.2 uV at the midpoint. A strap climbs 12 um a row,
# 1.5 squares at 47 mOhm/sq or 0.07 Ohm, carrying 16, 12, 8 and 4 uA above the first row, so
# the top row sits 2.8 uV below the first. The 12 via1 of 4.5 Ohm on a source column drop
# 0.3 uV. Its 29 pdiff contacts of 585 Ohm (20 Ohm) drop 17 uV at 0.85 uA, the same at every
# column but the two outer ones, which carry half. The worst pair differs by 13 uV, or 0.023%.
STRAPS = [(0.0, 8.0), (62.975, 70.975), (125.95, 133.95)]
BUS = (-4.6, -2.6)


def add_layers(d):
    d.index["via2"] = d.layout.layer(69, 44)
    d.index["met3"] = d.layout.layer(70, 20)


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
    d.box("nwell", left - 0.3, bottom - 0.3, right + 0.3, 99.6)
    for y in (bottom, MIDDLE_TAP, TOP_TAP):
        d.tap(left, y, right, y + 0.41, kind="n")

    # n-taps between the rows
    # Each row gap holds a strip, because the array is wider than twice the 15 um
    # latch-up reach of the ring. It clears the top gate pads below and the end dummies'
    # bottom pads above.
    for row in range(6):
        y = row * ROW_PITCH + FINGER_W + GAP_TAP
        d.tap(left + 0.41, y, right - 0.41, y + 0.41, kind="n")
        d.box("li1", left + 0.04, y + 0.04, right - 0.04, y + 0.37)
    for x in (left, right - 0.41):
        for low, high in ((bottom + 0.41, MIDDLE_TAP), (MIDDLE_TAP + 0.41, TOP_TAP)):
            d.tap(x, low, x + 0.41, high, kind="n")
        d.box("li1", x + 0.04, bottom + 0.04, x + 0.37, top - 0.04)
        d.mcons(x + 0.12, bottom + 0.12, x + 0.29, top - 0.12)
        d.box("met1", x + 0.055, bottom + 0.055, x + 0.355, top - 0.055)


def draw_units(d):
    """Draw the unit array with its dummy rows and end dummies, and its row tracks."""
    left, bottom, right, top = RING
    gate_x = []
    for row in range(7):
        y = row * ROW_PITCH

        # dummy rows, gates and columns tied to the ring on li1
        if row in (0, 6):
            side, reach = ("bottom", bottom + 0.2) if row == 0 else ("top", MIDDLE_TAP + 0.2)
            unit = d.mos(0.0, y, FINGER_W, FINGER_L, fingers=30, pad=side, implant=None)
            d.short(unit, reach)
            continue

        # end dummies tied to the outer source columns
        for x in (0.0, 29 * PITCH):
            d.short(d.mos(x, y, FINGER_W, FINGER_L, pad="bottom", implant=None))
        plan = UNIT_ROWS[row - 1]
        unit = d.mos(PITCH, y, FINGER_W, FINGER_L, fingers=28, pad="top", implant=None)

        # sources to the vdd rail, drains to their group's track
        nets = set()
        for index, x in enumerate(unit["columns"]):
            d.column_met1(unit, index)
            if index % 2 == 0:
                via_column(d, x, y + ROW_VDD[0] + 0.2, y + ROW_VDD[1] - 0.2)
            else:
                net = DRAIN[plan[index // 2]]
                nets.add(net)
                d.via(x, y + ROW_TRACKS[net])
        d.box("met2", left + 0.05, y + ROW_VDD[0], right - 0.05, y + ROW_VDD[1])
        for x in (left + 0.205, right - 0.205):
            via_column(d, x, y + ROW_VDD[0] + 0.2, y + ROW_VDD[1] - 0.2)

        # gate bar down to the row's in track
        centre = sum(unit["gates"][-1]) / 2
        d.gate_met1(unit, centre)
        d.vstub(centre, unit["pad"], y + ROW_TRACKS["in"])
        d.via(centre, y + ROW_TRACKS["in"])
        gate_x.append(centre)

        # row tracks out to the spines
        for net in sorted(nets) + ["in"]:
            d.htrack(y + ROW_TRACKS[net], unit["columns"][1], SPINES[net])
            d.via(SPINES[net], y + ROW_TRACKS[net])

        # via2 from the row rail up to the met3 straps
        for x1, x2 in STRAPS:
            d.cuts("via2", x1 + 0.15, y + ROW_VDD[0] + 0.15, x2 - 0.15, y + ROW_VDD[1] - 0.15, 0.2, 0.2)
    for row in range(7):
        d.box("psdm", -0.125, row * ROW_PITCH - 0.125, ROW_LENGTH + 0.125, row * ROW_PITCH + FINGER_W + 0.125)

    # met3 straps and the bus below the ring
    for x1, x2 in STRAPS:
        d.box("met3", x1, BUS[0], x2, 5 * ROW_PITCH + ROW_VDD[1])
    d.box("met3", STRAPS[0][0], BUS[0], STRAPS[-1][1], BUS[1])


def draw_cascodes(d):
    """Draw the cascode fingers as single islands with two dummies at each end."""
    count = len(CASCODE_ROW) + 4
    x0 = (ROW_LENGTH - (count * ISLAND_PITCH - 0.27)) / 2
    ends = {}
    for index in range(count):
        x = x0 + index * ISLAND_PITCH
        unit = d.mos(x, CASCODE_Y, CASCODE_W, CASCODE_L, pad="top", implant=None)
        if index < 2 or index >= count - 2:
            d.short(unit, TOP_TAP + 0.2)
            continue
        source, drain, gate = CASCODE_NETS[CASCODE_ROW[index - 2]]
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
    xpb = d.mos(10.0, 97.3, 2.0, 4.0, pad="bottom", implant="psdm")
    d.box("li1", xpb["columns"][1] - 0.085, xpb["pad"] - 0.085, xpb["columns"][1] + 0.085, 97.3)
    d.box("li1", xpb["gates"][0][1] - 0.1, xpb["pad"] - 0.085, xpb["columns"][1] + 0.085, xpb["pad"] + 0.085)
    column(xpb, 0, "vdd", True)
    column(xpb, 1, "vcp", True)

    # xnb2 and the diode xnb1, gates joined on li1
    xnb2 = d.mos(10.0, 103.7, 2.0, 4.0, pad="top")
    xnb1 = d.mos(16.0, 103.7, 2.0, 4.0, pad="top")
    d.box("li1", xnb2["gates"][0][1] - 0.1, xnb2["pad"] - 0.085, xnb1["gates"][0][0] + 0.1, xnb2["pad"] + 0.085)
    d.box("li1", xnb1["columns"][1] - 0.085, 105.7, xnb1["columns"][1] + 0.085, xnb1["pad"] + 0.085)
    d.box("li1", xnb1["gates"][0][1] - 0.1, xnb1["pad"] - 0.085, xnb1["columns"][1] + 0.085, xnb1["pad"] + 0.085)
    column(xnb2, 0, "vss", False)
    column(xnb2, 1, "vcp", False)
    column(xnb1, 0, "vss", False)
    column(xnb1, 1, "nb", False)

    # transmission gate, off switch and inverter
    gates = {}
    for name, x, net0, net1, gate in (("xtgp", 24.0, "vcp", "vcr", "rep_enb"), ("xoff", 30.0, "vdd", "vcr", "rep_en"),
                                      ("xinvp", 36.0, "vdd", "rep_enb", "rep_en")):
        device = d.mos(x, 98.3, 1.0, 0.15, pad="bottom", implant="psdm")
        centre = short_gate_pad(d, device)
        d.gate_met1(device, centre)
        d.vstub(centre, PMOS_GATE_TRACKS[gate], device["pad"])
        d.via(centre, PMOS_GATE_TRACKS[gate])
        gates.setdefault(gate, []).append(centre)
        column(device, 0, net0, True)
        column(device, 1, net1, True)
    for x, net0, net1 in ((24.0, "vcp", "vcr"), (36.0, "vss", "rep_enb")):
        device = d.mos(x, 103.7, 0.65, 0.15, pad="top")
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
    d.label("rep_en", 44.0, 99.0)

    # vss from its track to the p-tap
    d.tap(8.5, 107.6, 45.0, 108.01)
    d.htrack(GAP_TRACKS["vss"], 9.0, max(stubs["vss"]))
    d.via(9.0, GAP_TRACKS["vss"])
    d.vstub(9.0, GAP_TRACKS["vss"], 107.805)
    d.mcons(8.915, 107.72, 9.085, 107.89)
    d.label("vss", 9.0, 105.0)


def draw_spines(d):
    """Draw the right-hand met1 spines between the rows, the cascode row and the bias block."""
    for net, x in SPINES.items():
        rows = [row * ROW_PITCH + ROW_TRACKS[net] for row in range(1, 6) if net in nets_in_row(row - 1)]
        top = GAP_TRACKS["nb"] if net == "nb" else CASCODE_TRACKS[net]
        d.box("met1", x - 0.25, min(rows) - 0.16, x + 0.25, top + 0.16)
    d.label("in", SPINES["in"], 60.0)


def nets_in_row(row):
    return {DRAIN[letter] for letter in UNIT_ROWS[row]} | {"in"}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmirror.gds"
    for row in range(5):
        assert UNIT_ROWS[row] == UNIT_ROWS[4 - row][::-1]
    assert CASCODE_ROW == CASCODE_ROW[::-1]
    units = "".join(UNIT_ROWS)
    assert [units.count(k) for k in "IBDR"] == [2, 2, 24, 42]
    assert [CASCODE_ROW.count(k) for k in "IDR"] == [2, 24, 42]

    d = Drawing("pmirror")
    add_layers(d)
    print("pmirror: drawing the unit array and its vdd rail", flush=True)
    draw_ring(d)
    draw_units(d)
    print("pmirror: drawing the cascode row and the bias block", flush=True)
    draw_cascodes(d)
    draw_bias(d)
    draw_spines(d)
    d.label("vdd", RING[0] + 0.205, 40.0)
    d.save(path)
    print(f"pmirror: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
