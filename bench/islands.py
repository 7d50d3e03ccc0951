#------------------------------------------------------------------------------
# islands.py           n-well island junctions of pd2nw cells
#------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zero_rs_int import PD2NW_MODEL, NetlistError, card_words, cards

JUNCTION_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"
MULTIPLIERS    = (f"{JUNCTION_MODEL}__ajunction_mult", f"{JUNCTION_MODEL}__pjunction_mult")
SUBSTRATE      = "VNB"
NAME_PREFIX    = "Dnwell"

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
LICON1  = (66, 44)
LI1     = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA     = (68, 44)
MET2    = (69, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
DIODE   = (81, 23)

# label and pin layers, and the conductor that each one names
LABELS = {(67, 5): LI1, (68, 5): MET1, (69, 5): MET2,
          (67, 16): LI1, (68, 16): MET1, (69, 16): MET2}

# conductors in the order of the stack; each touches the next
STACK = (TAP, LICON1, LI1, MCON, MET1, VIA, MET2)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class IslandError(ValueError):
    pass


@dataclass(frozen=True)
class Island:
    net:        str
    area_um2:   float
    perim_um:   float
    location:   tuple
    placed_by:  str


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name:      str
    ports:     list
    junctions: list
    names:     set
    ends_line: int


def read_subcircuit(text, cell):
    """The .subckt of cell: ports, pd2nw (anode, cathode) pairs, instance names and its .ends line."""
    if "\x00" in text:
        raise IslandError("netlist holds binary data")
    lines = text.splitlines(keepends=True)
    found = None
    inside = False
    try:
        grouped = cards(lines)
        for first, last in grouped:
            words = card_words(lines, first, last)
            keyword = words[0].lower()

            if keyword == ".subckt":
                if inside:
                    raise IslandError(f"line {first + 1}: .subckt inside .subckt {found.name}")
                if len(words) >= 2 and words[1].lower() == cell.lower():
                    ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                    found = Subcircuit(words[1], ports, [], set(), -1)
                    inside = True
                continue
            if keyword == ".ends":
                if inside:
                    found.ends_line = first
                    inside = False
                continue
            if not inside or keyword.startswith("."):
                continue

            found.names.add(words[0].lower())
            positional = [word for word in words if "=" not in word and word.lower() != "params:"]
            lowered = [word.lower() for word in positional]
            if JUNCTION_MODEL in lowered:
                raise IslandError(f"line {first + 1}: {words[0]} is already an island junction")
            if PD2NW_MODEL not in lowered:
                continue
            if keyword[0] != "x" or len(positional) != 4 or lowered[-1] != PD2NW_MODEL:
                raise IslandError(f"line {first + 1}: cannot read pd2nw instance '{' '.join(words)}' "
                                  "(expected: name anode cathode model parameters)")
            found.junctions.append((positional[1], positional[2]))
    except NetlistError as error:
        raise IslandError(str(error)) from None

    if found is None:
        raise IslandError(f"netlist holds no .subckt {cell}")
    if inside:
        raise IslandError(f".subckt {cell} has no .ends")
    if not any(port.lower() == SUBSTRATE.lower() for port in found.ports):
        raise IslandError(f".subckt {cell} has no port {SUBSTRATE} for the substrate")
    if not found.junctions:
        raise IslandError(f".subckt {cell} holds no {PD2NW_MODEL} instance")
    return found


def port_named(subcircuit, label):
    return next((port for port in subcircuit.ports if port.lower() == label.lower()), None)


#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

def inside_point(polygon, dbu):
    """A point strictly inside a polygon, in um: the vertex mean of one of its trapezoids."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def read_layout(gds):
    """Islands of the GDS top cell with their anodes, and the labels each conductor net reaches."""
    gds = Path(gds)
    if not gds.is_file():
        raise IslandError(f"no such GDS file: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise IslandError(f"{gds}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise IslandError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    dbu = layout.dbu

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()

    # connectivity
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {number: netlister.make_layer(layout.layer(*number), f"{number[0]}_{number[1]}")
              for number in (NWELL, DIFF, POLY, *STACK)}
    # A gate splits its diffusion into source and drain.
    layers[DIFF] = layers[DIFF] - layers[POLY]
    netlister.register(layers[DIFF], "source_drain")
    ntap = layers[TAP] & netlister.make_layer(layout.layer(*NSDM), "nsdm")
    netlister.register(ntap, "ntap")
    for layer in layers.values():
        netlister.connect(layer)
    netlister.connect(layers[NWELL], ntap)
    netlister.connect(ntap, layers[TAP])
    for lower, upper in zip(STACK, STACK[1:]):
        netlister.connect(layers[lower], layers[upper])
    netlister.connect(layers[DIFF], layers[LICON1])
    netlister.connect(layers[POLY], layers[LICON1])
    netlister.extract_netlist()

    def net_at(number, point):
        net = netlister.probe_net(layers[number], point)
        return None if net is None else net.cluster_id

    # labels by net
    labels = {}
    for label_layer, conductor in LABELS.items():
        iterator = top.begin_shapes_rec(layout.layer(*label_layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                net = net_at(conductor, db.DPoint(text.x * dbu, text.y * dbu))
                if net is not None:
                    labels.setdefault(net, set()).add(text.string)
            iterator.next()

    # islands and their anodes
    anodes = region(DIFF) & region(PSDM) & region(DIODE)
    islands = []
    for well in region(NWELL).each():
        held = anodes.interacting(db.Region(well))
        if held.is_empty():
            continue
        point = inside_point(well, dbu)
        anode_nets = [net_at(DIFF, inside_point(anode, dbu)) for anode in held.each()]
        islands.append({"area": well.area() * dbu * dbu,
                        "perim": well.perimeter() * dbu,
                        "location": (round(point.x, 3), round(point.y, 3)),
                        "labels": labels.get(net_at(NWELL, point), set()),
                        "anode_labels": [labels.get(net, set()) for net in anode_nets]})
    if not islands:
        raise IslandError(f"{gds}: no n-well holds a pd2nw anode (p diffusion under areaid.diode {DIODE[0]}/{DIODE[1]})")
    return top.name, islands


#------------------------------------------------------------------------------
# Islands to nets
#------------------------------------------------------------------------------

def place(found, subcircuit):
    """The net of one island: the port its n-tap reaches, else the cathode of its diode."""
    where = f"island at ({found['location'][0]:g}, {found['location'][1]:g}) um"
    if len(found["labels"]) > 1:
        raise IslandError(f"{where}: its n-tap reaches several labels: {', '.join(sorted(found['labels']))}")
    if found["labels"]:
        label = next(iter(found["labels"]))
        port = port_named(subcircuit, label)
        if port is None:
            raise IslandError(f"{where}: its n-tap reaches label {label}, which is no port of .subckt {subcircuit.name}")
        return port, "n-tap"

    cathodes = set()
    for reached in found["anode_labels"]:
        if len(reached) != 1:
            named = ", ".join(sorted(reached)) or "no label"
            raise IslandError(f"{where}: its n-tap reaches no label, and a diode anode in it reaches {named}")
        label = next(iter(reached))
        matches = [cathode for anode, cathode in subcircuit.junctions if anode.lower() == label.lower()]
        if not matches:
            raise IslandError(f"{where}: no {PD2NW_MODEL} of the netlist has its anode on {label}")
        cathodes.update(matches)
    if len(cathodes) != 1:
        raise IslandError(f"{where}: its diodes lead to several cathode nets: {', '.join(sorted(cathodes))}")
    return cathodes.pop(), "anode"


def islands(gds, text):
    """Each n-well island of the cell, placed on one net of the netlist."""
    cell, found = read_layout(gds)
    subcircuit = read_subcircuit(text, cell)
    placed = []
    for entry in found:
        net, placed_by = place(entry, subcircuit)
        placed.append(Island(net, entry["area"], entry["perim"], entry["location"], placed_by))
    return cell, subcircuit, placed


#------------------------------------------------------------------------------
# Junctions
#------------------------------------------------------------------------------

def junction_lines(subcircuit, placed):
    """One diode card per island; the model takes area in um2 and pj in um."""
    substrate = port_named(subcircuit, SUBSTRATE)
    lines = ["* n-well islands to the substrate"]
    index = 0
    for island in placed:
        index += 1
        while f"{NAME_PREFIX}{index}".lower() in subcircuit.names:
            index += 1
        lines.append(f"{NAME_PREFIX}{index} {substrate} {island.net} {JUNCTION_MODEL} "
                     f"area={island.area_um2:.6g} pj={island.perim_um:.6g}")
    return lines


def add_junctions(text, gds, process=None):
    """Return the netlist with one ps2nw junction per n-well island of the GDS, and their count.

    The junctions go at the end of the .subckt named after the GDS top cell,
    from VNB to the island's net. With a process (tt, ss, ...), the model and
    that corner's multipliers are put before the netlist, for a bench deck.
    """
    cell, subcircuit, placed = islands(gds, text)
    lines = text.splitlines(keepends=True)
    ending = "\r\n" if lines and lines[0].endswith("\r\n") else "\n"
    added = [line + ending for line in junction_lines(subcircuit, placed)]
    lines[subcircuit.ends_line:subcircuit.ends_line] = added
    body = "".join(lines)
    if process is not None:
        body = junction_model(process).replace("\n", ending) + body
    return body, len(placed)


#------------------------------------------------------------------------------
# Model of the corner
#------------------------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IslandError("PDK_ROOT is not set; the sky130A kit is needed for the junction model")
    return Path(root) / "sky130A" / "libs.tech" / "ngspice"


def corner_multipliers(process, folder=None):
    """The ps2nw area and perimeter multipliers of a process corner, as the kit sets them."""
    folder = kit_folder() if folder is None else Path(folder)
    if not re.fullmatch(r"[a-z]{2}", process or ""):
        raise IslandError(f"process '{process}' is not a corner name such as tt or ss")
    source = folder / "corners" / process / "nonfet.spice"
    if not source.is_file():
        raise IslandError(f"no corner file {source}")
    text = source.read_text()
    values = {}
    for name in MULTIPLIERS:
        found = re.findall(rf"(?im)^\s*\+?\s*{re.escape(name)}\s*=\s*'?({NUMBER})'?", text)
        if len(set(found)) != 1:
            raise IslandError(f"{source}: {name} is set {len(found)} times, expected once")
        values[name] = float(found[0])
    return values


def junction_model(process, folder=None):
    """Deck lines that load the ps2nw model with the multipliers of a process corner."""
    folder = kit_folder() if folder is None else Path(folder)
    model = folder / "parasitics" / f"{JUNCTION_MODEL}.model.spice"
    if not model.is_file():
        raise IslandError(f"no junction model {model}")
    lines = [f"* {JUNCTION_MODEL} at process {process}"]
    lines += [f".param {name}={value:.6g}" for name, value in corner_multipliers(process, folder).items()]
    lines.append(f".include {model}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Copy a netlist with a junction to the substrate for every n-well island.")
    parser.add_argument("source", type=Path, help="extracted netlist")
    parser.add_argument("gds", type=Path, help="layout of the cell")
    parser.add_argument("target", type=Path, help="netlist to write")
    parser.add_argument("--process", help="also load the model at this corner (tt, ss)")
    options = parser.parse_args(arguments)

    try:
        if options.source.resolve() == options.target.resolve():
            raise IslandError("target is the source; write the copy elsewhere")
        if not options.source.is_file():
            raise IslandError("no such netlist")
        try:
            text = options.source.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise IslandError("not a text netlist") from None
        rewritten, count = add_junctions(text, options.gds, options.process)
    except IslandError as error:
        print(f"islands: {options.source}: {error}", file=sys.stderr)
        return 1

    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(rewritten, encoding="utf-8")
    print(f"islands: wrote {options.target}, {count} island junction(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
