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

# the parts of the project that a layout and its extraction need
PROJECT = ["signoff", "layout"]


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
    return [dict(zip(names, sizes)) for sizes in itertools.product(*choices)]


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

def misses(figures, corners, runs):
    """Each bound of the runs made that a point's figures break, as text; figures[(run, corner)] = {name: value}."""
    found = []
    for run, name, (sense, bound), only in BOUNDS:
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


def least(results):
    """The passing point of fewest sites, then least gate width; results are (sizes, sites, misses), the first wins a tie."""
    chosen, chosen_key = None, None
    for sizes, sites, missed in results:
        if missed:
            continue
        key = (sites or 0, scale(sizes))
        if chosen_key is None or key < chosen_key:
            chosen, chosen_key = sizes, key
    return chosen


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_bench(script, options, cell, config_path, netlist, corner, folder, config):
    header = configuration.prepare(folder, config, corner)
    environment = configuration.bench_variables(folder, header, netlist, corner)
    options = list(options)
    if "--stated" in options:
        options.insert(options.index("--stated") + 1, str(config_path))
    result = subprocess.run(["python3", f"bench/{script}.py", cell, *options],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (Path(folder) / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ScaleError(f"{script} at {corner.name} in {folder} failed: {result.stderr.strip()}")
    return benchlib.printed_figures(result.stdout)


def extract(cell, schematic_text, folder):
    """Draw a point's layout in a copy of the project and extract it as signoff does; (netlist, sites)."""
    import klayout.db as db

    project = Path(folder) / "project"
    for part in PROJECT:
        shutil.copytree(ROOT / part, project / part, dirs_exist_ok=True,
                        ignore=shutil.ignore_patterns("__pycache__"))
    schematic = project / "cells" / f"{cell}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(schematic_text)
    gds = project / "build" / "gds" / f"{cell}.gds"
    lef = project / "lef" / f"{cell}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    steps = [[sys.executable, str(project / "layout" / f"{cell}.py"), "--schematic", str(schematic), "-o", str(gds)],
             [sys.executable, str(project / "layout" / "lefout.py"), str(gds), str(schematic), "-o", str(lef)],
             ["signoff", "extract", "signoff/aqs.toml", "--to", "build/extracted", cell]]
    for command in steps:
        result = subprocess.run(command, cwd=project, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if result.returncode != 0:
            raise ScaleError(f"{Path(command[1]).name} in {project} failed: {(result.stderr or result.stdout).strip()}")
    layout = db.Layout()
    layout.read(str(gds))
    width = layout.top_cell().bbox_per_layer(layout.find_layer(236, 0)).width()
    return project / "build" / "extracted" / f"{cell}.spice", width // 460


def sweep(config_path, cell, schematic, points, out, jobs, extracted):
    config = configuration.read(config_path)
    corners = configuration.corners(config)
    base = Path(schematic).read_text()
    out = Path(out)
    runs = [run for run, (_, _, on_schematic) in RUNS.items() if extracted or on_schematic]

    def prepare(number):
        folder = out / f"point{number:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        text = resize(base, points[number])
        if extracted:
            return extract(cell, text, folder)
        netlist = folder / f"{cell}.spice"
        netlist.write_text(text)
        return netlist, None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        prepared = list(pool.map(prepare, range(len(points))))

    jobs_list = [(number, run, corner) for number in range(len(points)) for run in runs for corner in corners]

    def work(job):
        number, run, corner = job
        script, options, _ = RUNS[run]
        folder = out / f"point{number:03d}" / f"{run}.{corner.name}"
        return run_bench(script, options, cell, config_path, prepared[number][0], corner, folder, config)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(work, jobs_list))
    figures = [{} for _ in points]
    for (number, run, corner), values in zip(jobs_list, outcomes):
        figures[number][(run, corner.name)] = values
    names = [corner.name for corner in corners]
    return [(sizes, prepared[number][1], figures[number], misses(figures[number], names, runs))
            for number, sizes in enumerate(points)], names, runs


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

COLUMNS = [("transfer", "stated_margin_mv"), ("transfer", "step_slack_mv"), ("balance", "mismatch_pct"),
           ("balance", "rise_ps"), ("balance", "fall_ps"), ("wire", "rise_ps"), ("wire", "fall_ps"),
           ("clockload", "ratio_max"), ("clockload", "ratio_min")]


def write_table(results, corners, runs, path):
    devices = list(results[0][0])
    columns = [(run, name) for run, name in COLUMNS if run in runs]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["point", *devices, "gate_width_um", "sites",
                         *[f"{run}.{name}.{corner}" for run, name in columns for corner in corners], "misses"])
        for number, (sizes, sites, figures, missed) in enumerate(results):
            writer.writerow([number, *[str(sizes[name]) for name in devices], f"{scale(sizes):.4g}",
                             "" if sites is None else sites,
                             *[f"{figures[(run, corner)][name]:.5g}" for run, name in columns for corner in corners],
                             "; ".join(missed)])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sweep the device sizes of one cell on its schematic")
    parser.add_argument("config")
    parser.add_argument("cell")
    parser.add_argument("--points", required=True, help="TOML file with a [grid] of sizes per device")
    parser.add_argument("--schematic", help="default: cells/CELL.spice")
    parser.add_argument("--extracted", action="store_true",
                        help="draw and extract each point in a copy of the project, and add the clock-load bench")
    parser.add_argument("--out", default="build/scale")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    try:
        points = read_points(options.points)
        schematic = options.schematic or ROOT / "cells" / f"{options.cell}.spice"
        results, corners, runs = sweep(options.config, options.cell, schematic, points, options.out, options.jobs,
                                       options.extracted)
    except (ScaleError, configuration.ConfigurationError, benchlib.BenchError, OSError) as error:
        print(f"scale: {error}", file=sys.stderr)
        return 1
    table = Path(options.out) / "scale.csv"
    write_table(results, corners, runs, table)
    for number, (sizes, sites, _, missed) in enumerate(results):
        where = f"{scale(sizes):6.3f} um" + ("" if sites is None else f" {sites:2d} sites")
        print(f"point {number:3d}  {where}  " + ("meets" if not missed else "misses " + "; ".join(missed)))
    print(f"table: {table}")
    chosen = least([(sizes, sites, missed) for sizes, sites, _, missed in results])
    if chosen is None:
        print("no point meets every bound")
        return 1
    print("least point: " + ", ".join(f"{name} {size}" for name, size in chosen.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
