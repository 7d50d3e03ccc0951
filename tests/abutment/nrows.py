#------------------------------------------------------------------------------
# nrows.py             Abutment check of library cells in N rows
#------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

from lefout import shown  # noqa: E402

CONFIG = ROOT / "signoff" / "pd2nw.toml"
OUTPUT = ROOT / "build" / "abutment"

SITE_WIDTH = 460
ROW_HEIGHT = 2720
TOP_CELL   = "nrows"

KIT_PREFIX = "sky130_fd_sc_hd__"
TAP        = KIT_PREFIX + "tapvpwrvgnd_1"
FILL       = KIT_PREFIX + "fill_1"
SEPARATORS = [KIT_PREFIX + name for name in ("inv_1", "nand2_1", "dfxtp_1", "fill_1")]
FS_KIT     = [KIT_PREFIX + name for name in ("inv_1", "tapvpwrvgnd_1", "nand2_1", "fill_1", "dfxtp_1", "nand2_1",
                                             "tapvpwrvgnd_1", "inv_1")]

ROWS = {
    "below":  (-ROW_HEIGHT, ("FS", "S")),
    "middle": (0,           ("N", "FN")),
    "above":  (ROW_HEIGHT,  ("FS", "S")),
}

# The deck skips its front-end and back-end rules unless both are asked for, and runs four threads by default.
DECK_OPTIONS = {"feol": "true", "beol": "true", "offgrid": "true", "thr": "1"}


class AbutmentError(Exception):
    pass


class ReportError(AbutmentError):
    pass


@dataclass(frozen=True)
class Placement:
    cell: str
    row: str
    orientation: str
    x: int
    width: int

    @property
    def y(self):
        return ROWS[self.row][0]

    @property
    def box(self):
        return self.x, self.y, self.x + self.width, self.y + ROW_HEIGHT

    @property
    def library(self):
        return not self.cell.startswith(KIT_PREFIX)


@dataclass(frozen=True)
class Marker:
    rule: str
    where: str
    box: tuple


def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise AbutmentError("PDK_ROOT is not set; the sky130A kit is needed")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def kit_gds():
    return kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def kit_lef():
    return kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def kit_deck():
    return kit_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"




# Cells and sizes

def library_cells(config=CONFIG):
    try:
        with open(config, "rb") as handle:
            library = tomllib.load(handle).get("library", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AbutmentError(f"cannot read the library list in {shown(config)}: {error}") from None
    cells = library.get("cells")
    if not cells:
        raise AbutmentError(f"{shown(config)} lists no [library] cells")
    return list(cells)


def nm(text):
    whole, _, fraction = text.partition(".")
    if len(fraction) > 3:
        raise AbutmentError(f"size {text} is finer than 1 nm")
    return int(whole) * 1000 + int(fraction.ljust(3, "0"))


def lef_sizes(text, names):
    sizes = {}
    for name in names:
        macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text)
        found = macro and re.search(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1))
        if not found:
            raise AbutmentError(f"no SIZE of {name} in its LEF")
        width, height = nm(found.group(1)), nm(found.group(2))
        if height != ROW_HEIGHT:
            raise AbutmentError(f"{name} is {found.group(2)} um high, not one unithd row of 2.72 um")
        if width <= 0 or width % SITE_WIDTH:
            raise AbutmentError(f"{name} is {found.group(1)} um wide, not a whole number of 0.46 um sites")
        sizes[name] = width
    return sizes


