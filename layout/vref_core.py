# Reference core layout
import sys

from draw import STUB, Drawing

# Array plan for columns 1 to 9 of rows A (upper) and B. M3's two units sit in the centre
# column and every other group is point-symmetric about the array centre, except that fg0
# and the ninth M1 unit share one pair of places.
ROW_A = ["m1", "f2", "m1", "f1", "m3", "f0", "m1", "f2", "m1"]
ROW_B = ["m1", "f2", "m1", "m1", "m3", "f1", "m1", "f2", "m1"]
GATE_NET = {"m1": "vg", "m3": "vg", "f0": "fg0", "f1": "fg1", "f2": "fg2"}
PITCH = 5.5
UNIT_W, UNIT_L = 2.0, 4.0


def draw_array(d):
    """Draw the M1/M3/finger array with its dummy ring and p-tap ring."""
    rows = {"d0": 0.0, "b": 2.8, "a": 7.0, "d1": 9.8}
    zone = {"vg": 5.15, "fg0": 5.65, "fg1": 6.15, "fg2": 6.65}
    tracks = {
        "b": {"vss": 3.05, "vref": 3.55, "drain1": 4.05, "vg": 4.55},
        "a": {"vg": 7.25, "drain1": 7.75, "vref": 8.25, "vss": 8.75},
    }
    straps = {"fg0": 62.0, "fg1": 62.6, "fg2": 63.2, "vg": 63.8, "drain1": 64.4, "vref": 65.0}
    ring = (-1.2, -1.6, 61.1, 13.4)

    # p-tap ring, its bottom side running on under the bias block
    left, bottom, right, top = ring
    d.tap(left, bottom, 85.21, bottom + 0.41)
    d.tap(left, top - 0.41, right, top)
    for x in (left, right - 0.41):
        d.tap(x, bottom + 0.41, x + 0.41, top - 0.41)
        d.box("li1", x + 0.04, bottom + 0.04, x + 0.37, top - 0.04)
    d.box("nsdm", -0.125, -0.125, 10 * PITCH + 4.9 + 0.125, rows["d1"] + UNIT_W + 0.125)

    # dummy rows, gates facing the ring
    for column in range(11):
        x = column * PITCH
        unit = d.mos(x, rows["d0"], UNIT_W, UNIT_L, pad="bottom", implant=None)
        d.short(unit, bottom + 0.2)
        unit = d.mos(x, rows["d1"], UNIT_W, UNIT_L, pad="top", implant=None)
        d.short(unit, top - 0.2)

    # active rows with end dummies
    for row, plan, side, stub_offset in (("a", ROW_A, "bottom", 1.0), ("b", ROW_B, "top", -1.0)):
        y = rows[row]
        for column, x in ((0, 0.0), (10, 10 * PITCH)):
            unit = d.mos(x, y, UNIT_W, UNIT_L, pad=side, implant=None)
            d.short(unit)
            edge = left + 0.2 if column == 0 else right - 0.2
            near = unit["columns"][0 if column == 0 else 1]
            d.box("li1", edge, y + 0.85, near, y + 1.15)
        for column, kind in enumerate(plan, start=1):
            unit = d.mos(column * PITCH, y, UNIT_W, UNIT_L, pad=side, implant=None, lvt=kind != "m3")
            source, drain = ("vss", "vg") if kind == "m3" else ("vref", "drain1")
            for index, net in ((0, source), (1, drain)):
                d.column_met1(unit, index)
                d.via(unit["columns"][index], tracks[row][net])
            gate_x = sum(unit["gates"][0]) / 2 + stub_offset
            d.gate_met1(unit, gate_x)
            d.vstub(gate_x, unit["pad"], zone[GATE_NET[kind]])
            d.via(gate_x, zone[GATE_NET[kind]])

    # row and gate tracks out to the straps
    first = PITCH + 0.225
    for row in ("a", "b"):
        for net, y in tracks[row].items():
            if net == "vss":
                d.htrack(y, left + 0.205, 5 * PITCH + 0.225)
                d.box("mcon", left + 0.12, y - 0.085, left + 0.29, y + 0.085)
                d.via(left + 0.205, y)
            else:
                d.htrack(y, first, straps[net])
                d.via(straps[net], y)
    for net, y in zone.items():
        d.htrack(y, first, straps[net])
        d.via(straps[net], y)
    return straps


