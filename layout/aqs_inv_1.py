#------------------------------------------------------------------------------
# aqs_inv_1.py         Layout generator of the transistor-diode inverter
#------------------------------------------------------------------------------

import argparse
from pathlib import Path

from laygo2.object.database import Design

import cdc
import sky130
from sky130 import column_at, column_from, column_near

ROOT = Path(__file__).resolve().parent.parent
NAME = "aqs_inv_1"

DEVICES = {
    "XMP": "pfet_01v8_hvt",
    "XD1": "pfet_01v8_hvt",
    "XD2": "nfet_01v8",
    "XMN": "nfet_01v8",
    "XCP": "nfet_01v8",
    "XCN": "nfet_01v8",
}

# hd met1 tracks; a landing on a track next to the gate row keeps two half
# pitches in x from the row's own landings (met1.2)
TRACK_VGND  = 0
TRACK_ACLKN = 1
TRACK_DN    = 2
TRACK_GATE  = 3
TRACK_D1    = 4
TRACK_DP    = 5
TRACK_ACLKP = 6

# poly grid rows
LOW  = 0
PAD  = 1
HIGH = 2

# rail grid rows
BOTTOM = 0
TOP    = 1


def columns(instance, grid, nets):
    """Grid columns of a placed device's contacts, by net; nets[j % 2] names column j."""
    found = {}
    for j in range(instance.params["nf"] + 1):
        if f"C{j}" in instance.pins:
            x = instance.pins[f"C{j}"].xy[:, 0].mean()
            found.setdefault(nets[j % 2], []).append(column_at(grid, x))
    return found


def gate_range(instance):
    """x extent of a device's poly strip, from the device's origin."""
    xy = instance.pins["G"].xy[:, 0] - instance.xy[0]
    return min(xy), max(xy)


