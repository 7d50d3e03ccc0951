#------------------------------------------------------------------------------
# sky130.py            laygo2 technology set-up for SKY130 hd rows
#------------------------------------------------------------------------------

import numpy as np

import laygo2.object.database as database
import laygo2.object.grid as grid
import laygo2.object.template as template
from laygo2.object.physical import Pin, Rect, VirtualInstance
import laygo2.util.transform as transform

#------------------------------------------------------------------------------
# Layers and units
#------------------------------------------------------------------------------

# laygo2 coordinates are integers in nm, as is the GDS database unit.
NM = 1

LAYERS = {
    ("nwell", "drawing"):        (64, 20),
    ("nwell", "label"):          (64, 5),
    ("pwell", "label"):          (64, 59),
    ("diff", "drawing"):         (65, 20),
    ("tap", "drawing"):          (65, 44),
    ("poly", "drawing"):         (66, 20),
    ("licon1", "drawing"):       (66, 44),
    ("npc", "drawing"):          (95, 20),
    ("nsdm", "drawing"):         (93, 44),
    ("psdm", "drawing"):         (94, 20),
    ("hvtp", "drawing"):         (78, 44),
    ("li1", "drawing"):          (67, 20),
    ("li1", "pin"):              (67, 16),
    ("li1", "label"):            (67, 5),
    ("mcon", "drawing"):         (67, 44),
    ("met1", "drawing"):         (68, 20),
    ("met1", "pin"):             (68, 16),
    ("met1", "label"):           (68, 5),
    ("via", "drawing"):          (68, 44),
    ("met2", "drawing"):         (69, 20),
    ("met2", "pin"):             (69, 16),
    ("met2", "label"):           (69, 5),
    ("areaid_diode", "drawing"): (81, 23),
    ("areaid_sc", "drawing"):    (81, 4),
    ("prBoundary", "drawing"):   (236, 0),
}

#------------------------------------------------------------------------------
# Rules used by the templates (nm)
#------------------------------------------------------------------------------

SITE_WIDTH        = 460
ROW_HEIGHT        = 2720
RAIL_WIDTH        = 480
LI_RAIL_WIDTH     = 170
CONTACT           = 170     # licon1 and mcon square
CONTACT_SPACE     = 170     # licon1 to licon1
MCON_SPACE        = 190
VIA               = 150
LICON_DIFF_ENC    = 40
LICON_DIFF_END    = 60      # licon.5c, along the contact column
LICON_TAP_END     = 120     # licon.7, tap as wide as the contact
LICON_GATE_SPACE  = 55
LI_LICON_END      = 80
POLY_ENDCAP       = 130
GATE_LENGTH       = 150
POLY_LICON_ENC    = 50
POLY_LICON_END    = 80
NPC_LICON_ENC     = 100
MET1_MCON_ENC     = 30
MET1_MCON_END     = 60
MET1_VIA_ENC      = 55
MET1_VIA_END      = 85
MET2_VIA_ENC      = 55
MET2_VIA_END      = 85
MET1_WIDTH        = 140
MET2_WIDTH        = 140
IMPLANT_ENC       = 125
NWELL_DIFF_ENC    = 180
NWELL_SPACE       = 1270
NWELL_WIDTH       = 840
NDIFF_NWELL_SPACE = 340
DIFF_SPACE        = 270
TAP_WIDTH         = 170

#------------------------------------------------------------------------------
# Grids
#------------------------------------------------------------------------------


def placement_grid():
    """unithd sites: 0.46 um columns, 2.72 um rows."""
    columns = grid.OneDimGrid(name="site_x", scope=[0, SITE_WIDTH], elements=[0])
    rows = grid.OneDimGrid(name="site_y", scope=[0, ROW_HEIGHT], elements=[0])
    return grid.PlacementGrid(name="unithd", vgrid=columns, hgrid=rows)