def draw_mirror(d, straps):
    """Draw M4, M5 and M6 with end dummies, the inverter PMOS and the n-well with its taps."""
    row_y = 18.6
    tracks = {"vdd": 18.85, "vbp": 19.35, "vg": 19.85, "vgate2": 20.35}
    gate_track = 21.6
    d.box("nwell", -1.5, 17.2, 61.0, 22.9)
    d.tap(-1.0, 17.5, 60.0, 17.91, kind="n")
    d.tap(-1.0, 22.2, 60.0, 22.61, kind="n")
    d.box("psdm", -0.125, row_y - 0.125, 4 * PITCH + 4.9 + 0.125, row_y + UNIT_W + 0.125)

    # dummy, M4, M5, M6, dummy, with the sources of M4 and M5 facing each other
    nets = {1: ("vg", "vdd"), 2: ("vdd", "vbp"), 3: ("vdd", "vgate2")}
    ends = {}
    for column in range(5):
        unit = d.mos(column * PITCH, row_y, UNIT_W, UNIT_L, pad="top", implant=None)
        if column in (0, 4):
            d.short(unit, 22.4)
            continue
        for index, net in enumerate(nets[column]):
            d.column_met1(unit, index)
            d.via(unit["columns"][index], tracks[net])
            ends.setdefault(net, unit["columns"][index])
        gate_x = sum(unit["gates"][0]) / 2
        d.gate_met1(unit, gate_x)
        d.vstub(gate_x, unit["pad"], gate_track)
        d.via(gate_x, gate_track)
        if column == 2:
            diode_x = unit["columns"][1]
            d.vstub(diode_x, row_y, gate_track)
            d.via(diode_x, gate_track)
    d.htrack(gate_track, PITCH + 2.45, 3 * PITCH + 2.45)
    d.label("vbp", diode_x, 20.0)

    # vdd strap over both n-taps
    d.vstub(-0.8, 17.705, 22.405)
    for y in (17.705, 22.405):
        d.box("mcon", -0.885, y - 0.085, -0.715, y + 0.085)
    d.via(-0.8, tracks["vdd"])
    d.label("vdd", -0.8, 20.0)
    return tracks, ends


def draw_switches(d, straps, mirror_tracks):
    """Draw one NMOS strip a TC bit (inverter, off switch, on switch) and its inverter PMOS."""
    strip_y = 15.7
    tracks = {"vg": 13.85, "fg0": 14.35, "fg1": 14.85, "fg2": 15.35}
    starts = {}
    last_vdd = None
    for bit in range(3):
        x = 40.0 + 7.0 * bit
        fg = f"fg{bit}"

        # tckn | tck | vss | tckn | fg | tck | vg
        strip = d.mos(x, strip_y, 0.42, 1.0, fingers=3, pad=["bottom", "top", "bottom"], join=False)
        columns = strip["columns"]
        low_bar, high_bar = strip["bars"][0], strip["bars"][1]
        d.box("li1", strip["gates"][0][0], low_bar - 0.085, strip["gates"][2][1], low_bar + 0.085)
        d.box("li1", columns[0] - 0.085, strip_y, columns[0] + 0.085, high_bar + 0.085)
        d.box("li1", columns[0] - 0.085, high_bar - 0.085, strip["gates"][1][1], high_bar + 0.085)

        # vss down to the array ring, fg and vg down to their tracks
        d.column_met1(strip, 1)
        d.vstub(columns[1], strip_y, 13.195)
        d.box("mcon", columns[1] - 0.085, 13.11, columns[1] + 0.085, 13.28)
        for index, net in ((2, fg), (3, "vg")):
            d.column_met1(strip, index)
            d.vstub(columns[index], strip_y, tracks[net])
            d.via(columns[index], tracks[net])
            starts.setdefault(net, columns[index])

        # inverter PMOS, its drain over the strip's tckn column
        pmos = d.mos(x - 1.45, 18.6, 0.84, 1.0, pad="top", implant="psdm")
        d.column_met1(pmos, 0)
        d.via(pmos["columns"][0], mirror_tracks["vdd"])
        last_vdd = pmos["columns"][0]
        d.column_met1(pmos, 1)
        d.vstub(columns[0], high_bar, 18.6)
        d.box("mcon", columns[0] - 0.085, high_bar - 0.085, columns[0] + 0.085, high_bar + 0.085)

        # code input from the PMOS gate down to both tck gates
        gate_x = sum(pmos["gates"][0]) / 2
        d.gate_met1(pmos, gate_x)
        d.vstub(gate_x, pmos["pad"], low_bar)
        bottom_x = sum(strip["gates"][0]) / 2
        d.gate_met1(strip, bottom_x, gate=0)
        d.box("met1", gate_x - STUB / 2, low_bar - 0.145, bottom_x + STUB / 2, low_bar + 0.145)
        d.label(f"tc{bit}", gate_x, 17.0)

    for net, y in tracks.items():
        d.htrack(y, starts[net], straps[net])
        d.via(straps[net], y)
    return last_vdd


