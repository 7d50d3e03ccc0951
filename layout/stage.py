#------------------------------------------------------------------------------
# stage.py             CDC stage generator on the SKY130 row templates
#------------------------------------------------------------------------------

import argparse
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from laygo2.object.database import Design

import sky130
from sky130 import column_at

ROOT = Path(__file__).resolve().parent.parent

MODELS   = {"sky130_fd_pr__pfet_01v8_hvt": "p", "sky130_fd_pr__nfet_01v8": "n"}
KINDS    = {"p": "pfet_01v8_hvt", "n": "nfet_01v8"}
CLOCKS   = {"p": "ACLKP", "n": "ACLKN"}
BODIES   = {"p": "VPB", "n": "VNB"}
RAILS    = {"p": "VPWR", "n": "VGND"}
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB", "ACLKP", "ACLKN"}

MOST_IN_SERIES = 2

# hd met1 tracks of each row, clock side first; the gate contact row between
TRACKS     = {"n": (1, 2), "p": (6, 5, 4)}
TRACK_GATE = 3
TRACK_TOP  = 7

# poly grid rows
LOW, PAD, HIGH = 0, 1, 2

# A signal pin is this many steps long where it can be, for the router's
# access, and never shorter than the second.
PIN_LENGTH   = 4
PIN_SHORTEST = 1

# A diode gate contact every four steps where D1 and D2 overlap.
DIODE_PAD_PITCH = 4

# Spacings (nm) checked while planning: poly.2, li.3, met1.2, met2.2
POLY_SPACE = 210
LI1_SPACE  = 170
MET1_SPACE = 140
MET2_SPACE = 140

# Diffusion keeps half of difftap.3 from the cell edge.
DIFF_MARGIN = sky130.DIFF_END + sky130.DIFF_SPACE // 2

# Half sizes (nm) of the shapes the planner places
PAD_POLY   = 135
PAD_NPC    = 185
PAD_LI1    = 165
MCON_MET1  = (145, 115)
VIA_MET1   = (160, 130)
VIA_MET2   = (130, 160)
WIRE_MET2  = 70
WIRE_MET1  = 70
RAIL_MET1  = sky130.RAIL_WIDTH // 2
JOIN_POLY  = 75


class DescriptionError(ValueError):
    pass


class PlanError(ValueError):
    pass


#------------------------------------------------------------------------------
# Description
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """One CDC stage: networks as parallel branches of at most two series groups."""
    pull_up:   list
    pull_down: list
    d1:        str
    d2:        str


@dataclass(frozen=True)
class Cell:
    name:       str
    stages:     list
    capacitors: dict


def groups_of(branch, where):
    if not isinstance(branch, (list, tuple)) or not branch:
        raise DescriptionError(f"{where} is not a list of series devices")
    if len(branch) > MOST_IN_SERIES:
        raise DescriptionError(f"{where} is {len(branch)} devices high; a network may be at most "
                               f"{MOST_IN_SERIES} high")
    groups = []
    for index, group in enumerate(branch):
        names = [group] if isinstance(group, str) else group
        if not isinstance(names, (list, tuple)) or not names or not all(isinstance(name, str) and name for name in names):
            raise DescriptionError(f"{where}, position {index + 1}: '{group}' is neither a device name nor a "
                                   "list of parallel device names")
        groups.append(tuple(names))
    return groups


def network_of(network, where):
    if not isinstance(network, (list, tuple)) or not network:
        raise DescriptionError(f"{where} is not a list of parallel branches")
    return [groups_of(branch, f"{where}, branch {index + 1}") for index, branch in enumerate(network)]


def check(cell):
    """The description as plain lists, or a DescriptionError naming what is garbled or missing."""
    if not isinstance(cell, Cell):
        raise DescriptionError("the description is not a stage.Cell")
    if not isinstance(cell.name, str) or not re.fullmatch(r"[A-Za-z_]\w*", cell.name):
        raise DescriptionError(f"cell name '{cell.name}' is not a name")
    if not isinstance(cell.stages, (list, tuple)) or not cell.stages:
        raise DescriptionError(f"{cell.name} describes no stage")
    stages, named = [], []
    for number, stage in enumerate(cell.stages, 1):
        where = f"{cell.name} stage {number}"
        if not isinstance(stage, Stage):
            raise DescriptionError(f"{where} is not a stage.Stage")
        for diode in ("d1", "d2"):
            if not isinstance(getattr(stage, diode), str) or not getattr(stage, diode):
                raise DescriptionError(f"{where} names no {diode.upper()}")
        plan = {"p": network_of(stage.pull_up, f"{where} pull-up"),
                "n": network_of(stage.pull_down, f"{where} pull-down"),
                "d": {"p": stage.d1, "n": stage.d2}}
        stages.append(plan)
        named += [name for row in "pn" for branch in plan[row] for group in branch for name in group]
        named += [stage.d1, stage.d2]
    capacitors = cell.capacitors
    if not isinstance(capacitors, dict) or sorted(capacitors) != ["ACLKN", "ACLKP"]:
        raise DescriptionError(f"{cell.name}: capacitors must map ACLKP and ACLKN to an (nfet, pfet) pair")
    for clock, pair in capacitors.items():
        if not isinstance(pair, (list, tuple)) or len(pair) != 2 or not all(isinstance(name, str) and name for name in pair):
            raise DescriptionError(f"{cell.name}: the capacitors of {clock} are not an (nfet, pfet) pair")
        named += list(pair)
    twice = sorted({name for name in named if named.count(name) > 1})
    if twice:
        raise DescriptionError(f"{cell.name}: {', '.join(twice)} named more than once")
    return stages, {clock: tuple(pair) for clock, pair in capacitors.items()}

#------------------------------------------------------------------------------
# Schematic
#------------------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    name:    str
    row:     str
    drain:   str
    gate:    str
    source:  str
    body:    str
    width:   int
    length:  int
    fingers: int

    def other(self, net):
        """The channel terminal that is not net."""
        if net == self.drain:
            return self.source
        if net == self.source:
            return self.drain
        raise PlanError(f"{self.name} has no terminal on {net}")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise DescriptionError(f"{what}: '{text}' is not a number") from None