def routing_grid(name, vertical_layer, horizontal_layer, vertical_width, horizontal_width, vias):
    """Tracks of the hd router: vertical every 0.46 um from 0.23, horizontal every 0.34 um from 0.17."""
    columns = grid.OneDimGrid(name=name + "_x", scope=[0, SITE_WIDTH], elements=[SITE_WIDTH // 2])
    rows = grid.OneDimGrid(name=name + "_y", scope=[0, 340], elements=[170])
    mapping = grid.CircularMapping
    return grid.RoutingGrid(
        name=name, vgrid=columns, hgrid=rows,
        vwidth=mapping([vertical_width]), hwidth=mapping([horizontal_width]),
        vextension=mapping([0]), hextension=mapping([0]),
        vlayer=mapping([[vertical_layer, "drawing"]], dtype=object),
        hlayer=mapping([[horizontal_layer, "drawing"]], dtype=object),
        pin_vlayer=mapping([[vertical_layer, "pin"]], dtype=object),
        pin_hlayer=mapping([[horizontal_layer, "pin"]], dtype=object),
        viamap=grid.CircularMappingArray(elements=np.array([[vias]]), dtype=object),
        primary_grid="horizontal",
    )


def track_x(column):
    """Centre of vertical track number column."""
    return SITE_WIDTH // 2 + SITE_WIDTH * column


def track_y(row):
    """Centre of horizontal met1 track number row."""
    return 170 + 340 * row

#------------------------------------------------------------------------------
# Template helpers
#------------------------------------------------------------------------------


def box(x0, y0, x1, y1, layer, purpose="drawing", netname=None):
    return Rect(xy=[[int(round(x0)), int(round(y0))], [int(round(x1)), int(round(y1))]], layer=[layer, purpose], netname=netname)


def snap(value, grid=5):
    """Round down to the 5 nm manufacturing grid."""
    return int(value) // grid * grid


def contact_count(length, end):
    """Contacts of 0.17 um at 0.34 um pitch that fit in length with end clearance at both ends."""
    return max(0, (length - 2 * end + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))


def contact_column(x0, y0, y1, end, cut, layer, most=None):
    """A centred column of square cuts between y0 and y1, at most `most` of them."""
    count = min(contact_count(y1 - y0, end), most or 99)
    if count < 1:
        raise ValueError(f"no {layer} fits between y = {y0} and {y1} nm")
    span = count * cut + (count - 1) * CONTACT_SPACE
    start = snap((y0 + y1 - span) / 2)
    return [box(x0, start + k * (cut + CONTACT_SPACE), x0 + cut, start + k * (cut + CONTACT_SPACE) + cut, layer) for k in range(count)]


def user_template(name, build):
    """A laygo2 template whose elements, pins and box come from build(params)."""

    def bbox(params):
        return build(params)[2]

    def pins(params):
        return build(params)[1]

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements, pins_found, outline = build(params)
        return VirtualInstance(name=name, libname="aqs_templates", cellname=build.__name__, xy=np.array([0, 0]),
                               native_elements={f"e{k}": element for k, element in enumerate(elements)},
                               shape=shape, pitch=pitch, unit_size=outline[1] - outline[0],
                               pins=pins_found, transform=transform, params=params)

    return template.UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


def pin(x0, y0, x1, y1, layer, netname):
    return Pin(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"], netname=netname)

#------------------------------------------------------------------------------
# Device templates
#------------------------------------------------------------------------------


def mos(params):
    """One finger of width w and length l: source contacts, gate, drain contacts, diffusion from y = 0."""
    width, length = params["w"], params.get("l") or GATE_LENGTH
    diff_length = 2 * (LICON_DIFF_ENC + CONTACT + LICON_GATE_SPACE) + length
    gate_x = LICON_DIFF_ENC + CONTACT + LICON_GATE_SPACE
    drain_x = gate_x + length + LICON_GATE_SPACE
    elements = [box(0, 0, diff_length, width, "diff"),
                box(gate_x, -POLY_ENDCAP, gate_x + length, width + POLY_ENDCAP, "poly")]
    pins_found = {}
    for terminal, x in (("S", LICON_DIFF_ENC), ("D", drain_x)):
        cuts = contact_column(x, 0, width, LICON_DIFF_END, CONTACT, "licon1", params.get("cuts"))
        elements += cuts
        low, high = cuts[0].xy[0][1] - LI_LICON_END, cuts[-1].xy[1][1] + LI_LICON_END
        elements.append(box(x, low, x + CONTACT, high, "li1"))
        pins_found[terminal] = pin(x, low, x + CONTACT, high, "li1", terminal)
    pins_found["G"] = pin(gate_x, -POLY_ENDCAP, gate_x + length, width + POLY_ENDCAP, "poly", "G")
    return elements, pins_found, np.array([[0, 0], [diff_length, width]])


def polycon(params):
    """Poly contact centred at the origin, with its npc and an li1 landing."""
    half = CONTACT // 2
    elements = [box(-half, -half, half, half, "licon1"),
                box(-half - POLY_LICON_ENC, -half - POLY_LICON_END, half + POLY_LICON_ENC, half + POLY_LICON_END, "poly"),
                box(-half - NPC_LICON_ENC, -half - NPC_LICON_ENC, half + NPC_LICON_ENC, half + NPC_LICON_ENC, "npc"),
                box(-half, -half - LI_LICON_END, half, half + LI_LICON_END, "li1")]
    pins_found = {"G": pin(-half, -half - LI_LICON_END, half, half + LI_LICON_END, "li1", "G")}
    return elements, pins_found, np.array([[-half - NPC_LICON_ENC] * 2, [half + NPC_LICON_ENC] * 2])


def tap(params):
    """A tap column of width 0.17 um and height h, contacted to li1."""
    height = params["h"]
    elements = [box(0, 0, TAP_WIDTH, height, "tap")]
    cuts = contact_column(0, 0, height, LICON_TAP_END, CONTACT, "licon1")
    elements += cuts
    low, high = cuts[0].xy[0][1] - LI_LICON_END, cuts[-1].xy[1][1] + LI_LICON_END
    elements.append(box(0, low, TAP_WIDTH, high, "li1"))
    return elements, {"T": pin(0, low, TAP_WIDTH, high, "li1", "T")}, np.array([[0, 0], [TAP_WIDTH, height]])


def pdiode(params):
    """p+ diffusion diode of w x h under areaid.diode, contacted in columns."""
    width, height = params["w"], params["h"]
    elements = [box(0, 0, width, height, "diff"), box(0, 0, width, height, "areaid_diode")]
    columns = contact_count(width, LICON_DIFF_ENC)
    if columns < 1:
        raise ValueError(f"a diode {width} nm wide holds no contact")
    span = columns * CONTACT + (columns - 1) * CONTACT_SPACE
    for k in range(columns):
        x = snap((width - span) / 2) + k * (CONTACT + CONTACT_SPACE)
        elements += contact_column(x, 0, height, LICON_DIFF_END, CONTACT, "licon1")
    cuts = [element for element in elements if element.layer[0] == "licon1"]
    low = min(cut.xy[0][1] for cut in cuts) - LI_LICON_END
    high = max(cut.xy[1][1] for cut in cuts) + LI_LICON_END
    left = snap((width - span) / 2)
    right = left + span
    elements.append(box(left, low, right, high, "li1"))
    return elements, {"A": pin(left, low, right, high, "li1", "A")}, np.array([[0, 0], [width, height]])


def mcon(params):
    """li1 to met1 cut centred at the origin, with its li1 landing; met1 reaches further along x (or y)."""
    half = CONTACT // 2
    along, across = (MET1_MCON_ENC, MET1_MCON_END) if params.get("vertical") else (MET1_MCON_END, MET1_MCON_ENC)
    elements = [box(-half, -half, half, half, "mcon"),
                box(-half, -half, half, half, "li1"),
                box(-half - along, -half - across, half + along, half + across, "met1")]
    return elements, {}, np.array([[-half, -half], [half, half]])


def via(params):
    """met1 to met2 cut centred at the origin; met1 reaches along x, met2 along y."""
    half = VIA // 2
    elements = [box(-half, -half, half, half, "via"),
                box(-half - MET1_VIA_END, -half - MET1_VIA_ENC, half + MET1_VIA_END, half + MET1_VIA_ENC, "met1"),
                box(-half - MET2_VIA_ENC, -half - MET2_VIA_END, half + MET2_VIA_ENC, half + MET2_VIA_END, "met2")]
    return elements, {}, np.array([[-half, -half], [half, half]])


def templates():
    library = database.TemplateLibrary(name="aqs_templates")
    for build in (mos, polycon, tap, pdiode, mcon, via):
        library.append(user_template(build.__name__, build))
    return library


def grids():
    library = database.GridLibrary(name="aqs_grids")
    library.append(placement_grid())
    library.append(routing_grid("routing_12", "met2", "met1", MET2_WIDTH, MET1_WIDTH, templates()["via"]))
    return library

#------------------------------------------------------------------------------
# GDS export
#------------------------------------------------------------------------------


def instance_shapes(element):
    """(layer, purpose, box, None) of the rectangles of a placed virtual instance."""
    matrix = transform.Mt(element.transform).T
    return [(*native.layer, np.sort(element.xy + np.dot(native.xy, matrix), axis=0), None)
            for native in element.native_elements.values() if isinstance(native, Rect)]


def flat_shapes(design):
    """(layer, purpose, box, netname) of every Rect and Pin, with virtual instances flattened."""
    shapes = []
    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            shapes += instance_shapes(element)
        elif isinstance(element, Pin):
            corners = np.sort(element.xy, axis=0)
            if element.netname:
                shapes.append((element.layer[0], "drawing", corners, None))
            shapes.append((element.layer[0], "pin", corners, element.netname))
        elif isinstance(element, Rect):
            shapes.append((*element.layer, np.sort(element.xy, axis=0), None))
    return shapes


def export_gds(design, path, labels=()):
    """Write the design as one flat GDS cell; labels are (layer, purpose, text, x, y)."""
    return write_shapes(design.name, flat_shapes(design), path, labels)

#------------------------------------------------------------------------------
# Row frame (nm)
#------------------------------------------------------------------------------

# The kit's frame: n-well over the top half, nsdm below it and psdm inside it.
# The implant edges keep nsdm.1 and psdm.1 from the tap cell's n-tap
# (nsdm from y = 1.395 um) and p-tap (psdm up to y = 0.975 um).
WELL_Y            = (1305, 2910)
WELL_OVERHANG     = 190
NSDM_Y            = (-190, 1015)
PSDM_Y            = (1355, 2910)
HVTP_Y            = (1250, 2720)

# Diffusion keeps half of difftap.3 and the poly end half of poly.2 from a
# mirrored neighbour across either rail.
NDIFF_Y           = (235, 890)
PDIFF_Y           = (1550, 2485)
MIN_FINGER        = 420

# A tapless cell wider than about 26 um, between two taps, fails Magic's LU.2
# and LU.3; the frame refuses more sites than fit in that.
LATCHUP_SITES     = 56

# Source and drain li1 bars clear the li1 rails and the gate contact row by li.3.
NBAR_Y            = (255, 935)
PBAR_Y            = (1445, 2465)

# Gate poly joins on two levels between the rows, nfets just above their
# diffusion and pfets just below theirs, so that a pfet can sit over an nfet
# of another gate net. A gate contact spans both levels; it lies where no
# other net's poly runs within poly.2.
POLY_PITCH        = 430
HALF_PITCH        = POLY_PITCH // 2
POLY_DIFF_SPACE   = 75
LOW_POLY_Y        = NDIFF_Y[1] + POLY_DIFF_SPACE + GATE_LENGTH // 2
HIGH_POLY_Y       = PDIFF_Y[0] - POLY_DIFF_SPACE - GATE_LENGTH // 2
GATE_ROW_Y        = 1190
DIFF_END          = CONTACT // 2 + LICON_DIFF_ENC

# half pitches from a cell edge to the first contact column, and from a
# column to the next across a break in the diffusion (difftap.3)
EDGE_STEPS        = -(-(DIFF_END + DIFF_SPACE // 2) // HALF_PITCH)
BREAK_STEPS       = -(-(2 * DIFF_END + DIFF_SPACE) // HALF_PITCH)

# A diffusion that changes width at a shared column needs one more half pitch
# there: the wider part then keeps poly.4 from the narrower finger's gate and
# still runs 0.25 um past its own gate (poly.7).
JOINT_STEPS       = 1

# hd router tracks
TRACK_PITCH       = 340
TRACK_OFFSET      = 170
VIA_LANDING       = VIA // 2 + MET2_VIA_END

#------------------------------------------------------------------------------
# Row devices
#------------------------------------------------------------------------------


def gate_span(length):
    """Contact to contact pitch of a finger of gate length `length`, in whole half pitches."""
    if length < GATE_LENGTH:
        raise ValueError(f"a gate {length} nm long is shorter than the kit's {GATE_LENGTH} nm")
    least = length + 2 * LICON_GATE_SPACE + CONTACT
    return -(-least // HALF_PITCH) * HALF_PITCH


def fingers(params, row):
    """nf fingers of one diffusion in the nfet or pfet row, contact columns at x = 0, span, 2 span, ...

    With first = 1 the column at x = 0 is left out, for a device that takes
    its neighbour's last column across a joint.
    """
    width, length, count = params["w"], params.get("l") or GATE_LENGTH, params.get("nf", 1)
    diff_y, bar_y = (NDIFF_Y, NBAR_Y) if row == "n" else (PDIFF_Y, PBAR_Y)
    room = diff_y[1] - diff_y[0]
    if width > room:
        raise ValueError(f"a finger {width} nm wide does not fit the {row}fet row, which holds {room} nm")
    if width < MIN_FINGER:
        raise ValueError(f"a finger {width} nm wide is narrower than the library's {MIN_FINGER} nm")
    if count < 1:
        raise ValueError(f"a device needs at least one finger, not {count}")

    # vertical extents
    if row == "n":
        diff = (diff_y[1] - width, diff_y[1])
        gate = (diff[0] - POLY_ENDCAP, LOW_POLY_Y + GATE_LENGTH // 2)
        strip = (LOW_POLY_Y - GATE_LENGTH // 2, gate[1])
        cuts = (max(diff[0] + LICON_DIFF_END, bar_y[0] + LI_LICON_END), diff[1] - LICON_DIFF_END)
    else:
        diff = (diff_y[0], diff_y[0] + width)
        gate = (HIGH_POLY_Y - GATE_LENGTH // 2, diff[1] + POLY_ENDCAP)
        strip = (gate[0], HIGH_POLY_Y + GATE_LENGTH // 2)
        cuts = (diff[0] + LICON_DIFF_END, min(diff[1] - LICON_DIFF_END, bar_y[1] - LI_LICON_END))

    span = gate_span(length)
    offset = snap((span - length) / 2)
    half = CONTACT // 2
    elements = [box(-DIFF_END, diff[0], count * span + DIFF_END, diff[1], "diff"),
                box(offset, strip[0], (count - 1) * span + offset + length, strip[1], "poly")]
    pins_found = {"G": pin(offset, strip[0], (count - 1) * span + offset + length, strip[1], "poly", "G")}
    for j in range(count):
        elements.append(box(j * span + offset, gate[0], j * span + offset + length, gate[1], "poly"))
    for j in range(params.get("first", 0), count + 1):
        x = j * span
        elements += contact_column(x - half, cuts[0], cuts[1], 0, CONTACT, "licon1")
        elements.append(box(x - half, bar_y[0], x + half, bar_y[1], "li1"))
        pins_found[f"C{j}"] = pin(x - half, bar_y[0], x + half, bar_y[1], "li1", f"C{j}")
    return elements, pins_found, np.array([[0, 0], [count * span, ROW_HEIGHT]])


def nfet(params):
    """Fingers of nfet_01v8 in the row below the n-well, diffusion up to y = 0.89 um."""
    return fingers(params, "n")


def pfet(params):
    """Fingers of pfet_01v8_hvt in the n-well, diffusion from y = 1.55 um."""
    return fingers(params, "p")


def gatecon(params):
    """Poly contact between the rows, reaching both poly levels, its li1 landing along x."""
    half = CONTACT // 2
    elements = [box(-half, -half, half, half, "licon1"),
                box(-half - POLY_LICON_ENC, -half - POLY_LICON_END, half + POLY_LICON_ENC, half + POLY_LICON_END, "poly"),
                box(-half - NPC_LICON_ENC, -half - NPC_LICON_ENC, half + NPC_LICON_ENC, half + NPC_LICON_ENC, "npc"),
                box(-half - LI_LICON_END, -half, half + LI_LICON_END, half, "li1")]
    return elements, {"G": pin(-half - LI_LICON_END, -half, half + LI_LICON_END, half, "li1", "G")}, \
        np.array([[-half, -half], [half, half]])


def li1_met1(params):
    """mcon of a routing grid, with its li1 square and met1 landing along x."""
    return mcon(params or {})


def met1_met2(params):
    """via of a routing grid: met1 landing along x, met2 along y."""
    return via(params or {})


def frame(params):
    """The kit's frame of a tapless cell `sites` wide: wells, implant bands, hvtp and outline."""
    sites = params["sites"]
    if sites < 1:
        raise ValueError(f"a cell needs at least one site, not {sites}")
    if sites > LATCHUP_SITES:
        raise ValueError(f"a tapless cell of {sites} sites is wider than the {LATCHUP_SITES} sites "
                         f"that keep its diffusion within LU.2 and LU.3 of the row's taps")
    width = sites * SITE_WIDTH
    elements = [box(-WELL_OVERHANG, WELL_Y[0], width + WELL_OVERHANG, WELL_Y[1], "nwell"),
                box(0, NSDM_Y[0], width, NSDM_Y[1], "nsdm"),
                box(0, PSDM_Y[0], width, PSDM_Y[1], "psdm"),
                box(0, HVTP_Y[0], width, HVTP_Y[1], "hvtp"),
                box(0, 0, width, ROW_HEIGHT, "prBoundary"),
                box(0, 0, width, ROW_HEIGHT, "areaid_sc")]
    return elements, {}, np.array([[0, 0], [width, ROW_HEIGHT]])


def row_sites(right):
    """Sites of a cell whose last contact column is at x = right, with half of difftap.3 to its edge."""
    return -(-(int(right) + DIFF_END + DIFF_SPACE // 2) // SITE_WIDTH)


def row_templates():
    library = database.TemplateLibrary(name="aqs_row_templates")
    for build in (nfet, pfet, gatecon, li1_met1, met1_met2, frame):
        library.append(user_template(build.__name__, build))
    return library

#------------------------------------------------------------------------------
# Row grids
#------------------------------------------------------------------------------


def tracks(name, columns, rows, vertical, horizontal, via_template, extension=(0, 0)):
    """A routing grid; columns and rows are (pitch, offsets), vertical and horizontal (layer, width)."""
    x = grid.OneDimGrid(name=name + "_x", scope=[0, columns[0]], elements=list(columns[1]))
    y = grid.OneDimGrid(name=name + "_y", scope=[0, rows[0]], elements=list(rows[1]))
    nx, ny = len(columns[1]), len(rows[1])
    mapping = grid.CircularMapping
    return grid.RoutingGrid(
        name=name, vgrid=x, hgrid=y,
        vwidth=mapping([vertical[1]] * nx), hwidth=mapping([horizontal[1]] * ny),
        vextension=mapping([extension[0]] * nx), hextension=mapping([extension[1]] * ny),
        vlayer=mapping([[vertical[0], "drawing"]] * nx, dtype=object),
        hlayer=mapping([[horizontal[0], "drawing"]] * ny, dtype=object),
        pin_vlayer=mapping([[vertical[0], "pin"]] * nx, dtype=object),
        pin_hlayer=mapping([[horizontal[0], "pin"]] * ny, dtype=object),
        viamap=grid.CircularMappingArray(elements=np.array([[via_template] * ny] * nx), dtype=object),
        primary_grid="horizontal",
    )


def row_grids(offset=0):
    """Placement on half poly pitches from x = offset, and the routing grids of a row cell."""
    if not 0 <= offset < HALF_PITCH:
        raise ValueError(f"a column offset of {offset} nm lies outside one half pitch")
    library = database.GridLibrary(name="aqs_row_grids")
    parts = row_templates()
    columns = (HALF_PITCH, [offset])
    hd_rows = (TRACK_PITCH, [TRACK_OFFSET])
    rails = (ROW_HEIGHT, [0])
    half_sites = (SITE_WIDTH // 2, [0])

    placement = grid.PlacementGrid(
        name="placement",
        vgrid=grid.OneDimGrid(name="placement_x", scope=[0, HALF_PITCH], elements=[offset]),
        hgrid=grid.OneDimGrid(name="placement_y", scope=[0, ROW_HEIGHT], elements=[0]))
    library.append(placement)

    # poly levels and the gate contact row between them
    library.append(tracks("poly", columns, (ROW_HEIGHT, [LOW_POLY_Y, GATE_ROW_Y, HIGH_POLY_Y]),
                          ("poly", GATE_LENGTH), ("poly", GATE_LENGTH), parts["gatecon"],
                          extension=(0, GATE_LENGTH // 2)))

    # li1 bars and straps; mcon up to met1 on the hd tracks
    library.append(tracks("li1", columns, hd_rows, ("li1", CONTACT), ("li1", CONTACT), parts["li1_met1"],
                          extension=(CONTACT // 2, CONTACT // 2)))
    library.append(tracks("li1_met1", columns, hd_rows, ("li1", CONTACT), ("met1", MET1_WIDTH), parts["li1_met1"],
                          extension=(CONTACT // 2, 0)))

    # met2 on the vertical hd tracks; its ends cover the via landing
    library.append(tracks("met1_met2", (SITE_WIDTH, [SITE_WIDTH // 2]), hd_rows, ("met2", MET2_WIDTH),
                          ("met1", MET1_WIDTH), parts["met1_met2"], extension=(VIA_LANDING, 0)))

    # met2 inside a cell, on half poly pitches and the hd tracks, square ends
    library.append(tracks("met2", columns, hd_rows, ("met2", MET2_WIDTH), ("met2", MET2_WIDTH), parts["met1_met2"],
                          extension=(MET2_WIDTH // 2, MET2_WIDTH // 2)))

    # rails at y = 0 and the row height, contacted at each site centre
    library.append(tracks("rail_li1", half_sites, rails, ("li1", CONTACT), ("li1", CONTACT), parts["li1_met1"]))
    library.append(tracks("rail_met1", half_sites, rails, ("met1", RAIL_WIDTH), ("met1", RAIL_WIDTH),
                          parts["li1_met1"]))
    return library

#------------------------------------------------------------------------------
# GDS of a routed design
#------------------------------------------------------------------------------


def routed_shapes(design):
    """(layer, purpose, box, text) of every shape, with wire extensions and instance transforms applied."""
    shapes = []
    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            shapes += instance_shapes(element)
        elif isinstance(element, Pin):
            corners = np.sort(element.xy, axis=0)
            shapes.append((element.layer[0], "drawing", corners, None))
            shapes.append((element.layer[0], "pin", corners, element.netname or element.name))
        elif isinstance(element, Rect):
            grow = np.array([[-element.hextension, -element.vextension], [element.hextension, element.vextension]])
            shapes.append((*element.layer, np.sort(element.xy, axis=0) + grow, None))
    return shapes


def write_design(design, path, labels=()):
    """Write the design as one flat GDS cell; a pin is labelled with its net on its layer's label purpose."""
    return write_shapes(design.name, routed_shapes(design), path, labels)


def write_shapes(name, shapes, path, labels=()):
    """One flat GDS cell of (layer, purpose, box, text) shapes, a text labelling its box on the layer's label purpose."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, purpose, corners, text in shapes:
        (x0, y0), (x1, y1) = corners.tolist()
        cell.shapes(layout.layer(*LAYERS[(layer, purpose)])).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))
        if text:
            cell.shapes(layout.layer(*LAYERS[(layer, "label")])).insert(db.Text(text, db.Trans(int(x0 + x1) // 2, int(y0 + y1) // 2)))
    for layer, purpose, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[(layer, purpose)])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def column_at(routing, x):
    """Index of the vertical track of `routing` at x, which must lie on one."""
    k = routing.vgrid.phy2abs[int(x)]
    if k is None:
        raise ValueError(f"x = {x} nm lies on no vertical track of grid {routing.name}")
    return k


def column_from(routing, x):
    """Index of the first vertical track of `routing` at or right of x."""
    k = int(x) // int(routing.vgrid.range[1]) * len(routing.vgrid.elements) - 1
    while routing.vgrid[k] < x:
        k += 1
    return k


def column_near(routing, x):
    """Index of the vertical track of `routing` nearest to x, the left one at a tie."""
    k = column_from(routing, x)
    return k - 1 if x - routing.vgrid[k - 1] <= routing.vgrid[k] - x else k