def draw_bias(d, straps, mirror_tracks):
    """Draw the M2 chain, the bias diodes D1 and D2, the cascode Mc1 and their p-taps."""
    x0 = 67.2
    vcasc_x = 66.3

    # p-taps beside and above the block, joined to the array ring below
    d.tap(84.8, -1.19, 85.21, 17.2)
    d.box("li1", 84.84, -1.56, 85.17, 17.57)
    d.tap(66.0, 17.2, 85.21, 17.61)
    d.tap(66.0, 11.0, 66.41, 17.2)
    d.box("li1", 66.04, 11.04, 66.37, 17.57)

    # D1, diode at vcasc above vss
    lower = d.mos(x0, 0.0, 0.42, 16.0, pad="bottom", implant=None)
    d.box("li1", lower["columns"][0] - 0.085, lower["pad"] - 0.085, lower["columns"][0] + 0.085, 0.42)
    d.box("li1", lower["columns"][0] - 0.085, lower["pad"] - 0.085, lower["gates"][0][0] + 0.1, lower["pad"] + 0.085)
    d.column_met1(lower, 0)
    d.box("met1", vcasc_x - STUB / 2, 0.08, lower["columns"][0], 0.34)
    d.box("li1", lower["columns"][1] - 0.085, 0.1, 85.17, 0.32)

    # M2, ten strips in series under one poly sheet, folded left and right
    pitch = 0.92
    strips = []
    for index in range(10):
        strips.append(d.mos(x0, 0.95 + index * pitch, 0.42, 16.0, pad="top" if index == 9 else None, implant=None))
    d.box("nsdm", x0 - 0.125, -0.125, x0 + 16.9 + 0.125, strips[-1]["y"][1] + 0.125)
    d.box("poly", x0 + 0.45, 0.95 - 0.13, x0 + 16.45, strips[-1]["y"][1] + 0.13)
    for index in range(9):
        x = strips[index]["columns"][index % 2]
        d.box("li1", x - 0.085, strips[index]["y"][0], x + 0.085, strips[index + 1]["y"][1])
    d.box("li1", strips[-1]["columns"][1], strips[-1]["y"][0] + 0.04, 85.17, strips[-1]["y"][1] - 0.04)
    vref_y = sum(strips[0]["y"]) / 2
    d.column_met1(strips[0], 1)
    d.via(strips[0]["columns"][1], vref_y)
    d.htrack(vref_y, straps["vref"], strips[0]["columns"][1])
    d.via(straps["vref"], vref_y)

    # Mc1, four fingers between drain1 and vbp
    cascode = d.mos(x0, 11.0, 5.0, 1.0, fingers=4, pad="top", lvt=True)
    drain1_y, vbp_y = 11.5, 15.5
    for index, x in enumerate(cascode["columns"]):
        d.column_met1(cascode, index)
        d.via(x, drain1_y if index % 2 == 0 else vbp_y)
    d.htrack(drain1_y, straps["drain1"], cascode["columns"][-1])
    d.via(straps["drain1"], drain1_y)
    d.htrack(vbp_y, cascode["columns"][1], cascode["columns"][3])
    vbp_x = cascode["columns"][3]
    d.vstub(vbp_x, 16.0, mirror_tracks["vbp"])
    d.via(vbp_x, mirror_tracks["vbp"])
    gate_x = sum(cascode["gates"][0]) / 2
    d.gate_met1(cascode, gate_x)
    d.box("met1", vcasc_x - STUB / 2, cascode["pad"] - 0.145, gate_x, cascode["pad"] + 0.145)
    d.vstub(vcasc_x, 0.21, cascode["pad"])

    # D2, diode at vgate2 above vcasc, and the M2 gate on the same strap
    upper = d.mos(74.6, 15.0, 1.0, 8.0, pad="top")
    d.box("li1", upper["columns"][0] - 0.085, 15.0, upper["columns"][0] + 0.085, upper["pad"] + 0.085)
    d.box("li1", upper["columns"][0] - 0.085, upper["pad"] - 0.085, upper["gates"][0][0] + 0.1, upper["pad"] + 0.085)
    vgate2_x = upper["columns"][0]
    d.column_met1(upper, 0)
    d.vstub(vgate2_x, strips[-1]["pad"], mirror_tracks["vgate2"])
    d.box("mcon", vgate2_x - 0.085, strips[-1]["pad"] - 0.085, vgate2_x + 0.085, strips[-1]["pad"] + 0.085)
    d.via(vgate2_x, mirror_tracks["vgate2"])
    vcasc_y = 14.6
    d.column_met1(upper, 1)
    d.vstub(upper["columns"][1], vcasc_y, 15.0)
    d.via(upper["columns"][1], vcasc_y)
    d.htrack(vcasc_y, vcasc_x, upper["columns"][1])
    d.via(vcasc_x, vcasc_y)
    return {"vbp": vbp_x, "vgate2": vgate2_x}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vref_core.gds"
    d = Drawing("vref_core")
    print("vref_core: drawing the M1/M3 array", flush=True)
    straps = draw_array(d)
    print("vref_core: drawing the PMOS mirror, switches and bias block", flush=True)
    mirror_tracks, mirror_ends = draw_mirror(d, straps)
    last_vdd = draw_switches(d, straps, mirror_tracks)
    bias_ends = draw_bias(d, straps, mirror_tracks)

    # straps between the array, the switches, the mirror and the bias block
    tops = {"fg0": 14.35, "fg1": 14.85, "fg2": 15.35, "vg": mirror_tracks["vg"], "drain1": 11.5, "vref": 8.25}
    bottoms = {"fg0": 5.65, "fg1": 6.15, "fg2": 6.65, "vg": 4.55, "drain1": 4.05, "vref": 1.16}
    for net, x in straps.items():
        d.vstub(x, bottoms[net], tops[net])
    d.label("vg", straps["vg"], 10.0)
    d.label("vref", straps["vref"], 6.0)

    # mirror tracks out to the switches and the bias block
    d.htrack(mirror_tracks["vdd"], -0.8, last_vdd)
    d.htrack(mirror_tracks["vbp"], mirror_ends["vbp"], bias_ends["vbp"])
    d.htrack(mirror_tracks["vg"], mirror_ends["vg"], straps["vg"])
    d.via(straps["vg"], mirror_tracks["vg"])
    d.htrack(mirror_tracks["vgate2"], mirror_ends["vgate2"], bias_ends["vgate2"])

    # vss pin on the bottom of the ring
    d.mcons(20.0, -1.48, 24.0, -1.31)
    d.box("met1", 19.9, -1.54, 24.1, -1.25)
    d.label("vss", 22.0, -1.4)
    d.save(path)
    print(f"vref_core: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
