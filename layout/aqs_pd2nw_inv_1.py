#------------------------------------------------------------------------------
# aqs_pd2nw_inv_1.py         Layout generator of the AqsCMOS inverter
#------------------------------------------------------------------------------

import argparse
import math
from pathlib import Path

import numpy as np

from laygo2.object.database import Design

import cdc
import sky130
from sky130 import box, track_x, track_y

ROOT = Path(__file__).resolve().parent.parent
NAME = "aqs_pd2nw_inv_1"

# met1 tracks
TRACK_Y    = 2
TRACK_A    = 3
TRACK_DP   = 4
TRACK_DN   = 5
TRACK_CLKP = 6

MET2_PIN_Y = (350, 2370)

# centre to centre, a via's met1 to an mcon landing on the next track
CLEAR_OF_LANDING = 445
NSDM_SPACE       = 380


def placed(template, params, x, y, mirror=False):
    """A template instance at (x, y), mirrored about its own y axis if asked."""
    instance = template.generate(params=params, transform="MY" if mirror else "R0")
    instance.xy = np.array([x, y])
    return instance


def pin_box(instance, name):
    """A placed instance's pin as (x0, y0, x1, y1) in cell coordinates."""
    (x0, y0), (x1, y1) = np.sort(instance.pins[name].xy, axis=0).tolist()
    return x0, y0, x1, y1


def centre_x(rect):
    return (rect[0] + rect[2]) // 2