def read_schematic(path, cell):
    """Ports and devices of the cell's .subckt, each device as the fingers it is drawn with."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DescriptionError(f"cannot read the schematic {path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            if not keyword.startswith("x") or len(words) < 6:
                raise DescriptionError(f"{path}: cannot read the device line '{line.strip()}'")
            name, drain, gate, source, body, model = words[:6]
            if model not in MODELS:
                raise DescriptionError(f"{path}: {name} is {model}, which the library does not draw")
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                params[key.lower()] = number(value, f"{path}: {name} {key}")
            missing = [key for key in ("w", "l") if key not in params]
            if missing:
                raise DescriptionError(f"{path}: {name} gives no {' and no '.join(missing)}")
            fingers = params.get("m", 1) * params.get("mult", 1)
            if fingers != int(fingers) or fingers < 1:
                raise DescriptionError(f"{path}: {name} has m = {fingers:g}, not a whole number of fingers")
            devices[name] = Device(name, MODELS[model], drain, gate, source, body,
                                   round(params["w"] * 1000), round(params["l"] * 1000), int(fingers))
    if ports is None:
        raise DescriptionError(f"{path} holds no .subckt {cell}")
    return ports, devices


def bind(stages, capacitors, devices, path):
    """Check the description against the schematic and give each stage its nets."""
    described = set()

    def device(name, row, role):
        if name not in devices:
            raise DescriptionError(f"{path}: the schematic has no device {name}")
        found = devices[name]
        if found.row != row:
            raise DescriptionError(f"{path}: {name} is the {role}, which must be a {KINDS[row]}")
        if found.body != BODIES[row]:
            raise DescriptionError(f"{path}: the body of {name} is {found.body}, not {BODIES[row]}")
        low, high = sky130.NDIFF_Y if row == "n" else sky130.PDIFF_Y
        if not sky130.MIN_FINGER <= found.width <= high - low:
            raise DescriptionError(f"{path}: {name} has fingers {found.width} nm wide; the {KINDS[row]} row takes "
                                   f"{sky130.MIN_FINGER} to {high - low} nm")
        if found.length < sky130.GATE_LENGTH:
            raise DescriptionError(f"{path}: {name} has a gate {found.length} nm long, shorter than the kit's "
                                   f"{sky130.GATE_LENGTH} nm")
        described.add(name)
        return found

    bound = []
    for index, plan in enumerate(stages, 1):
        nets = {}
        diodes = {}
        for row in "pn":
            diode = device(plan["d"][row], row, "D1" if row == "p" else "D2")
            if diode.gate not in (diode.drain, diode.source):
                raise DescriptionError(f"{path}: {diode.name} is no diode, its gate {diode.gate} is on neither terminal")
            diodes[row] = diode
        output = diodes["p"].gate
        if diodes["n"].gate != output:
            raise DescriptionError(f"{path}: D1 and D2 of stage {index} sit on {output} and {diodes['n'].gate}")
        nets["Y"] = output
        networks = {}
        for row in "pn":
            node = diodes[row].other(output)
            nets[row] = node
            branches = []
            for branch in plan[row]:
                chain, net = [], CLOCKS[row]
                for group in branch:
                    members = [device(name, row, "pull-up" if row == "p" else "pull-down") for name in group]
                    ends = {frozenset((member.drain, member.source)) for member in members}
                    if len(ends) != 1 or net not in next(iter(ends)):
                        raise DescriptionError(f"{path}: {', '.join(group)} do not run in parallel from {net}")
                    following = members[0].other(net)
                    chain.append((members, net, following))
                    net = following
                if net != node:
                    raise DescriptionError(f"{path}: a branch of stage {index} ends on {net}, not on {node}")
                branches.append(chain)
            networks[row] = branches
        bound.append({"nets": nets, "networks": networks, "diodes": diodes})

    pairs = {}
    for clock, (nfet, pfet) in capacitors.items():
        pair = (device(nfet, "n", "capacitor"), device(pfet, "p", "capacitor"))
        for member in pair:
            rail = RAILS[member.row]
            if member.gate != clock or member.drain != rail or member.source != rail:
                raise DescriptionError(f"{path}: {member.name} must have its gate on {clock} and both terminals on {rail}")
        pairs[clock] = pair

    left = sorted(set(devices) - described)
    if left:
        raise DescriptionError(f"{path}: the description leaves out {', '.join(left)}")
    return bound, pairs

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------


def span_steps(device):
    return sky130.gate_span(device.length) // sky130.HALF_PITCH


def lay_group(members, start):
    """(device, net of its first column) of parallel members laid from net start; and the net at the end."""
    first, second = members[0].drain, members[0].source
    order, net = [], start
    for member in members:
        order.append((member, net))
        if member.fingers % 2:
            net = second if net == first else first
    return order, net


def branch_orders(chain):
    """Every way to lay a branch: group order either way, each group from either end."""
    found = []
    for forward in (True, False):
        groups = chain if forward else list(reversed(chain))
        for starts in itertools.product((0, 1), repeat=len(groups)):
            order = []
            for (members, near, far), pick in zip(groups, starts):
                entry, exit_ = (near, far) if forward else (far, near)
                members = members if forward else list(reversed(members))
                laid, _ = lay_group(members, entry if pick == 0 else exit_)
                order += laid
            found.append(order)
    return found


def last_net(device, first):
    return first if device.fingers % 2 == 0 else device.other(first)


def breaks(order):
    return sum(1 for (left, first), (right, start) in zip(order, order[1:]) if last_net(left, first) != start)


def row_orders(branches, diode, node):
    """Every distinct arrangement of a network and its diode, laid, with its diffusion breaks and split inner nets."""
    found = {}
    tail = [(diode, node)]
    ends = {CLOCKS[diode.row], node}
    for permutation in itertools.permutations(branches):
        for choice in itertools.product(*[branch_orders(chain) for chain in permutation]):
            order = [item for laid in choice for item in laid] + tail
            key = tuple((device.name, first) for device, first in order)
            if key in found:
                continue
            laid_row = lay_row(order)
            columns = {}
            for item in laid_row:
                for step, net in item.columns():
                    columns.setdefault(net, set()).add(step)
            split = sum(1 for net, steps in columns.items() if net not in ends and len(steps) > 1)
            found[key] = (order, laid_row, breaks(order[:-1]), breaks(order[-2:]), split)
    return list(found.values())


def misaligned(rows):
    """Gates of the networks with no gate of the same net within a step over or under them, once the diodes line up."""
    offset = rows["n"][-1].start - rows["p"][-1].start
    count = 0
    for row, other, shift in (("p", "n", offset), ("n", "p", -offset)):
        for item in rows[row][:-1]:
            x0, x1 = item.gate_range()
            x0, x1 = x0 + x_of(shift), x1 + x_of(shift)
            if not any(peer.device.gate == item.device.gate
                       and peer.gate_range()[0] - sky130.HALF_PITCH <= x1 and x0 <= peer.gate_range()[1] + sky130.HALF_PITCH
                       for peer in rows[other][:-1]):
                count += 1
    return count


def stage_rows(plan, stage, spread):
    """The arrangement of both rows with the fewest breaks, then gates out of line, split nets and steps.

    With a spread the diodes stand apart anyway, so a break before them costs
    nothing. The plan keeps each choice, as a stage is tried more than once.
    """
    key = (id(stage), bool(spread))
    if key not in plan.arrangements:
        candidates = {row: row_orders(stage["networks"][row], stage["diodes"][row], stage["nets"][row]) for row in "pn"}
        best, best_rank = None, None
        for p_order, p_rows, p_inner, p_last, p_split in candidates["p"]:
            for n_order, n_rows, n_inner, n_last, n_split in candidates["n"]:
                rows = {"p": p_rows, "n": n_rows}
                broken = p_inner + n_inner + (0 if spread else p_last + n_last)
                length = max(p_rows[-1].end() + max(0, n_rows[-1].start - p_rows[-1].start),
                             n_rows[-1].end() + max(0, p_rows[-1].start - n_rows[-1].start))
                rank = (broken, misaligned(rows), p_split + n_split, length)
                if best_rank is None or rank < best_rank:
                    best, best_rank = (p_order, n_order), rank
        plan.arrangements[key] = best
    p_order, n_order = plan.arrangements[key]
    return {"p": lay_row(p_order), "n": lay_row(n_order)}


@dataclass
class Placed:
    device: Device
    start:  int
    first:  int
    nets:   tuple

    @property
    def span(self):
        return span_steps(self.device)

    def columns(self):
        """(step, net) of each contact column it draws."""
        return [(self.start + j * self.span, self.nets[j % 2]) for j in range(self.first, self.device.fingers + 1)]

    def end(self):
        return self.start + self.device.fingers * self.span

    def gate_range(self):
        """x extent (nm) of its gates and poly strip."""
        span = sky130.gate_span(self.device.length)
        offset = sky130.snap((span - self.device.length) / 2)
        x = self.start * sky130.HALF_PITCH
        return x + offset, x + (self.device.fingers - 1) * span + offset + self.device.length


def lay_row(order, start=0):
    """Placed devices of an order, sharing a column where nets meet and breaking the diffusion elsewhere."""
    placed = []
    for device, first in order:
        nets = (first, device.other(first))
        if not placed:
            placed.append(Placed(device, start, 0, nets))
            continue
        left = placed[-1]
        end = left.end()
        if left.nets[left.device.fingers % 2] != first:
            placed.append(Placed(device, end + sky130.BREAK_STEPS, 0, nets))
        elif left.device.width == device.width:
            placed.append(Placed(device, end, 0, nets))
        else:
            placed.append(Placed(device, end + sky130.JOINT_STEPS, 1, nets))
    return placed

#------------------------------------------------------------------------------
# Planning lanes
#------------------------------------------------------------------------------


class Lane:
    """Shapes of one layer along one line as x intervals with a net.

    Two shapes must touch and share a net, or keep the lane's space.
    """

    def __init__(self, name, space):
        self.name, self.space, self.items = name, space, []

    def clash(self, x0, x1, net):
        for a0, a1, other in self.items:
            if a0 <= x1 and x0 <= a1:
                if other != net:
                    return other
            elif max(x0 - a1, a0 - x1) < self.space:
                return other
        return None

    def add(self, x0, x1, net):
        self.items.append((x0, x1, net))


class Metal:
    """Rectangles of one metal by net; two of different nets, or apart, keep the metal's spacing."""

    def __init__(self, space):
        self.space, self.items = space, []

    def clash(self, box, net):
        x0, y0, x1, y1 = box
        for a0, b0, a1, b1, other in self.items:
            gap = max(x0 - a1, a0 - x1, y0 - b1, b0 - y1)
            if gap <= 0 and other == net:
                continue
            if gap < self.space:
                return other
        return None

    def add(self, box, net):
        self.items.append((*box, net))