def read_lef(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise AbutmentError(f"cannot read {shown(path)}: {error.strerror}") from None


def widths(cells):
    sizes = {}
    for cell in cells:
        sizes.update(lef_sizes(read_lef(ROOT / "build" / "lef" / f"{cell}.lef"), [cell]))
    kit = sorted(set(SEPARATORS + FS_KIT + [TAP, FILL]))
    sizes.update(lef_sizes(read_lef(kit_lef()), kit))
    return sizes


# Placement plan

def middle_sequence(cells):
    """Cells of the N row as (cell, orientation), with a kit cell at each end."""
    sequence = []
    separators = 0

    def kit():
        nonlocal separators
        sequence.append((SEPARATORS[separators % len(SEPARATORS)], ROWS["middle"][1][separators % 2]))
        separators += 1

    for cell in cells:
        for group in (["N"], ["FN"], ["N", "FN"], ["FN", "N"], ["N", "N"]):
            kit()
            sequence += [(cell, orientation) for orientation in group]
        for orientation in ("N", "FN"):
            sequence += [(TAP, "N"), (cell, orientation)]
        sequence.append((TAP, "N"))

    # each edge of one library cell against each edge of another
    for index, first in enumerate(cells):
        for second in cells[index + 1:]:
            for left, right in (("N", "N"), ("N", "FN"), ("FN", "N"), ("FN", "FN")):
                kit()
                sequence += [(first, left), (second, right)]

    kit()
    return sequence


def fs_row(row, length, sizes, start):
    placements = []
    x = 0
    index = start
    while x < length:
        cell = FS_KIT[index % len(FS_KIT)]
        if x + sizes[cell] > length:
            cell = FILL
        placements.append(Placement(cell, row, ROWS[row][1][index % 2], x, sizes[cell]))
        x += sizes[cell]
        index += 1
    return placements


def plan(cells, sizes):
    placements = []
    x = 0
    for cell, orientation in middle_sequence(cells):
        placements.append(Placement(cell, "middle", orientation, x, sizes[cell]))
        x += sizes[cell]

    # the FS rows start at different points of their cycle so the kit cells meet each library cell at other offsets
    placements += fs_row("below", x, sizes, 0)
    placements += fs_row("above", x, sizes, 3)
    return placements


def touching(first, second):
    """'side' or 'rail' where the two boxes share an edge of some length, else None."""
    ax0, ay0, ax1, ay1 = first.box
    bx0, by0, bx1, by1 = second.box
    if ay0 == by0 and (ax1 == bx0 or bx1 == ax0):
        return "side"
    overlap = min(ax1, bx1) - max(ax0, bx0)
    if overlap > 0 and (ay1 == by0 or by1 == ay0):
        return "rail"
    return None


def junctions(placements):
    """Side and rail junctions that have a library cell on at least one side."""
    count = {"side": 0, "rail": 0}
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            kind = touching(first, second)
            if kind and (first.library or second.library):
                count[kind] += 1
    return count


# Flat GDS

def transformation(placement):
    import klayout.db as db

    x0, y0, x1, y1 = placement.box
    transformations = {
        "N":  db.Trans(db.Trans.R0, x0, y0),
        "FN": db.Trans(db.Trans.M90, x1, y0),
        "FS": db.Trans(db.Trans.M0, x0, y1),
        "S":  db.Trans(db.Trans.R180, x1, y1),
    }
    if placement.orientation not in transformations:
        raise AbutmentError(f"{placement.cell} at x={placement.x / 1000:.2f} um has no orientation "
                            f"{placement.orientation!r}; use N, FN, FS or S")
    return transformations[placement.orientation]


def read_gds(path):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbutmentError(f"cannot read {shown(path)}: {error}") from None
    return layout


def build(placements, sources, output):
    """Write the placements as one flat cell; sources maps each cell to its GDS file."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP_CELL)
    copies = {}
    libraries = {}
    for cell in sorted({placement.cell for placement in placements}):
        if cell not in sources:
            raise AbutmentError(f"no GDS given for {cell}")
        path = Path(sources[cell])
        if path not in libraries:
            libraries[path] = read_gds(path)
        source = libraries[path]
        if not source.has_cell(cell):
            raise AbutmentError(f"{shown(path)} holds no cell {cell}")
        if abs(source.dbu - layout.dbu) > 1e-9:
            raise AbutmentError(f"{shown(path)} has a database unit of {source.dbu} um, not 0.001 um")
        copies[cell] = layout.create_cell(cell)
        copies[cell].copy_tree(source.cell(cell))

    for placement in placements:
        top.insert(db.CellInstArray(copies[placement.cell].cell_index(), transformation(placement)))

    top.flatten(-1, True)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return output


# DRC run and report

def run_drc(gds, report, deck=None):
    deck = Path(deck) if deck else kit_deck()
    if not deck.is_file():
        raise AbutmentError(f"no KLayout DRC deck at {deck}")
    report = Path(report)
    if report.exists():
        report.unlink()
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={TOP_CELL}"]
    for name, value in DECK_OPTIONS.items():
        command += ["-rd", f"{name}={value}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise AbutmentError(f"cannot start klayout: {error.strerror}") from None
    log = Path(report).with_suffix(".drc.log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise AbutmentError(f"klayout DRC exited with {result.returncode} (log {shown(log)}):\n{tail}")
    return report


def coordinates(text):
    numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", text)]
    if len(numbers) < 2 or len(numbers) % 2:
        return None
    xs, ys = numbers[0::2], numbers[1::2]
    return min(xs), min(ys), max(xs), max(ys)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no DRC report at {shown(path)}")
    if path.stat().st_size == 0:
        raise ReportError(f"the DRC report {shown(path)} is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report {shown(path)} is not readable XML: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{shown(path)} is not a KLayout report database (root <{root.tag}>)")
    categories = root.findall("./categories/category/name")
    if not categories:
        raise ReportError(f"the DRC report {shown(path)} holds no rule categories, so the deck checked nothing")

    markers = []
    for item in root.findall("./items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError(f"the DRC report {shown(path)} holds a marker without a rule")
        values = [value.text or "" for value in item.findall("./values/value")]
        where = values[0] if values else ""
        markers.append(Marker(rule, where, coordinates(where)))
    return markers


def located(marker, placements):
    if marker.box is None:
        return []
    x0, y0, x1, y1 = (round(value * 1000) for value in marker.box)
    near = []
    for placement in placements:
        bx0, by0, bx1, by1 = placement.box
        if x0 <= bx1 and bx0 <= x1 and y0 <= by1 and by0 <= y1:
            near.append(f"{placement.cell} {placement.orientation} at x={placement.x / 1000:.2f}")
    return near


def describe(marker, placements):
    if marker.box is None:
        return f"{marker.rule}: {marker.where or 'no location'}"
    x0, y0, x1, y1 = marker.box
    cells = "; ".join(located(marker, placements)) or "outside every cell"
    return f"{marker.rule} at ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) um, touching {cells}"


# Command line

def gds_sources(cells, sizes):
    paths = {cell: ROOT / "build" / "gds" / f"{cell}.gds" for cell in cells}
    paths.update({cell: kit_gds() for cell in sizes if cell.startswith(KIT_PREFIX)})
    return paths


def check(cells, output, sources=None, placements=None):
    """Build the array, run the kit's deck and return (placements, markers)."""
    sizes = widths(cells)
    placements = placements if placements is not None else plan(cells, sizes)
    paths = gds_sources(cells, sizes)
    paths.update(sources or {})
    output = Path(output)
    gds = build(placements, paths, output / f"{TOP_CELL}.gds")
    report = run_drc(gds, output / f"{TOP_CELL}.lyrdb")
    return placements, read_report(report)


def summary(cells, placements, markers, report):
    """Exit status and printed lines of one run."""
    count = junctions(placements)
    lines = [f"  {describe(marker, placements)}" for marker in markers]
    verdict = "FAIL" if markers else "PASS"
    plural = "" if len(cells) == 1 else "s"
    total = count["side"] + count["rail"]
    lines.append(f"nrows: {verdict}, {len(cells)} library cell{plural}, {total} junctions placed "
                 f"({count['side']} side, {count['rail']} rail), {len(markers)} markers (report {shown(report)})")
    return (1 if markers else 0), lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Kit DRC on library cells placed in rows of orientation N.")
    parser.add_argument("--cells", nargs="+", help="library cells (default: [library] cells of signoff/pd2nw.toml)")
    parser.add_argument("--output", default=str(OUTPUT), help="folder for the array, report and log")
    options = parser.parse_args(arguments)

    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print("nrows: the klayout Python module is missing; run with .venv/bin/python", file=sys.stderr)
        return 2

    try:
        cells = options.cells or library_cells()
        placements, markers = check(cells, options.output)
    except AbutmentError as error:
        print(f"nrows: {error}", file=sys.stderr)
        return 2

    status, lines = summary(cells, placements, markers, Path(options.output) / f"{TOP_CELL}.lyrdb")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
