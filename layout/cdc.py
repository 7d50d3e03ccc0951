#------------------------------------------------------------------------------
# cdc.py               Building blocks of CDC cells on SKY130
#------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

import sky130
from sky130 import box, pin

#------------------------------------------------------------------------------
# Floorplan constants (nm)
#------------------------------------------------------------------------------

# Islands stay clear of kit rows: difftap.9 from an nfet of the FS row below
# and nwell.2a from the n-well of the FS row above.
ISLAND_BOTTOM   = 105
ISLAND_TOP      = 1260
SEGMENT_BOTTOM  = 1305
SEGMENT_TOP     = 2910
WELL_OVERHANG   = 190

# end segment, from the cell edge
SEGMENT_TAP_X   = 145
SEGMENT_TAP_Y   = (1525, 2400)
SEGMENT_NSDM_X  = 450

# Implants at the cell edge follow the kit's tap cell, which abuts every kit
# cell and itself without nsdm.1 or psdm.1 faults.
SEGMENT_NSDM_Y  = (1395, 2530)
EDGE_PSDM_Y     = ((190, 975), (2530, 2910))
PFET_X          = 585
PFET_Y          = 1485
HVTP_Y          = (1250, 2720)
PSDM_Y          = (1360, 2910)

# Poly contacts sit low so that the source and drain li1 can reach the
# met1 track at y = 1.53 um without meeting the contact's li1.
POLYCON_Y       = 1110

# The gate contact sits under the source so that its met1 landing keeps
# met1.2 from the drain's landing on the next track up.
POLYCON_SHIFT   = 215

# island, from its left well edge; implants start at y = 0.19 um where the
# nsdm of an FS kit row below ends
ISLAND_TAP_X    = 180
ISLAND_DIODE_X  = 620
ISLAND_INNER    = (315, 1080)

NFET_Y          = 1600
LI_RAIL_TOP     = 2635 - 170

#------------------------------------------------------------------------------
# Schematic sizes
#------------------------------------------------------------------------------