def landing(track, x, half, dy=0):
    """A landing of half sizes (x, y) centred on a track at x, moved dy off it."""
    return (x - half[0], y_of(track) + dy - half[1], x + half[0], y_of(track) + dy + half[1])


def wire_box(track, x0, x1):
    return (x0, y_of(track) - WIRE_MET1, x1, y_of(track) + WIRE_MET1)


def x_of(step):
    return step * sky130.HALF_PITCH


def y_of(track):
    return sky130.TRACK_OFFSET + sky130.TRACK_PITCH * track

#------------------------------------------------------------------------------
# Plan
#------------------------------------------------------------------------------


class Plan:
    """Devices, gate contacts and wires of a cell, placed on half poly pitches and checked as they go."""

    def __init__(self, name):
        self.name = name
        self.placed = {"p": [], "n": []}
        self.poly = {LOW: Lane("poly above the nfets", POLY_SPACE), HIGH: Lane("poly below the pfets", POLY_SPACE)}
        self.li1 = Lane("li1 of the gate contact row", LI1_SPACE)
        self.metal = Metal(MET1_SPACE)
        self.metal.add((-RESERVED, -RAIL_MET1, RESERVED, RAIL_MET1), "VGND")
        self.metal.add((-RESERVED, sky130.ROW_HEIGHT - RAIL_MET1, RESERVED, sky130.ROW_HEIGHT + RAIL_MET1), "VPWR")
        self.metal2 = Metal(MET2_SPACE)
        self.jumps = []
        self.joins = []
        self.pads = []
        self.straps = []
        self.mcons = []
        self.wires = []
        self.pins = []
        self.vertical_li1 = []
        self.fillers = []
        self.clock_rows = {}
        self.arrangements = {}

    def lists(self):
        lanes = [*self.poly.values(), self.li1]
        return [lane.items for lane in lanes] + [self.metal.items] + list(self.placed.values()) + \
            [self.metal2.items, self.jumps, self.joins, self.pads, self.straps, self.mcons, self.wires, self.pins, self.vertical_li1, self.fillers]

    def snapshot(self):
        return [len(items) for items in self.lists()], dict(self.clock_rows)

    def restore(self, snapshot):
        lengths, clock_rows = snapshot
        for items, length in zip(self.lists(), lengths):
            del items[length:]
        self.clock_rows = clock_rows

    def extent(self):
        """Leftmost and rightmost x (nm) that the cell edge may take: half of each layer's spacing past its shapes."""
        edges = []
        for row in "pn":
            for item in self.placed[row]:
                edges += [x_of(item.start) - DIFF_MARGIN, x_of(item.end()) + DIFF_MARGIN]
        for lanes, margin in (([*self.poly.values()], POLY_SPACE // 2), ([self.li1], LI1_SPACE // 2)):
            for lane in lanes:
                for x0, x1, _ in lane.items:
                    edges += [x0 - margin, x1 + margin]
        for metal in (self.metal, self.metal2):
            for x0, _, x1, _, _ in metal.items:
                if x1 < RESERVED:
                    edges += [x0 - MET1_SPACE // 2, x1 + MET1_SPACE // 2]
        return min(edges), max(edges)

    # devices

    def add_row(self, row, placed):
        level = LOW if row == "n" else HIGH
        for item in placed:
            x0, x1 = item.gate_range()
            self.poly[level].add(x0, x1, item.device.gate)
        self.placed[row] += placed

    def row_end(self, row):
        return max((item.end() for item in self.placed[row]), default=None)

    # gate contacts

    def pad_fits(self, step, net, landing=False, via=False):
        """True if a gate contact of net fits at step, with an mcon up to the gate contact row if landing,
        and room for a via on to met2 if via."""
        x = x_of(step)
        if any(lane.clash(x - PAD_POLY, x + PAD_POLY, net) for lane in self.poly.values()):
            return False
        if self.li1.clash(x - PAD_LI1, x + PAD_LI1, net) is not None:
            return False
        if via and self.via_shift(step, net) is None:
            return False
        return not landing or self.mcon_fits(TRACK_GATE, step, net)

    def via_shift(self, step, net):
        """The shift of the first via on to met2 that fits at step, or None."""
        x = x_of(step)
        for dy in JUMP_SHIFTS:
            if self.via_fits(TRACK_GATE, x, net, dy) and self.metal2.clash(landing(TRACK_GATE, x, VIA_MET2, dy), net) is None:
                return dy
        return None

    def join_fits(self, level, step, strip, net):
        """True if poly can run at level from the pad at step to the strip (x0, x1)."""
        x = x_of(step)
        if strip[0] - JOIN_POLY <= x <= strip[1] + JOIN_POLY:
            return True
        low, high = (x, strip[0]) if x < strip[0] else (strip[1], x)
        return self.poly[level].clash(low - JOIN_POLY, high + JOIN_POLY, net) is None

    def add_pad(self, step, net, strips, landing=False, via=False):
        """A gate contact at step, joined at each level to the strip given there; via holds room for a via."""
        x = x_of(step)
        for level, strip in strips.items():
            if strip[0] - JOIN_POLY <= x <= strip[1] + JOIN_POLY:
                continue
            inside = column_at_strip(strip, x)
            self.joins.append((level, min(step, inside), max(step, inside)))
            low, high = sorted((x, x_of(inside)))
            self.poly[level].add(low - JOIN_POLY, high + JOIN_POLY, net)
        for lane in self.poly.values():
            lane.add(x - PAD_POLY, x + PAD_POLY, net)
        self.li1.add(x - PAD_LI1, x + PAD_LI1, net)
        self.pads.append((step, net))
        if via:
            self.add_via(TRACK_GATE, x, net, self.via_shift(step, net))
        if landing:
            self.add_mcon(TRACK_GATE, step, net)

    # met1

    def mcon_fits(self, track, step, net):
        return self.metal.clash(landing(track, x_of(step), MCON_MET1), net) is None

    def add_mcon(self, track, step, net):
        self.metal.add(landing(track, x_of(step), MCON_MET1), net)
        self.mcons.append((track, step))

    def via_fits(self, track, x, net, dy=0):
        return self.metal.clash(landing(track, x, VIA_MET1, dy), net) is None

    def add_via(self, track, x, net, dy=0):
        self.metal.add(landing(track, x, VIA_MET1, dy), net)

    def wire_fits(self, track, first, final, net):
        return self.metal.clash(wire_box(track, x_of(first), x_of(final)), net) is None

    def add_wire(self, track, first, final, net, pin=False):
        if final > first and (track, first, final) not in self.wires:
            self.metal.add(wire_box(track, x_of(first), x_of(final)), net)
            self.wires.append((track, first, final))
        if pin:
            self.pins.append((track, first, final, net))


# A clock wire runs on to its pin, which lies past every stage; until the pin
# is placed its track is held to this x (nm).
RESERVED = 10 ** 9


def column_at_strip(strip, x):
    """The step nearest to x whose poly stub still overlaps the strip (x0, x1)."""
    reach = JOIN_POLY - 5
    if x < strip[0]:
        return -(-(strip[0] - reach) // sky130.HALF_PITCH)
    return (strip[1] + reach) // sky130.HALF_PITCH


def other_level(level):
    return HIGH if level == LOW else LOW

#------------------------------------------------------------------------------
# Stages
#------------------------------------------------------------------------------


def strips(placed, net):
    """x extents of the poly strips on net among placed devices, by level."""
    found = {LOW: [], HIGH: []}
    for item in placed:
        if item.device.gate == net:
            found[LOW if item.device.row == "n" else HIGH].append(item.gate_range())
    return found


def distance(strip, x):
    return 0 if strip[0] <= x <= strip[1] else min(abs(x - strip[0]), abs(x - strip[1]))


# Gate contacts are searched net by net, depth first; the count of contacts
# tried bounds the search.
SEARCH_BUDGET = 20000


def pad_options(plan, net, level, strip, others, window, landing, via=False):
    """(rank, cost, step, strips joined) of each gate contact that reaches strip at level, and a strip of others where it can.

    The cost is the poly that joins the contact to its strips, then the poly
    of the contact that stands past them.
    """
    found = []
    for step in range(window[0], window[1] + 1):
        if not plan.pad_fits(step, net, landing, via) or not plan.join_fits(level, step, strip, net):
            continue
        picks = {level: strip}
        x = x_of(step)
        if others:
            partner = min(others, key=lambda other: distance(other, x))
            if plan.join_fits(other_level(level), step, partner, net):
                picks[other_level(level)] = partner
        cost = (sum(distance(picked, x) for picked in picks.values()),
                sum(max(0, picked[0] - x + PAD_POLY) + max(0, x + PAD_POLY - picked[1]) for picked in picks.values()))
        found.append((-len(picks), cost, step, picks))
    return sorted(found, key=lambda option: option[:3])


def gate_contacts(plan, nets, placed, window, landing=True, joined=True):
    """Gate contacts joining every strip of nets among placed, searched together so each leaves room for the rest.

    A contact joins one strip at each level where it can. With landing each
    contact gets an mcon to the gate contact row, and with joined the
    contacts of one net must be joinable along it. Returns {net: [steps]}.
    """
    tasks = [(net, level, strip) for net in nets for level, found in strips(placed, net).items() for strip in found]
    for net in nets:
        if not any(task[0] == net for task in tasks):
            raise PlanError(f"{plan.name}: no gate on {net}")
    chosen = {net: [] for net in nets}
    tried = [0]

    def joinable(net):
        steps = chosen[net]
        return not (landing and joined) or len(steps) < 2 or plan.wire_fits(TRACK_GATE, min(steps), max(steps), net)

    def search(open_tasks):
        if not open_tasks:
            return True
        net, level, strip = open_tasks[0]
        others = [task[2] for task in open_tasks if task[0] == net and task[1] != level]
        for _, _, step, picks in pad_options(plan, net, level, strip, others, window, landing, not joined):
            tried[0] += 1
            if tried[0] > SEARCH_BUDGET:
                raise PlanError(f"{plan.name}: no gate contacts found for {', '.join(nets)} "
                                f"within {SEARCH_BUDGET} tries")
            snapshot = plan.snapshot()
            plan.add_pad(step, net, picks, landing, not joined)
            chosen[net].append(step)
            rest = [task for task in open_tasks if not (task[0] == net and picks.get(task[1]) == task[2])]
            finished = not any(task[0] == net for task in rest)
            if finished and joinable(net) and landing and joined and len(chosen[net]) > 1:
                plan.add_wire(TRACK_GATE, min(chosen[net]), max(chosen[net]), net)
            if (not finished or joinable(net)) and search(rest):
                return True
            chosen[net].pop()
            plan.restore(snapshot)
        return False

    if not search(tasks):
        raise PlanError(f"{plan.name}: no room for the gate contacts of {', '.join(nets)} "
                        f"between steps {window[0]} and {window[1]}")
    return chosen


def diode_contacts(plan, d1, d2, net):
    """Gate contacts of D1 and D2 every few steps where both strips run."""
    p0, p1 = d1.gate_range()
    n0, n1 = d2.gate_range()
    low, high = max(p0, n0), min(p1, n1)
    chosen = []
    for step in range(-(-(low - JOIN_POLY + 5) // sky130.HALF_PITCH), (high + JOIN_POLY - 5) // sky130.HALF_PITCH + 1):
        if chosen and step - chosen[-1] < DIODE_PAD_PITCH:
            continue
        if plan.pad_fits(step, net):
            plan.add_pad(step, net, {LOW: (n0, n1), HIGH: (p0, p1)})
            chosen.append(step)
    if not chosen:
        window = (min(d1.start, d2.start), max(d1.end(), d2.end()))
        return gate_contacts(plan, [net], [d1, d2], window, landing=False)[net]
    return chosen


def place_stage(plan, stage, after, spread=0, cuts=()):
    """Both rows of one stage from step after on, D1 over D2.

    Spread moves the diodes on by that many steps, and each (gate net, side)
    in cuts breaks the diffusion before or after the devices on that net in
    either row: both leave room for gate contacts between.
    """
    rows = stage_rows(plan, stage, spread)
    for row in "pn":
        junctions = set()
        for index, item in enumerate(rows[row][:-1]):
            for net, side in cuts:
                if item.device.gate == net:
                    junctions.add(index if side == "before" else index + 1)
        if len(rows[row]) - 1 in junctions:
            spread = max(spread, SPREAD)
        for index in range(1, len(rows[row]) - 1):
            if index in junctions:
                item, previous = rows[row][index], rows[row][index - 1]
                shared = previous.nets[previous.device.fingers % 2] == item.nets[0]
                start = previous.end() + (STRETCH_STEPS if shared else SLOT_STEPS)
                move = start - item.start
                for later in rows[row][index:]:
                    later.start += max(0, move)
                item.first = 1 if shared else 0
        if spread and len(rows[row]) > 1:
            diode, network_end = rows[row][-1], rows[row][-2].end()
            diode.start = max(diode.start + spread, network_end + SLOT_STEPS)
            diode.first = 0
    diode = {row: rows[row][-1] for row in "pn"}
    offset = {row: max(0, diode["p" if row == "n" else "n"].start - diode[row].start) for row in "pn"}
    for row in "pn":
        for item in rows[row]:
            item.start += offset[row]
    shift = after - min(item.start for row in "pn" for item in rows[row])
    for row in "pn":
        for item in rows[row]:
            item.start += shift
        plan.add_row(row, rows[row])

        # a shared column moved away from the next device keeps one diffusion
        for previous, item in zip(rows[row], rows[row][1:]):
            if item.first and item.start - previous.end() > sky130.JOINT_STEPS:
                plan.fillers.append((row, previous.end(), item.start, previous.device.width))
    return diode, rows


def stage_start(plan):
    """First step of a further stage: a diffusion break after the row that ends last."""
    return max(plan.row_end(row) for row in "pn") + sky130.BREAK_STEPS


def output_li1(plan, rows, net):
    """li1 of the stage output: each Y column up to the gate contact row; the strap follows its contacts."""
    found = {row: sorted({step for item in rows[row] for step, name in item.columns() if name == net}) for row in "pn"}
    if not found["p"] or not found["n"]:
        raise PlanError(f"{plan.name}: the output {net} has no column in one row")
    for row, steps in found.items():
        for step in steps:
            x = x_of(step)
            plan.li1.add(x - sky130.CONTACT // 2, x + sky130.CONTACT // 2, net)
            plan.vertical_li1.append((row, step))
    return found


def route_stage_rows(plan, rows, outputs):
    """met1 of a stage's rows: its clock on to the pin, and every other net of more than one column."""
    for row in "pn":
        nets = {}
        for item in rows[row]:
            for step, net in item.columns():
                nets.setdefault(net, set()).add(step)
        for net in sorted(nets, key=lambda net: (net != CLOCKS[row], net)):
            steps = sorted(nets[net])
            if net in outputs or net == RAILS[row]:
                continue
            if net == CLOCKS[row]:
                reserve_clock(plan, row, net, steps)
            elif len(steps) > 1:
                route_row(plan, row, net, steps)


def reserve_clock(plan, row, net, steps):
    """Contacts of the clock columns, and its track held from them on to the pin."""
    if net in plan.clock_rows:
        track, first = plan.clock_rows[net]
        if not all(plan.mcon_fits(track, step, net) for step in steps):
            raise PlanError(f"{plan.name}: the {net} columns at steps {steps} meet met1 of another net")
        for step in steps:
            plan.add_mcon(track, step, net)
        plan.clock_rows[net] = (track, min(first, min(steps)))
        return
    for track in TRACKS[row]:
        if not all(plan.mcon_fits(track, step, net) for step in steps):
            continue
        if plan.metal.clash(wire_box(track, x_of(min(steps)), RESERVED), net) is not None:
            continue
        for step in steps:
            plan.add_mcon(track, step, net)
        plan.metal.add(wire_box(track, x_of(min(steps)), RESERVED), net)
        plan.clock_rows[net] = (track, min(steps))
        return
    raise PlanError(f"{plan.name}: no met1 track of the {row}fet row is free for {net}")


def prepare_stage(plan, stage, rows, diodes):
    """Output li1, row wiring and the diode gate contacts of a placed stage; the output columns by row."""
    net = stage["nets"]["Y"]
    columns = output_li1(plan, rows, net)
    route_stage_rows(plan, rows, {net})
    pads = diode_contacts(plan, diodes["p"], diodes["n"], net)
    steps = sorted(columns["p"] + columns["n"] + pads)
    x0, x1 = x_of(steps[0]) - sky130.CONTACT // 2, x_of(steps[-1]) + sky130.CONTACT // 2
    clash = plan.li1.clash(x0, x1, net)
    if clash:
        raise PlanError(f"{plan.name}: the li1 strap of {net} meets {clash}")
    plan.li1.add(x0, x1, net)
    plan.straps.append((steps[0], steps[-1], net))
    return columns


def stage_inputs(stage, rows):
    """Gate nets of a stage other than its output, in row order, and the window of their contacts."""
    placed = rows["p"] + rows["n"]
    inputs = []
    for item in placed:
        if item.device.gate != stage["nets"]["Y"] and item.device.gate not in inputs:
            inputs.append(item.device.gate)
    window = (min(item.start for item in placed) - WINDOW_STEPS, max(item.end() for item in placed) + WINDOW_STEPS)
    return inputs, placed, window


def trapped(plan, stage, rows):
    """Input nets with a strip that no gate contact can reach, even with no other input contact placed."""
    inputs, placed, window = stage_inputs(stage, rows)
    found = []
    for net in inputs:
        for level, strip_list in strips(placed, net).items():
            if any(not pad_options(plan, net, level, strip, [], window, True) for strip in strip_list) and net not in found:
                found.append(net)
    return found


def attempts(plan, stage, after):
    """Spreads and cuts to try for a stage, the cheapest first: then each trapped net cut on either side."""
    yield 0, ()
    yield SPREAD, ()
    for spread in (0, SPREAD):
        snapshot = plan.snapshot()
        try:
            diodes, rows = place_stage(plan, stage, after, spread)
            prepare_stage(plan, stage, rows, diodes)
            nets = trapped(plan, stage, rows)
        except PlanError:
            nets = []
        plan.restore(snapshot)
        for sides in itertools.product(("before", "after"), repeat=len(nets)):
            yield spread, tuple(zip(nets, sides))
    nets = {member.gate for row in "pn" for branch in stage["networks"][row]
            for members, _, _ in branch for member in members}
    yield SPREAD, tuple((net, side) for net in sorted(nets) for side in ("before", "after"))


def add_stage(plan, stage, after, skip=0):
    """Place and connect one stage, with the first spread and cuts that leave room for its gate contacts.

    Contacts that the gate contact row can join are tried first; otherwise
    met2 joins them later. With skip, that many placements that fit are
    passed over, for a cell whose routing failed on the first.
    """
    failure = None
    for spread, cuts in attempts(plan, stage, after):
        for joined in (True, False):
            snapshot = plan.snapshot()
            try:
                diodes, rows = place_stage(plan, stage, after, spread, cuts)
                columns = prepare_stage(plan, stage, rows, diodes)
                inputs, placed, window = stage_inputs(stage, rows)
                contacts = gate_contacts(plan, inputs, placed, window, joined=joined)
            except PlanError as error:
                failure = failure or error
                plan.restore(snapshot)
                continue
            if skip == 0:
                return columns, contacts
            skip -= 1
            failure = failure or PlanError(f"{plan.name}: no further placement of a stage fits")
            plan.restore(snapshot)
    raise failure


# A spread or a cut breaks the diffusion with one step more than the least
# break, so that a gate contact between keeps two steps from either column.
# A cut at a shared column stretches the diffusion instead, by three steps: a
# contact two steps from the column then keeps poly.2 from the next gate.
SLOT_STEPS    = sky130.BREAK_STEPS + 1
SPREAD        = SLOT_STEPS
STRETCH_STEPS = 3

# gate contacts may lie this many steps outside their stage
WINDOW_STEPS = 6

#------------------------------------------------------------------------------
# Capacitors
#------------------------------------------------------------------------------


def capacitor_trial(plan, device):
    """Placed after the row's last device: on its column if that is the same rail, else after a break."""
    row, rail = device.row, RAILS[device.row]
    previous = plan.placed[row][-1]
    end = previous.end()
    if previous.nets == (rail, rail):
        if previous.device.width == device.width:
            return Placed(device, end, 0, (rail, rail)), end
        return Placed(device, end + sky130.JOINT_STEPS, 1, (rail, rail)), end
    return Placed(device, end + sky130.BREAK_STEPS, 0, (rail, rail)), end


def place_capacitors(plan, pairs):
    """Each clock's nfet and pfet capacitor after the last stage, their gates sharing one contact."""
    contacts = {}
    for clock, pair in pairs.items():
        if min(device.length for device in pair) < 2 * PAD_POLY:
            raise PlanError(f"{plan.name}: the gate contact of {clock} does not fit on gates "
                            f"{pair[0].length} and {pair[1].length} nm long")
        trials = {device.row: capacitor_trial(plan, device) for device in pair}

        # the gate that ends first moves on until the two overlap by a contact
        while True:
            (n0, n1), (p0, p1) = (trials[row][0].gate_range() for row in "np")
            if min(n1, p1) - max(n0, p0) >= 2 * PAD_POLY:
                break
            item, end = trials["n" if n1 < p1 else "p"]
            item.start += 1
            if item.first or item.start < end + sky130.BREAK_STEPS:
                item.first = 0
                item.start = max(item.start, end + sky130.BREAK_STEPS)
        placed = [trials[row][0] for row in "np"]
        for item in placed:
            plan.add_row(item.device.row, [item])
        first = min(item.start for item in placed)
        last = max(item.end() for item in placed)
        contacts[clock], = gate_contacts(plan, [clock], placed, (first, last))[clock]
    return contacts

#------------------------------------------------------------------------------
# met1
#------------------------------------------------------------------------------


def route_row(plan, row, net, steps):
    """Contacts at steps and a wire through them on the first free track of the row."""
    for track in TRACKS[row]:
        if not all(plan.mcon_fits(track, step, net) for step in steps):
            continue
        if not plan.wire_fits(track, min(steps), max(steps), net):
            continue
        for step in steps:
            plan.add_mcon(track, step, net)
        plan.add_wire(track, min(steps), max(steps), net)
        return track
    raise PlanError(f"{plan.name}: no met1 track of the {row}fet row is free for {net} over steps "
                    f"{min(steps)} to {max(steps)}")


def via_step(x):
    """The step nearest to a met2 track at x, where a met1 wire ends under its via."""
    return round(x / sky130.HALF_PITCH)


def pin_span(plan, net, steps, least):
    """First and last step of a pin over steps, lengthened towards PIN_LENGTH from no further left than least."""
    first, final = min(steps), max(steps)
    for length in range(PIN_LENGTH, PIN_SHORTEST - 1, -1):
        extra = length - (final - first)
        if extra <= 0:
            return first, final
        for start in [*range(max(least, first - extra // 2), first + 1), *range(max(least, first - extra), first + 1)]:
            if plan.wire_fits(TRACK_GATE, start, start + length, net):
                return start, max(final, start + length)
    raise PlanError(f"{plan.name}: no room on the gate contact row for a pin of {net} over steps {first} to {final}")


def gate_row_wire(plan, net, first, final, pin=False):
    if not plan.wire_fits(TRACK_GATE, first, final, net):
        raise PlanError(f"{plan.name}: {net} on the gate contact row from step {first} to {final} meets "
                        f"{plan.metal.clash(wire_box(TRACK_GATE, x_of(first), x_of(final)), net)}")
    plan.add_wire(TRACK_GATE, first, final, net, pin)

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------


@dataclass
class Layout:
    plan:   Plan
    pins:   dict
    clocks: dict
    sites:  int
    ports:  list


# Placements of the stages tried, as placements passed over in each stage,
# when the routing of the cell fails on the first that fit.
PLACEMENT_TRIES = [(0, 0), (0, 1), (1, 0), (0, 2), (1, 1), (2, 0), (0, 3), (1, 2), (2, 1), (3, 0)]


def plan_cell(name, stages, pairs, ports):
    """Every device, contact and wire of the cell, with the first stage placements that route."""
    failure = None
    for skips in PLACEMENT_TRIES:
        if any(skips[number] for number in range(len(stages), len(skips))):
            continue
        try:
            return plan_placed(name, stages, pairs, ports, skips)
        except PlanError as error:
            failure = failure or error
    raise failure


def plan_placed(name, stages, pairs, ports, skips):
    plan = Plan(name)
    outputs, gate_pads = {}, {}
    for number, stage in enumerate(stages):
        skip = skips[number] if number < len(skips) else 0
        columns, contacts = add_stage(plan, stage, 0 if number == 0 else stage_start(plan), skip)
        outputs[stage["nets"]["Y"]] = columns["n"]
        for net, steps in contacts.items():
            gate_pads.setdefault(net, []).extend(steps)
    clock_pads = place_capacitors(plan, pairs)

    # the cell's left edge, then the met2 clock tracks from it
    signals = [port for port in ports if port not in SUPPLIES]
    origin = plan.extent()[0]
    clocks = {clock: column_near_x(x_of(step) - origin) for clock, step in clock_pads.items()}
    if len(set(clocks.values())) < len(clocks):
        raise PlanError(f"{name}: the clock pins fall on one met2 track")
    via_x = {clock: sky130.SITE_WIDTH // 2 + sky130.SITE_WIDTH * k + origin for clock, k in clocks.items()}

    # each clock: its row wire ends under the pin, and its capacitor contact joins the pin on the gate row
    tracks = {}
    for clock, step in clock_pads.items():
        track, first = plan.clock_rows[clock]
        plan.metal.items[:] = [item for item in plan.metal.items if not (item[4] == clock and item[2] == RESERVED)]
        for row_track, x in ((track, via_x[clock]), (TRACK_GATE, via_x[clock])):
            if not plan.via_fits(row_track, x, clock):
                raise PlanError(f"{name}: the {clock} via on track {row_track} meets other met1")
            plan.add_via(row_track, x, clock)
        plan.add_wire(track, first, max(first, via_step(via_x[clock])), clock)
        gate_row_wire(plan, clock, min(step, via_step(via_x[clock])), max(step, via_step(via_x[clock])))
        tracks[clock] = (track, TRACK_GATE)

    # clock pins, which met2 inside the cell must keep clear of
    for clock, x in via_x.items():
        plan.metal2.add((x - WIRE_MET2, y_of(TRACKS["n"][0]) - VIA_MET2[1], x + WIRE_MET2,
                         y_of(TRACKS["p"][0]) + VIA_MET2[1]), clock)
        for track in tracks[clock]:
            plan.metal2.add((x - VIA_MET2[0], y_of(track) - VIA_MET2[1], x + VIA_MET2[0], y_of(track) + VIA_MET2[1]), clock)

    # gate contact row: every net with contacts there, the cell's output over its columns
    terminals = {net: list(steps) for net, steps in gate_pads.items()}
    for net, columns in outputs.items():
        steps = []
        if net in gate_pads:
            steps.append(min(columns, key=lambda step: min(abs(step - pad) for pad in gate_pads[net])))
        if net in signals:
            steps = list(columns)
        kept = []
        for step in steps:
            near = [pad for pad, _ in plan.pads
                    if pad != step and abs(x_of(pad) - x_of(step)) < MCON_PITCH and (TRACK_GATE, pad) in plan.mcons]
            if near and all(pad_on_strap(plan, pad, net) for pad in near):
                kept.extend(pad for pad in near if pad not in kept)
                continue
            if not plan.mcon_fits(TRACK_GATE, step, net):
                raise PlanError(f"{name}: the contact of {net} at step {step} meets other met1")
            plan.add_mcon(TRACK_GATE, step, net)
            kept.append(step)
        if kept:
            terminals.setdefault(net, []).extend(kept)
    least = -(-(origin + MET1_SPACE // 2) // sky130.HALF_PITCH)
    pins = connect(plan, terminals, signals, least)

    missing = [net for net in signals if net not in pins]
    if missing:
        raise PlanError(f"{name}: the ports {', '.join(missing)} reach no gate or output")
    left, right = plan.extent()
    if left < origin:
        raise PlanError(f"{name}: a wire reaches past the left edge")
    sites = -(-(right - origin) // sky130.SITE_WIDTH)
    return Layout(plan, pins, {clock: (k, tracks[clock]) for clock, k in clocks.items()}, sites, ports), origin


# Two contacts up to met1 closer than this break mcon.2, whatever their nets.
MCON_PITCH = sky130.CONTACT + sky130.MCON_SPACE


def pad_on_strap(plan, pad, net):
    """True if the gate contact at pad is of net and its li1 meets the net's output strap."""
    if (pad, net) not in plan.pads:
        return False
    low, high = x_of(pad) - PAD_LI1, x_of(pad) + PAD_LI1
    return any(other == net and x_of(first) - sky130.CONTACT // 2 <= high and low <= x_of(final) + sky130.CONTACT // 2
               for first, final, other in plan.straps)


def clusters_of(plan, net, steps):
    """Runs of a net's contacts that the gate contact row can join, each joined: [(first, last)]."""
    steps = sorted(set(steps))
    if plan.wire_fits(TRACK_GATE, steps[0], steps[-1], net):
        plan.add_wire(TRACK_GATE, steps[0], steps[-1], net)
        return [(steps[0], steps[-1])]
    found = [[steps[0]]]
    for step in steps[1:]:
        if plan.wire_fits(TRACK_GATE, found[-1][0], step, net):
            found[-1].append(step)
        else:
            found.append([step])
    for run in found:
        plan.add_wire(TRACK_GATE, run[0], run[-1], net)
    return [(run[0], run[-1]) for run in found]


# A via up to met2 may sit this far off the gate contact row, towards the
# track whose landings leave room, with its met1 landing still over the row.
JUMP_SHIFTS = (0, -45, 45)


def jump_via(plan, net, run):
    """(step, shift) of a via up to met2 on or beside a run of the gate contact row, joined to it."""
    first, last = run
    for step in sorted(range(first - PIN_LENGTH, last + PIN_LENGTH + 1),
                       key=lambda step: (max(first - step, step - last, 0), step)):
        if not plan.wire_fits(TRACK_GATE, min(step, first), max(step, last), net):
            continue
        dy = plan.via_shift(step, net)
        if dy is None:
            continue
        plan.add_via(TRACK_GATE, x_of(step), net, dy)
        plan.add_wire(TRACK_GATE, min(step, first), max(step, last), net)
        return step, dy
    raise PlanError(f"{plan.name}: no room for a via of {net} up to met2 near steps {first} to {last}")


# met2 rows of a jump, the gate contact row first and then outwards
JUMP_TRACKS = (TRACK_GATE, 4, 2, 5, 1, 6)

# met2 rows tried for the jumps of a cell, at most this many in all
JUMP_TRIES = 2000


def jump_vias(plan, net, runs):
    """A via up to met2 on or beside each run, its met2 landing held at once so later wires keep clear."""
    vias = [jump_via(plan, net, run) for run in runs]
    for step, dy in vias:
        plan.metal2.add(landing(TRACK_GATE, x_of(step), VIA_MET2, dy), net)
    return vias


def jump(plan, net, vias, tracks=None):
    """Join the vias of a net's runs on met2: stubs to a free row and a wire along it."""
    steps = [step for step, _ in vias]
    for track in JUMP_TRACKS if tracks is None else tracks:
        boxes = [landing(TRACK_GATE, x_of(step), VIA_MET2, dy) for step, dy in vias]
        low, high = sorted((y_of(TRACK_GATE), y_of(track)))
        boxes += [(x_of(step) - WIRE_MET2, low - WIRE_MET2, x_of(step) + WIRE_MET2, high + WIRE_MET2) for step in steps]
        boxes.append((x_of(min(steps)) - WIRE_MET2, y_of(track) - WIRE_MET2, x_of(max(steps)) + WIRE_MET2,
                      y_of(track) + WIRE_MET2))
        if all(plan.metal2.clash(box, net) is None for box in boxes):
            for box in boxes:
                plan.metal2.add(box, net)
            plan.jumps.append((net, vias, track))
            return
    raise PlanError(f"{plan.name}: no met2 row is free to join {net} over steps {min(steps)} to {max(steps)}")


def connect(plan, terminals, signals, least):
    """Join each net's contacts on the gate contact row, on met2 between runs it cannot join; pins of the signals."""
    runs = {}
    for net in sorted(terminals, key=lambda net: (max(terminals[net]) - min(terminals[net]), net)):
        runs[net] = clusters_of(plan, net, terminals[net])
    pins = {}
    for net in terminals:
        if net in signals:
            first, final = pin_span(plan, net, runs[net][0], least)
            gate_row_wire(plan, net, first, final, pin=True)
            pins[net] = (first, final)
    # every via first, so that no met2 wire covers the place of another net's via
    order = [net for net in sorted(runs, key=lambda net: (max(terminals[net]) - min(terminals[net]), net))
             if len(runs[net]) > 1]
    vias = {net: jump_vias(plan, net, runs[net]) for net in order}
    failures, tried = [], [0]

    # rows in order for each net, the next net only on a row that fits, back a net where none does
    def join(index):
        if index == len(order):
            return True
        net = order[index]
        for track in JUMP_TRACKS:
            if tried[0] == JUMP_TRIES:
                return False
            tried[0] += 1
            metal2, jumps = list(plan.metal2.items), list(plan.jumps)
            try:
                jump(plan, net, vias[net], (track,))
            except PlanError as error:
                failures.append(error)
                continue
            if join(index + 1):
                return True
            plan.metal2.items[:], plan.jumps[:] = metal2, jumps
        return False

    if not join(0):
        raise failures[0]
    return pins


def column_near_x(x):
    """Index of the met2 track (x = 0.23 um + k 0.46 um) nearest to x."""
    return max(0, round((x - sky130.SITE_WIDTH // 2) / sky130.SITE_WIDTH))


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

# li1 grid rows: the nfet bars reach row 2, the pfet bars row 4, the rails rows 0 and 7
LI1_ROWS = {"n": (2, TRACK_GATE), "p": (TRACK_GATE, 4)}
RAIL_LI1 = {"n": (0, 1), "p": (6, TRACK_TOP)}


def draw(layout, origin, name):
    """The laygo2 design of a planned cell whose edge lies at x = origin (nm) of the plan, and its body labels."""
    plan = layout.plan
    parts = sky130.row_templates()
    offset = -origin % sky130.HALF_PITCH
    left = (origin + offset) // sky130.HALF_PITCH
    grids = sky130.row_grids(offset)
    placement, poly, li1, m1, m2 = (grids[key] for key in ("placement", "poly", "li1", "li1_met1", "met1_met2"))
    rail_li1, rail_m1 = grids["rail_li1"], grids["rail_met1"]
    design = Design(name=name, libname="aqs")

    for row in "pn":
        for item in plan.placed[row]:
            device = item.device
            params = {"w": device.width, "l": device.length, "nf": device.fingers, "first": item.first}
            instance = parts["pfet" if row == "p" else "nfet"].generate(name=device.name, params=params)
            design.place(grid=placement, inst=instance, mn=[item.start - left, 0])
    frame = parts["frame"].generate(name="frame", params={"sites": layout.sites})
    frame.xy = np.array([0, 0])
    design.append(frame)

    # diffusion between a shared column and a device moved on from it
    for row, first, final, width in plan.fillers:
        low, high = (sky130.NDIFF_Y[1] - width, sky130.NDIFF_Y[1]) if row == "n" else (sky130.PDIFF_Y[0], sky130.PDIFF_Y[0] + width)
        design.append(sky130.box(x_of(first - left), low, x_of(final - left), high, "diff"))

    # poly: joins to the strips, then the gate contacts
    for level, first, final in plan.joins:
        design.route(grid=poly, mn=[[first - left, level], [final - left, level]])
    design.via(grid=poly, mn=[[step - left, PAD] for step, _ in plan.pads])

    # One npc band along the gate contact row covers every contact and meets
    # the kit's own band across the cell edge, as npc.2 wants.
    design.append(sky130.box(0, sky130.GATE_ROW_Y - PAD_NPC, layout.sites * sky130.SITE_WIDTH,
                             sky130.GATE_ROW_Y + PAD_NPC, "npc"))

    # li1: outputs through the gate contact row, capacitor diffusion to the rails
    for row, step in plan.vertical_li1:
        low, high = LI1_ROWS[row]
        design.route(grid=li1, mn=[[step - left, low], [step - left, high]])
    for first, final, _ in plan.straps:
        if final > first:
            design.route(grid=li1, mn=[[first - left, TRACK_GATE], [final - left, TRACK_GATE]])
    for row in "pn":
        low, high = RAIL_LI1[row]
        for item in plan.placed[row]:
            if item.nets == (RAILS[row], RAILS[row]):
                for step, _ in item.columns():
                    design.route(grid=li1, mn=[[step - left, low], [step - left, high]])

    # met1 contacts, wires and pins
    for track, step in plan.mcons:
        design.via(grid=m1, mn=[[step - left, track]])
    for track, first, final in plan.wires:
        design.route(grid=m1, mn=[[first - left, track], [final - left, track]])
    for track, first, final, net in plan.pins:
        design.pin(name=net, grid=m1, mn=[[first - left, track], [final - left, track]])

    # met2 between runs of the gate contact row
    met2 = grids["met2"]
    for _, vias, track in plan.jumps:
        steps = [step for step, _ in vias]
        for step, dy in vias:
            via = parts["met1_met2"].generate(params={})
            via.xy = np.array([x_of(step) - origin, y_of(TRACK_GATE) + dy])
            design.append(via)
            if track != TRACK_GATE:
                design.route(grid=met2, mn=[[step - left, TRACK_GATE], [step - left, track]])
        design.route(grid=met2, mn=[[min(steps) - left, track], [max(steps) - left, track]])

    # met2 clock pins over the clock's tracks
    for clock, (column, tracks) in layout.clocks.items():
        design.via(grid=m2, mn=[[column, track] for track in tracks])
        design.route(grid=m2, mn=[[column, TRACKS["n"][0]], [column, TRACKS["p"][0]]])
        design.pin(name=clock, grid=m2, mn=[[column, TRACKS["n"][0]], [column, TRACKS["p"][0]]])

    # rails, with a cut at each site centre
    right = column_at(rail_li1, layout.sites * sky130.SITE_WIDTH)
    for row, net in ((0, "VGND"), (1, "VPWR")):
        design.route(grid=rail_li1, mn=[[0, row], [right, row]])
        design.via(grid=rail_li1, mn=[[k, row] for k in range(1, right, 2)])
        design.pin(name=net, grid=rail_m1, mn=[[0, row], [right, row]])

    # body labels, as the kit's tapless cells carry them
    labels = [("pwell", "label", "VNB", *map(int, rail_m1[1, 0])),
              ("nwell", "label", "VPB", *map(int, rail_m1[1, 1]))]
    return design, labels


def build(cell, schematic):
    """The design and body labels of a described cell, sized from its schematic."""
    stages, capacitors = check(cell)
    ports, devices = read_schematic(schematic, cell.name)
    bound, pairs = bind(stages, capacitors, devices, schematic)
    layout, origin = plan_cell(cell.name, bound, pairs, ports)
    return draw(layout, origin, cell.name)


def main(cell, arguments=None):
    """Command line of a cell's description: write its GDS from its schematic."""
    parser = argparse.ArgumentParser(description=f"Write the layout of {cell.name}.")
    parser.add_argument("--schematic", default=ROOT / "cells" / f"{cell.name}.spice")
    parser.add_argument("-o", "--output", default=ROOT / "build" / "gds" / f"{cell.name}.gds")
    args = parser.parse_args(arguments)
    try:
        design, labels = build(cell, args.schematic)
    except ValueError as error:
        parser.exit(1, f"{cell.name}.py: error: {error}\n")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    sky130.write_design(design, args.output, labels)
    print(f"wrote {args.output}")