def build(schematic):
    sizes = cdc.device_sizes(schematic, DEVICES)
    parts = sky130.row_templates()
    grids = sky130.row_grids()
    placement, poly, li1, m1, m2 = (grids[name] for name in ("placement", "poly", "li1", "li1_met1", "met1_met2"))
    rail_li1, rail_m1 = grids["rail_li1"], grids["rail_met1"]
    design = Design(name=NAME, libname="aqs")

    # finger splits
    params = {}
    for name, model in DEVICES.items():
        low, high = sky130.PDIFF_Y if model.startswith("pfet") else sky130.NDIFF_Y
        width, length = sizes[name]
        count, finger = cdc.finger_split(width, high - low, sky130.MIN_FINGER)
        params[name] = {"w": finger, "l": length, "nf": count}

    # nfet row: the capacitors on VGND, then the pull-down and D2 on DN. Equal
    # finger widths share the column; unequal ones meet at a joint, where the
    # right-hand device leaves out its first column.
    def joint(left, right):
        if params[left]["w"] == params[right]["w"]:
            return 0
        params[right]["first"] = 1
        return sky130.JOINT_STEPS

    cn_gap, d2_gap = joint("XCP", "XCN"), joint("XMN", "XD2")

    def device(name):
        row = "pfet" if DEVICES[name].startswith("pfet") else "nfet"
        return parts[row].generate(name=name, params=params[name])

    xcp, xcn, xmn, xd2, xmp, xd1 = (device(name) for name in ("XCP", "XCN", "XMN", "XD2", "XMP", "XD1"))

    def steps(instance):
        return placement.mn.width(instance)

    xmn_nets = ("DN", "ACLKN") if params["XMN"]["nf"] % 2 == 0 else ("ACLKN", "DN")

    # The A contact sits just left of the pull-down, three half pitches clear
    # of its first DN column.
    pad_back = 1 if xmn_nets[0] == "ACLKN" else 3
    cp_start = sky130.EDGE_STEPS
    cn_start = cp_start + steps(xcp) + cn_gap
    xmn_start = cn_start + steps(xcn) + max(sky130.BREAK_STEPS, pad_back + 1)

    # Each capacitor's gate contact sits on its first gate, and the pull-up
    # starts two half pitches past CN's, so that its poly keeps poly.2 from it.
    def pad_column(instance, start):
        left = start * sky130.HALF_PITCH + gate_range(instance)[0]
        length = instance.params["l"]
        inset = sky130.POLY_LICON_ENC + sky130.CONTACT // 2
        if length < 2 * inset:
            return column_near(poly, left + length // 2)
        return column_from(poly, left + inset)

    cn_pad = pad_column(xcn, cn_start)
    xmp_least = cn_pad + 2
    while True:
        xd2_start = xmn_start + steps(xmn) + d2_gap
        xmp_start = xd2_start - sky130.BREAK_STEPS - steps(xmp)
        if xmp_start >= xmp_least:
            break
        xmn_start += xmp_least - xmp_start

    for instance, start in ((xcp, cp_start), (xcn, cn_start), (xmn, xmn_start), (xd2, xd2_start),
                            (xmp, xmp_start), (xd1, xd2_start)):
        design.place(grid=placement, inst=instance, mn=[start, 0])
    last = max(placement.mn.bottom_right(instance)[0] for instance in (xd2, xd1))
    sites = sky130.row_sites(placement[last, 0][0])
    design.place(grid=placement, inst=parts["frame"].generate(name="frame", params={"sites": sites}), mn=[0, 0])

    # contact columns by net
    pulldown = columns(xmn, li1, xmn_nets)
    diode_n = columns(xd2, li1, ("DN", "Y"))
    pullup = columns(xmp, li1, ("ACLKP", "DP"))
    diode_p = columns(xd1, li1, ("DP", "Y"))
    vgnd = sorted(set(columns(xcp, li1, ("VGND",) * 2)["VGND"] + columns(xcn, li1, ("VGND",) * 2)["VGND"]))
    dn = sorted(set(pulldown["DN"] + diode_n["DN"]))

    # gate contacts and their poly; a poly stub on the grid reaches half a
    # gate length past its end point, which must overlap the strip
    def strip(instance, row):
        low, high = (edge + instance.xy[0] for edge in gate_range(instance))
        reach = sky130.GATE_LENGTH // 2 - 5
        return column_from(poly, low - reach), column_from(poly, high + reach + 1) - 1, row

    def join(pad, reach):
        first, final, row = reach
        inside = min(max(pad, first), final)
        if inside != pad:
            design.route(grid=poly, mn=[[pad, row], [inside, row]])

    cp_pad = pad_column(xcp, cp_start)
    a_pad = xmn_start - pad_back
    design.via(grid=poly, mn=[[cp_pad, PAD], [cn_pad, PAD], [a_pad, PAD]])
    join(a_pad, strip(xmn, LOW))
    join(a_pad, strip(xmp, HIGH))
    # Y contacts two poly pitches apart keep npc.2 between their npc.
    d2_reach, d1_reach = strip(xd2, LOW), strip(xd1, HIGH)
    y_pads = list(range(max(d2_reach[0], d1_reach[0]), min(d2_reach[1], d1_reach[1]) + 1, 4))
    if not y_pads:
        raise ValueError("the gates of D1 and D2 share no column for a contact")
    design.via(grid=poly, mn=[[pad, PAD] for pad in y_pads])

    # li1: capacitor diffusion to the VGND rail, diode drains to the Y strap
    for k in vgnd:
        design.route(grid=li1, mn=[[k, TRACK_VGND], [k, TRACK_ACLKN]])
    y_columns = sorted(diode_n["Y"] + diode_p["Y"] + y_pads)
    design.route(grid=li1, mn=[[y_columns[0], TRACK_GATE], [y_columns[-1], TRACK_GATE]])
    for k in diode_n["Y"]:
        design.route(grid=li1, mn=[[k, TRACK_DN], [k, TRACK_GATE]])
    for k in diode_p["Y"]:
        design.route(grid=li1, mn=[[k, TRACK_GATE], [k, TRACK_D1]])

    def wire(track, ends, net=None):
        first, final = min(ends), max(ends)
        if first != final:
            design.route(grid=m1, mn=[[first, track], [final, track]])
        if net:
            design.pin(name=net, grid=m1, mn=[[first, track], [final, track]])

    def contacts(track, ks):
        design.via(grid=m1, mn=[[k, track] for k in ks])

    # met2 clock pins on the tracks nearest the capacitor gate contacts, whose
    # met1 landings then overlap the via's instead of leaving a met1.2 notch
    clock_p = column_near(m2, poly[cp_pad, PAD][0])
    clock_n = column_near(m2, poly[cn_pad, PAD][0])
    for track, net, rows in ((clock_p, "ACLKP", (TRACK_GATE, TRACK_ACLKP)), (clock_n, "ACLKN", (TRACK_GATE, TRACK_ACLKN))):
        design.via(grid=m2, mn=[[track, row] for row in rows])
        design.route(grid=m2, mn=[[track, TRACK_ACLKN], [track, TRACK_ACLKP]])
        design.pin(name=net, grid=m2, mn=[[track, TRACK_ACLKN], [track, TRACK_ACLKP]])
    under_p, under_n = (column_near(m1, m2[track, 0][0]) for track in (clock_p, clock_n))

    # ACLKN: pull-down sources and the CN gate
    contacts(TRACK_ACLKN, pulldown["ACLKN"])
    wire(TRACK_ACLKN, [under_n] + pulldown["ACLKN"])
    contacts(TRACK_GATE, [cn_pad])
    wire(TRACK_GATE, [cn_pad, under_n])

    # ACLKP: pull-up sources and the CP gate
    contacts(TRACK_ACLKP, pullup["ACLKP"])
    wire(TRACK_ACLKP, [under_p] + pullup["ACLKP"])
    contacts(TRACK_GATE, [cp_pad])
    wire(TRACK_GATE, [cp_pad, under_p])

    # DN: pull-down drains and D2 sources
    contacts(TRACK_DN, dn)
    wire(TRACK_DN, dn)

    # DP: pull-up drains, then the D1 sources on a wire of their own
    contacts(TRACK_DP, pullup["DP"])
    wire(TRACK_DP, pullup["DP"])
    contacts(TRACK_DP, diode_p["DP"])
    wire(TRACK_DP, [pullup["DP"][-1]] + diode_p["DP"])

    # A and Y on the gate contact row
    contacts(TRACK_GATE, [a_pad])
    wire(TRACK_GATE, [a_pad - 2, a_pad + 2], "A")
    contacts(TRACK_GATE, diode_n["Y"])
    wire(TRACK_GATE, diode_n["Y"], "Y")

    # rails, with a cut at each site centre
    right = column_at(rail_li1, sites * sky130.SITE_WIDTH)
    for row, net in ((BOTTOM, "VGND"), (TOP, "VPWR")):
        design.route(grid=rail_li1, mn=[[0, row], [right, row]])
        design.via(grid=rail_li1, mn=[[k, row] for k in range(1, right, 2)])
        design.pin(name=net, grid=rail_m1, mn=[[0, row], [right, row]])

    # body labels, as the kit's tapless cells carry them
    labels = [("pwell", "label", "VNB", *map(int, rail_m1[1, BOTTOM])),
              ("nwell", "label", "VPB", *map(int, rail_m1[1, TOP]))]
    return design, labels


def main():
    parser = argparse.ArgumentParser(description=f"Write the layout of {NAME}.")
    parser.add_argument("--schematic", default=ROOT / "cells" / f"{NAME}.spice")
    parser.add_argument("-o", "--output", default=ROOT / "build" / "gds" / f"{NAME}.gds")
    args = parser.parse_args()
    try:
        design, labels = build(args.schematic)
    except ValueError as error:
        parser.exit(1, f"{NAME}.py: error: {error}\n")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    sky130.write_design(design, args.output, labels)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