def read_sizes(path):
    """Device lines of the cell's .subckt: {name: {param: value in um}}."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt\s+\S+.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path}: no .subckt ... .ends")
    devices = {}
    for line in body.group(0).splitlines()[1:-1]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        devices[words[0]] = {"model": next(word for word in words if "sky130_fd_pr__" in word),
                             **{key.lower(): float(value) for key, value in params.items()}}
    return devices


# LVS compares sizes within 1%; a drawn diode stays within half of that.
SIZE_TOLERANCE = 0.005


def diode_shape(area, perim):
    """Width and height (nm, width >= height) of a rectangle of this area (um2) and perimeter (um)."""
    half = perim / 2
    root = half * half - 4 * area
    if root < 0:
        raise ValueError(f"no rectangle has area {area} and perimeter {perim}")
    width = (half + math.sqrt(root)) / 2
    height = area / width
    shape = round(width * 1000 / 5) * 5, round(height * 1000 / 5) * 5
    drawn_area = shape[0] * shape[1] / 1e6
    drawn_perim = 2 * (shape[0] + shape[1]) / 1000
    if abs(drawn_area - area) > SIZE_TOLERANCE * area or abs(drawn_perim - perim) > SIZE_TOLERANCE * perim:
        raise ValueError(f"area {area} and perimeter {perim} give no rectangle on the 5 nm grid: "
                         f"{shape[0]} x {shape[1]} nm is {drawn_area:.5g} um2 and {drawn_perim:.5g} um")
    return shape


def nm(value_um):
    return int(round(value_um * 1000))

#------------------------------------------------------------------------------
# End segment
#------------------------------------------------------------------------------


def end_segment(params):
    """VPWR well at a cell end: an n-tap to VPWR and one pull-up pfet, gate contact below."""
    templates = sky130.templates()
    width = params["w"]
    pfet = templates["mos"].generate(params={"w": width, "cuts": params.get("cuts")})
    pfet_length = pfet.bbox[1][0]
    well_right = PFET_X + pfet_length + sky130.NWELL_DIFF_ENC
    elements = [box(-WELL_OVERHANG, SEGMENT_BOTTOM, well_right, SEGMENT_TOP, "nwell"),
                box(0, HVTP_Y[0], well_right, HVTP_Y[1], "hvtp"),
                box(SEGMENT_NSDM_X, PSDM_Y[0], well_right, PSDM_Y[1], "psdm"),
                box(0, SEGMENT_NSDM_Y[0], SEGMENT_NSDM_X, SEGMENT_NSDM_Y[1], "nsdm")]
    elements += [box(0, low, SEGMENT_NSDM_X, high, "psdm") for low, high in EDGE_PSDM_Y]

    ntap = templates["tap"].generate(params={"h": SEGMENT_TAP_Y[1] - SEGMENT_TAP_Y[0]})
    elements += shifted(ntap, SEGMENT_TAP_X, SEGMENT_TAP_Y[0])
    tap_li = ntap.pins["T"].xy + [SEGMENT_TAP_X, SEGMENT_TAP_Y[0]]
    elements.append(box(tap_li[0][0], tap_li[0][1], tap_li[1][0], 2805, "li1"))

    elements += shifted(pfet, PFET_X, PFET_Y)
    gate = pfet.pins["G"].xy + [PFET_X, PFET_Y]
    gate_x = (gate[0][0] + gate[1][0]) // 2
    contact = templates["polycon"].generate(params={})
    contact_x = gate_x - POLYCON_SHIFT
    elements += shifted(contact, contact_x, POLYCON_Y)
    elements.append(box(contact_x, POLYCON_Y + 15, gate[1][0], POLYCON_Y + 165, "poly"))
    elements.append(box(gate[0][0], POLYCON_Y + 15, gate[1][0], gate[0][1] + 10, "poly"))

    pins_found = {"T": pin(*tap_li[0], *tap_li[1], "li1", "T"),
                  "S": pin(*(pfet.pins["S"].xy + [PFET_X, PFET_Y]).flatten(), "li1", "S"),
                  "D": pin(*(pfet.pins["D"].xy + [PFET_X, PFET_Y]).flatten(), "li1", "D"),
                  "G": pin(*(contact.pins["G"].xy + [contact_x, POLYCON_Y]).flatten(), "li1", "G")}
    return elements, pins_found, np.array([[0, 0], [well_right, sky130.ROW_HEIGHT]])

#------------------------------------------------------------------------------
# Diode island
#------------------------------------------------------------------------------


def island(params):
    """n-well island at a CDC diode's cathode: a cathode n-tap and the p+ anode."""
    templates = sky130.templates()
    width, height = params["w"], params["h"]
    if height > ISLAND_INNER[1] - ISLAND_INNER[0]:
        raise ValueError(f"a diode {height} nm high does not fit an island")
    well_right = ISLAND_DIODE_X + width + sky130.NWELL_DIFF_ENC
    diode_y = sky130.snap((ISLAND_INNER[0] + ISLAND_INNER[1] - height) / 2)
    split = (ISLAND_TAP_X + sky130.TAP_WIDTH + ISLAND_DIODE_X) // 2
    elements = [box(0, ISLAND_BOTTOM, well_right, ISLAND_TOP, "nwell"),
                box(ISLAND_TAP_X - sky130.IMPLANT_ENC, ISLAND_INNER[0] - sky130.IMPLANT_ENC, split, ISLAND_INNER[1] + sky130.IMPLANT_ENC, "nsdm"),
                box(split, ISLAND_INNER[0] - sky130.IMPLANT_ENC, well_right, ISLAND_INNER[1] + sky130.IMPLANT_ENC, "psdm")]

    ntap = templates["tap"].generate(params={"h": ISLAND_INNER[1] - ISLAND_INNER[0]})
    elements += shifted(ntap, ISLAND_TAP_X, ISLAND_INNER[0])
    diode = templates["pdiode"].generate(params={"w": width, "h": height})
    elements += shifted(diode, ISLAND_DIODE_X, diode_y)

    pins_found = {"C": pin(*(ntap.pins["T"].xy + [ISLAND_TAP_X, ISLAND_INNER[0]]).flatten(), "li1", "C"),
                  "A": pin(*(diode.pins["A"].xy + [ISLAND_DIODE_X, diode_y]).flatten(), "li1", "A")}
    if well_right < sky130.NWELL_WIDTH:
        raise ValueError(f"island {well_right} nm wide breaks nwell.1")
    return elements, pins_found, np.array([[0, ISLAND_BOTTOM], [well_right, ISLAND_TOP]])


def shifted(instance, dx, dy):
    """The native rectangles of a generated template, moved by (dx, dy)."""
    return [box(*(element.xy + [dx, dy]).flatten(), element.layer[0], element.layer[1])
            for element in instance.native_elements.values()]


def templates():
    library = sky130.templates()
    for build in (end_segment, island):
        library.append(sky130.user_template(build.__name__, build))
    return library
