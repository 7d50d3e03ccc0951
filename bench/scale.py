#------------------------------------------------------------------------------
# scale.py             Device-size sweep of one cell, schematic or extracted
#------------------------------------------------------------------------------

import argparse
import csv
import itertools
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import benchlib
import configuration
import gate

ROOT = Path(__file__).resolve().parents[1]

# the wire of a routed fan-out of four in the slice (design review, Q1)
WIRE_F = 5e-15

SIZE = re.compile(r"^\s*(\d+)\s*x\s*([\d.]+)\s*/\s*([\d.]+)\s*$")

# bench runs of each point and corner: script, options, and whether the
# schematic has what the bench measures (its clock wiring it has not)
RUNS = {
    "transfer":  ("transfer", ["--stated"], True),
    "balance":   ("balance", ["--stated"], True),
    "wire":      ("balance", ["--stated", "--wire", f"{WIRE_F:g}"], True),
    "clockload": ("clockload", [], False),
}

# (run, figure, bound, corners): a point meets the specification when every
# figure lies within its bound at the corners named (None: every corner)
BOUNDS = [
    ("transfer",  "stated_margin_mv", ("min", 50.0),    None),
    ("transfer",  "step_slack_mv",    ("min", 0.0),     None),
    ("balance",   "mismatch_pct",     ("max", 10.0),    ("tt_025C_1v80",)),
    ("balance",   "rise_ps",          ("max", 10000.0), None),
    ("balance",   "fall_ps",          ("max", 10000.0), None),
    ("wire",      "rise_ps",          ("max", 10000.0), None),
    ("wire",      "fall_ps",          ("max", 10000.0), None),
    ("clockload", "ratio_max",        ("max", 1.0),     None),
    ("clockload", "ratio_min",        ("min", 0.733),   None),
]

# Cells of more than one input: the arcs' DC curves without the chains, each
# arc within 10 ns per stage that it passes, and balance judged apart, because
# a form is sized on margin and delay and its balance is then reported.
ARC_RUNS = {
    "transfer":  ("transfer", ["--stated", "--curves-only"], True),
    "balance":   ("balance", ["--stated", "--driver"], True, ("tt_025C_1v80",)),
    "wire":      ("balance", ["--stated", "--driver", "--wire", f"{WIRE_F:g}"], True),
    "clockload": ("clockload", ["--driver"], False),
}

ARC_BOUNDS = [
    ("transfer",  "stated_margin_mv", ("min", 50.0),    None),
    ("balance",   "mismatch_pct",     ("max", 10.0),    ("tt_025C_1v80",)),
    ("balance",   "per_stage_ps",     ("max", 10000.0), ("tt_025C_1v80",)),
    ("wire",      "per_stage_ps",     ("max", 10000.0), None),
    ("clockload", "ratio_max",        ("max", 1.0),     None),
    ("clockload", "ratio_min",        ("min", 0.733),   None),
]
BALANCE_BOUND = ("balance", "mismatch_pct")

# the parts of the project that a layout and its extraction need
PROJECT = ["signoff", "layout", "cells"]


class ScaleError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    fingers: int
    width:   float
    length:  float

    @property
    def total(self):
        return self.fingers * self.width

    def __str__(self):
        return f"{self.fingers} x {self.width:g} / {self.length:g}"


#------------------------------------------------------------------------------
# Points
#------------------------------------------------------------------------------

def parse_size(text, what):
    match = SIZE.match(str(text))
    if not match:
        raise ScaleError(f"{what}: '{text}' is not fingers x width / length")
    size = Size(int(match.group(1)), float(match.group(2)), float(match.group(3)))
    if size.fingers < 1 or size.width <= 0 or size.length <= 0:
        raise ScaleError(f"{what}: '{text}' is no drawable device")
    return size


def read_points(path):
    """The sweep's points: every combination of the sizes listed for each device, in file order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ScaleError(f"{path}: {error}") from None
    grid = table.get("grid")
    if not isinstance(grid, dict) or not grid:
        raise ScaleError(f"{path}: no [grid] of device sizes")
    names = list(grid)
    choices = []
    for name in names:
        listed = grid[name] if isinstance(grid[name], list) else [grid[name]]
        if not listed:
            raise ScaleError(f"{path}: {name} lists no size")
        choices.append([parse_size(text, f"{path}: {name}") for text in listed])
    points = []
    for sizes in itertools.product(*choices):
        point = {}
        for name, size in zip(names, sizes):
            for device in name.split():
                if device in point:
                    raise ScaleError(f"{path}: {device} is listed twice")
                point[device] = size
        points.append(point)
    return points


def resize(text, sizes):
    """The schematic with each named device at its new fingers, width and length."""
    lines = text.splitlines()
    left = set(sizes)
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in sizes:
            continue
        size = sizes[words[0]]
        kept = [word for word in words if not re.match(r"^(w|l|m)=", word, re.I)]
        lines[index] = " ".join(kept + [f"w={size.width:g}", f"l={size.length:g}", f"m={size.fingers}"])
        left.discard(words[0])
    if left:
        raise ScaleError(f"the schematic has no device {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"


def scale(sizes):
    """Total gate width of a point, in um."""
    return sum(size.total for size in sizes.values())


#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

def misses(figures, corners, runs, bounds=None):
    """Each bound of the runs made that a point's figures break, as text; figures[(run, corner)] = {name: value}."""
    found = []
    for run, name, (sense, bound), only in BOUNDS if bounds is None else bounds:
        if run not in runs:
            continue
        for corner in only or corners:
            if corner not in corners:
                raise ScaleError(f"bound on {run}.{name} names corner {corner}, which was not run")
            value = figures.get((run, corner), {}).get(name)
            if value is None:
                raise ScaleError(f"{run} at {corner} printed no {name}")
            if (sense == "min" and value < bound) or (sense == "max" and value > bound):
                found.append(f"{run}.{name} {value:.4g} at {corner}")
    return found