def build(schematic):
    sizes = cdc.read_sizes(schematic)
    library = cdc.templates()
    design = Design(name=NAME, libname="aqs")

    # sizes
    pull_up = [cdc.nm(sizes[name]["w"]) for name in ("XMP0", "XMP1")]
    pull_down = cdc.nm(sizes["XMN"]["w"])
    pull_down_length = cdc.nm(sizes["XMN"]["l"])
    diodes = [cdc.diode_shape(sizes[name]["area"], sizes[name]["perim"]) for name in ("XD1", "XD2")]
    cuts = [2 if width > 950 else None for width in pull_up]

    # floorplan
    segment_width = int(library["end_segment"].bbox(params={"w": pull_up[0]})[1][0])
    island_widths = [cdc.ISLAND_DIODE_X + width + sky130.NWELL_DIFF_ENC for width, _ in diodes]
    needed = 2 * segment_width + sum(island_widths) + 3 * sky130.NWELL_SPACE
    width = math.ceil(needed / sky130.SITE_WIDTH) * sky130.SITE_WIDTH
    island_x = [segment_width + sky130.NWELL_SPACE]
    island_x.append(island_x[0] + island_widths[0] + sky130.NWELL_SPACE)

    # devices
    left = placed(library["end_segment"], {"w": pull_up[0], "cuts": cuts[0]}, 0, 0)
    right = placed(library["end_segment"], {"w": pull_up[1], "cuts": cuts[1]}, width, 0, mirror=True)
    islands = [placed(library["island"], {"w": w, "h": h}, x, 0) for (w, h), x in zip(diodes, island_x)]
    # The pull-down keeps nsdm.1 from the nsdm of D2's cathode tap.
    nfet = placed(library["mos"], {"w": pull_down, "l": pull_down_length}, 0, cdc.NFET_Y)
    nfet_length = nfet.bbox[1][0] - nfet.bbox[0][0]
    nfet_x = island_x[1] + cdc.ISLAND_TAP_X - sky130.IMPLANT_ENC - NSDM_SPACE - sky130.IMPLANT_ENC - nfet_length - 20
    nfet.xy = np.array([nfet_x, cdc.NFET_Y])
    for instance in (left, right, *islands, nfet):
        design.append(instance)
    design.append(box(nfet_x - sky130.IMPLANT_ENC, cdc.NFET_Y - sky130.IMPLANT_ENC,
                      nfet_x + nfet_length + sky130.IMPLANT_ENC, cdc.NFET_Y + pull_down + sky130.IMPLANT_ENC, "nsdm"))

    # nfet gate contact
    gate = pin_box(nfet, "G")
    gate_x = centre_x(gate)
    contact = placed(library["polycon"], {}, gate_x, cdc.POLYCON_Y)
    design.append(contact)
    design.append(box(gate[0], cdc.POLYCON_Y, gate[2], gate[1] + 10, "poly"))

    # rails
    for y0, y1, net in ((-240, 240, "VGND"), (2480, 2960, "VPWR")):
        design.append(sky130.pin(0, y0, width, y1, "met1", net))
    for y in (0, sky130.ROW_HEIGHT):
        design.append(box(0, y - 85, width, y + 85, "li1"))
        for column in range(width // sky130.SITE_WIDTH):
            design.append(placed(library["mcon"], {}, track_x(column), y))

    def landing(x, y, vertical=False):
        design.append(placed(library["mcon"], {"vertical": vertical}, x, y))

    def riser(rect, y):
        """li1 from a pin up or down to the met1 track at y, with its contact."""
        x = centre_x(rect)
        design.append(box(x - 85, min(rect[1], y - 85), x + 85, max(rect[3], y + 85), "li1"))
        landing(x, y)
        return x

    def wire(x0, x1, row, net=None):
        y = track_y(row)
        x0, x1 = sorted((x0, x1))
        shape = sky130.pin(x0, y - 70, x1, y + 70, "met1", net) if net else box(x0, y - 70, x1, y + 70, "met1")
        design.append(shape)

    # A: both pull-up gates and the pull-down gate
    gates = [riser(pin_box(left, "G"), track_y(TRACK_A)), riser(pin_box(right, "G"), track_y(TRACK_A))]
    riser(pin_box(contact, "G"), track_y(TRACK_A))
    wire(gates[0] - 145, gates[1] + 145, TRACK_A, "A")

    # DP: pull-up drains to the anode of D1
    drains = [riser(pin_box(left, "D"), track_y(TRACK_DP)), riser(pin_box(right, "D"), track_y(TRACK_DP))]
    anode = riser(pin_box(islands[0], "A"), track_y(TRACK_DP))
    wire(drains[0], drains[1], TRACK_DP)

    # ACLKP: pull-up sources to the met2 pin
    sources = [riser(pin_box(left, "S"), track_y(TRACK_CLKP)), riser(pin_box(right, "S"), track_y(TRACK_CLKP))]
    wire(sources[0], sources[1], TRACK_CLKP)
    clock_p = track_x(round((centre_x(pin_box(islands[1], "A")) - sky130.SITE_WIDTH // 2) / sky130.SITE_WIDTH))
    design.append(placed(library["via"], {}, clock_p, track_y(TRACK_CLKP)))
    design.append(sky130.pin(clock_p - 70, MET2_PIN_Y[0], clock_p + 70, MET2_PIN_Y[1], "met2", "ACLKP"))

    # Y: cathode of D1 to the anode of D2
    y_ends = [riser(pin_box(islands[0], "C"), track_y(TRACK_Y)), riser(pin_box(islands[1], "A"), track_y(TRACK_Y))]
    wire(y_ends[0] - 145, y_ends[1] + 145, TRACK_Y, "Y")

    # DN and ACLKN: the pull-down drain to the cathode of D2, its source to the met2 pin
    source = pin_box(nfet, "S")
    drain = pin_box(nfet, "D")
    landing(centre_x(source), track_y(TRACK_DN))
    landing(centre_x(drain), track_y(TRACK_DN))
    cathode = riser(pin_box(islands[1], "C"), track_y(TRACK_DN))
    wire(centre_x(drain), cathode, TRACK_DN)
    # The via keeps met1.2 from the anode's landing on the track below.
    clock_n = track_x((anode - CLEAR_OF_LANDING - sky130.SITE_WIDTH // 2) // sky130.SITE_WIDTH)
    design.append(placed(library["via"], {}, clock_n, track_y(TRACK_DN)))
    wire(clock_n - 160, centre_x(source), TRACK_DN)
    design.append(sky130.pin(clock_n - 70, MET2_PIN_Y[0], clock_n + 70, MET2_PIN_Y[1], "met2", "ACLKN"))

    # implant bands along the rails, as in the kit's cells, so that any
    # neighbour's bands run on without a gap
    design.append(box(0, -190, width, 190, "nsdm"))
    design.append(box(0, 2530, width, 2910, "psdm"))

    # outline
    design.append(box(0, 0, width, sky130.ROW_HEIGHT, "prBoundary"))
    design.append(box(0, 0, width, sky130.ROW_HEIGHT, "areaid_sc"))
    labels = [("pwell", "label", "VNB", sky130.SITE_WIDTH // 2, 0)]
    return design, labels


def main():
    parser = argparse.ArgumentParser(description=f"Write the layout of {NAME}.")
    parser.add_argument("--schematic", default=ROOT / "cells" / f"{NAME}.spice")
    parser.add_argument("-o", "--output", default=ROOT / "build" / "gds" / f"{NAME}.gds")
    args = parser.parse_args()
    design, labels = build(args.schematic)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    sky130.export_gds(design, args.output, labels)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
