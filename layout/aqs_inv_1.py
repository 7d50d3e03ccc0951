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
    "XMP":  "pfet_01v8_hvt",
    "XD1":  "pfet_01v8_hvt",
    "XD2":  "nfet_01v8",
    "XMN":  "nfet_01v8",
    "XCPN": "nfet_01v8",
    "XCPP": "pfet_01v8_hvt",
    "XCNN": "nfet_01v8",
    "XCNP": "pfet_01v8_hvt",
}

# compensation capacitors by clock, nfet first
CAPACITORS = {"ACLKP": ("XCPN", "XCPP"), "ACLKN": ("XCNN", "XCNP")}

# hd met1 tracks; a landing on a track next to the gate row keeps two half
# pitches in x from the row's own landings (met1.2)
TRACK_VGND  = 0
TRACK_ACLKN = 1
TRACK_DN    = 2
TRACK_GATE  = 3
TRACK_D1    = 4
TRACK_DP    = 5
TRACK_ACLKP = 6
TRACK_VPWR  = 7

# poly grid rows
LOW  = 0
PAD  = 1
HIGH = 2

# rail grid rows
BOTTOM = 0
TOP    = 1

# The A contact's met1 pin reaches two half pitches to its left, which must
# stay inside the cell.
A_PAD_LEAST = 3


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


def pad_column(poly, instance, start):
    """Poly column of a gate contact on a device's first gate, placed at step start."""
    left = start * sky130.HALF_PITCH + gate_range(instance)[0]
    length = instance.params["l"]
    inset = sky130.POLY_LICON_ENC + sky130.CONTACT // 2
    if length < 2 * inset:
        return column_near(poly, left + length // 2)
    return column_from(poly, left + inset)


def holds_pad(instance, start, pad):
    """True if the poly of a gate contact at column pad lies within the device's strip."""
    low, high = (edge + start * sky130.HALF_PITCH for edge in gate_range(instance))
    half = sky130.POLY_LICON_ENC + sky130.CONTACT // 2
    return low <= pad * sky130.HALF_PITCH - half and pad * sky130.HALF_PITCH + half <= high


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

    def device(name):
        row = "pfet" if DEVICES[name].startswith("pfet") else "nfet"
        return parts[row].generate(name=name, params=params[name])

    def steps(instance):
        return placement.mn.width(instance)

    # Equal finger widths share a column; unequal ones meet at a joint, where
    # the right-hand device leaves out its first column.
    def joint(left, right):
        if params[left]["w"] == params[right]["w"]:
            return 0
        params[right]["first"] = 1
        return sky130.JOINT_STEPS

    # core: the pull-down joined to D2, the pull-up a break before D1, and D1
    # over D2; the A contact sits just left of the pull-down, three half
    # pitches clear of its first DN column
    d2_gap = joint("XMN", "XD2")
    xmn, xd2, xmp, xd1 = (device(name) for name in ("XMN", "XD2", "XMP", "XD1"))
    xmn_nets = ("DN", "ACLKN") if params["XMN"]["nf"] % 2 == 0 else ("ACLKN", "DN")
    pad_back = 1 if xmn_nets[0] == "ACLKN" else 3
    xd2_start = max(sky130.EDGE_STEPS + steps(xmp) + sky130.BREAK_STEPS,
                    A_PAD_LEAST + pad_back + steps(xmn) + d2_gap)
    xmn_start = xd2_start - d2_gap - steps(xmn)
    xmp_start = xd2_start - sky130.BREAK_STEPS - steps(xmp)
    a_pad = xmn_start - pad_back
    starts = {"XMN": xmn_start, "XD2": xd2_start, "XMP": xmp_start, "XD1": xd2_start}
    ends = {"n": xd2_start + steps(xd2), "p": xd2_start + steps(xd1)}

    # Capacitors fill each row on from the core. The nfet and the pfet of one
    # clock share a gate contact, on the first gate of the one that starts
    # later; the other moves right until its strip holds that contact.
    instances = {"XMN": xmn, "XD2": xd2, "XMP": xmp, "XD1": xd1}
    pads, previous = {}, {}
    for clock, pair in CAPACITORS.items():
        first, joined = {}, set()
        for row, name in zip("np", pair):
            if row in previous:
                first[name] = ends[row] + joint(previous[row], name)
                joined.add(name)
            else:
                first[name] = ends[row] + sky130.BREAK_STEPS
        while True:
            placed = {name: device(name) for name in pair}
            own = {name: pad_column(poly, placed[name], first[name]) for name in pair}
            pad = max(own.values())
            short = [name for name in pair if not holds_pad(placed[name], first[name], pad)]
            if not short:
                break
            name = short[0]
            if own[name] == pad:
                raise ValueError(f"{name}: the gate contact of {clock} does not fit on a gate "
                                 f"{params[name]['l']} nm long")
            # a device that leaves its neighbour's column needs a full break
            if name in joined:
                joined.discard(name)
                params[name].pop("first", None)
                first[name] = max(first[name] + 1, ends["n" if name == pair[0] else "p"] + sky130.BREAK_STEPS)
            else:
                first[name] += 1
        for row, name in zip("np", pair):
            instances[name], starts[name] = placed[name], first[name]
            ends[row] = first[name] + steps(placed[name])
            previous[row] = name
        pads[clock] = pad

    for name, instance in instances.items():
        design.place(grid=placement, inst=instance, mn=[starts[name], 0])
    sites = sky130.row_sites(placement[max(ends.values()), 0][0])
    design.place(grid=placement, inst=parts["frame"].generate(name="frame", params={"sites": sites}), mn=[0, 0])

    # contact columns by net
    pulldown = columns(xmn, li1, xmn_nets)
    diode_n = columns(xd2, li1, ("DN", "Y"))
    pullup = columns(xmp, li1, ("ACLKP", "DP"))
    diode_p = columns(xd1, li1, ("DP", "Y"))
    rails = {}
    for pair in CAPACITORS.values():
        for name, net in zip(pair, ("VGND", "VPWR")):
            rails.setdefault(net, set()).update(columns(instances[name], li1, (net, net))[net])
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

    cp_pad, cn_pad = pads["ACLKP"], pads["ACLKN"]
    design.via(grid=poly, mn=[[cp_pad, PAD], [cn_pad, PAD], [a_pad, PAD]])
    join(a_pad, strip(xmn, LOW))
    join(a_pad, strip(xmp, HIGH))
    # Y contacts two poly pitches apart keep npc.2 between their npc.
    d2_reach, d1_reach = strip(xd2, LOW), strip(xd1, HIGH)
    y_pads = list(range(max(d2_reach[0], d1_reach[0]), min(d2_reach[1], d1_reach[1]) + 1, 4))
    if not y_pads:
        raise ValueError("the gates of D1 and D2 share no column for a contact")
    design.via(grid=poly, mn=[[pad, PAD] for pad in y_pads])

    # li1: capacitor diffusion to the rails, diode drains to the Y strap
    for k in sorted(rails["VGND"]):
        design.route(grid=li1, mn=[[k, TRACK_VGND], [k, TRACK_ACLKN]])
    for k in sorted(rails["VPWR"]):
        design.route(grid=li1, mn=[[k, TRACK_ACLKP], [k, TRACK_VPWR]])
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

    # ACLKN: pull-down sources and the capacitor gates
    contacts(TRACK_ACLKN, pulldown["ACLKN"])
    wire(TRACK_ACLKN, [under_n] + pulldown["ACLKN"])
    contacts(TRACK_GATE, [cn_pad])
    wire(TRACK_GATE, [cn_pad, under_n])

    # ACLKP: pull-up sources and the capacitor gates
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