def least(results, ignored=()):
    """The passing point of fewest sites, then least gate width; results are (sizes, sites, misses), the first wins a tie.

    Misses that begin with one of the ignored prefixes do not count.
    """
    chosen, chosen_key = None, None
    for sizes, sites, missed in results:
        if any(not miss.startswith(tuple(ignored)) for miss in missed) if ignored else missed:
            continue
        key = (sites or 0, scale(sizes))
        if chosen_key is None or key < chosen_key:
            chosen, chosen_key = sizes, key
    return chosen


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_bench(script, options, cell, config_path, netlist, corner, folder, config, driver=None, stage_nets=""):
    header = configuration.prepare(folder, config, corner)
    environment = configuration.bench_variables(folder, header, netlist, corner)
    options = list(options)
    if "--stated" in options:
        options.insert(options.index("--stated") + 1, str(config_path))
    if "--driver" in options:
        options.insert(options.index("--driver") + 1, str(driver))
        if script == "balance" and stage_nets:
            options += ["--stage-nets", stage_nets]
    result = subprocess.run(["python3", f"bench/{script}.py", cell, *options],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (Path(folder) / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ScaleError(f"{script} at {corner.name} in {folder} failed: {result.stderr.strip()}")
    return benchlib.printed_figures(result.stdout)


def draw(cell, schematic_text, folder, layout=None, extract=True):
    """Draw a point's layout in a copy of the project, and extract it as signoff does; (netlist or None, sites)."""
    import klayout.db as db

    project = Path(folder).resolve() / "project"
    for part in PROJECT:
        shutil.copytree(ROOT / part, project / part, dirs_exist_ok=True,
                        ignore=shutil.ignore_patterns("__pycache__"))
    if layout:
        shutil.copy(layout, project / "layout" / f"{cell}.py")
    schematic = project / "cells" / f"{cell}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(schematic_text)
    gds = project / "build" / "gds" / f"{cell}.gds"
    lef = project / "lef" / f"{cell}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    steps = [[sys.executable, str(project / "layout" / f"{cell}.py"), "--schematic", str(schematic), "-o", str(gds)]]
    if extract:
        steps += [[sys.executable, str(project / "layout" / "lefout.py"), str(gds), str(schematic), "-o", str(lef)],
                  ["signoff", "extract", "signoff/aqs.toml", "--to", "build/extracted", cell]]
    for command in steps:
        result = subprocess.run(command, cwd=project, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if result.returncode != 0:
            raise ScaleError(f"{Path(command[1]).name} in {project} failed: {(result.stderr or result.stdout).strip()}")
    layout_db = db.Layout()
    layout_db.read(str(gds))
    width = layout_db.top_cell().bbox_per_layer(layout_db.find_layer(236, 0)).width()
    netlist = project / "build" / "extracted" / f"{cell}.spice" if extract else None
    return netlist, width // 460


def plan(cell, extracted, clockload):
    """Runs and bounds of a cell: those of an inverter, or of a cell of more than one input."""
    multi = len(gate.read_function(cell).inputs) > 1
    table, bounds = (ARC_RUNS, ARC_BOUNDS) if multi else (RUNS, BOUNDS)
    runs = [run for run, (_, _, on_schematic, *_) in table.items() if extracted or on_schematic or clockload]
    return table, bounds, runs


def sweep(config_path, cell, schematic, points, out, jobs, extracted, layout=None, drawn=False, clockload=False,
          stage_nets=""):
    config = configuration.read(config_path)
    corners = configuration.corners(config)
    base = Path(schematic).read_text()
    out = Path(out)
    table, bounds, runs = plan(cell, extracted, clockload)
    driver = ROOT / ("build/extracted" if extracted else "cells") / "aqs_inv_1.spice"
    if table is ARC_RUNS and not driver.is_file():
        raise ScaleError(f"no netlist {driver} of the driver and load")

    def prepare(number):
        folder = out / f"point{number:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        text = resize(base, points[number])
        if extracted:
            try:
                return draw(cell, text, folder, layout)
            except ScaleError as error:
                # a point the generator cannot draw has no netlist to simulate, and misses
                return None, str(error).rsplit("error: ", 1)[-1]
        netlist = folder / f"{cell}.spice"
        netlist.write_text(text)
        if not drawn:
            return netlist, None
        try:
            return netlist, draw(cell, text, folder, layout, extract=False)[1]
        except ScaleError as error:
            # a point the generator cannot draw is still simulated, and misses
            return netlist, str(error).rsplit("error: ", 1)[-1]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        prepared = list(pool.map(prepare, range(len(points))))

    jobs_list = [(number, run, corner) for number in range(len(points)) for run in runs for corner in corners
                 if prepared[number][0] is not None and (len(table[run]) < 4 or corner.name in table[run][3])]

    def work(job):
        number, run, corner = job
        script, options = table[run][:2]
        folder = out / f"point{number:03d}" / f"{run}.{corner.name}"
        return run_bench(script, options, cell, config_path, prepared[number][0], corner, folder, config,
                         driver, stage_nets)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(work, jobs_list))
    figures = [{} for _ in points]
    for (number, run, corner), values in zip(jobs_list, outcomes):
        figures[number][(run, corner.name)] = values
    names = [corner.name for corner in corners]
    results = []
    for number, sizes in enumerate(points):
        netlist, sites = prepared[number]
        missed = misses(figures[number], names, runs, bounds) if netlist is not None else []
        if isinstance(sites, str):
            missed, sites = [f"drawing: {sites}"] + missed, None
        results.append((sizes, sites, figures[number], missed))
    return results, names, runs


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

COLUMNS = [("transfer", "stated_margin_mv"), ("transfer", "step_slack_mv"), ("balance", "mismatch_pct"),
           ("balance", "rise_ps"), ("balance", "fall_ps"), ("balance", "per_stage_ps"), ("wire", "rise_ps"),
           ("wire", "fall_ps"), ("wire", "per_stage_ps"), ("clockload", "ratio_max"), ("clockload", "ratio_min"),
           ("clockload", "cp_spread_ff")]


def write_table(results, corners, runs, path):
    devices = list(results[0][0])
    columns = [(run, name, corner) for run, name in COLUMNS for corner in corners
               if run in runs and any(name in figures.get((run, corner), {}) for _, _, figures, _ in results)]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["point", *devices, "gate_width_um", "sites",
                         *[f"{run}.{name}.{corner}" for run, name, corner in columns], "misses"])
        for number, (sizes, sites, figures, missed) in enumerate(results):
            writer.writerow([number, *[str(sizes[name]) for name in devices], f"{scale(sizes):.4g}",
                             "" if sites is None else sites,
                             *[f"{figures[(run, corner)][name]:.5g}" if (run, corner) in figures else ""
                               for run, name, corner in columns],
                             "; ".join(missed)])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sweep the device sizes of one cell on its schematic")
    parser.add_argument("config")
    parser.add_argument("cell")
    parser.add_argument("--points", required=True, help="TOML file with a [grid] of sizes per device")
    parser.add_argument("--schematic", help="default: cells/CELL.spice")
    parser.add_argument("--extracted", action="store_true",
                        help="draw and extract each point in a copy of the project, and add the clock-load bench")
    parser.add_argument("--layout", help="layout description to draw the points with (default: layout/CELL.py)")
    parser.add_argument("--drawn", action="store_true",
                        help="draw each schematic point, without extraction, to give its sites")
    parser.add_argument("--clockload", action="store_true", help="run the clock-load bench on the schematic too")
    parser.add_argument("--stage-nets", default="", help="inner stage outputs, for the stages of each arc")
    parser.add_argument("--out", default="build/scale")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    try:
        points = read_points(options.points)
        schematic = options.schematic or ROOT / "cells" / f"{options.cell}.spice"
        results, corners, runs = sweep(options.config, options.cell, schematic, points, options.out, options.jobs,
                                       options.extracted, options.layout, options.drawn, options.clockload,
                                       options.stage_nets)
    except (ScaleError, configuration.ConfigurationError, benchlib.BenchError, gate.GateError, OSError) as error:
        print(f"scale: {error}", file=sys.stderr)
        return 1
    table = Path(options.out) / "scale.csv"
    write_table(results, corners, runs, table)
    for number, (sizes, sites, _, missed) in enumerate(results):
        where = f"{scale(sizes):6.3f} um" + ("" if sites is None else f" {sites:2d} sites")
        print(f"point {number:3d}  {where}  " + ("meets" if not missed else "misses " + "; ".join(missed)))
    print(f"table: {table}")
    listed = [(sizes, sites, missed) for sizes, sites, _, missed in results]
    chosen = least(listed)
    if chosen is not None:
        print("least point: " + ", ".join(f"{name} {size}" for name, size in chosen.items()))
    else:
        print("no point meets every bound")
    if "balance" in runs:
        apart = least(listed, ignored=[".".join(BALANCE_BOUND)])
        if apart is not None and apart is not chosen:
            print("least point apart from balance: " + ", ".join(f"{name} {size}" for name, size in apart.items()))
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
