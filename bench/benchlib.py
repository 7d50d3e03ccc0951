#------------------------------------------------------------------------------
# benchlib.py          Shared helpers of the own ngspice benches
#------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

PD2NW_MODEL  = "sky130_fd_pr__diode_pd2nw_05v5"
PNP_MODEL    = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PNP_AREA_UM2 = 0.68 * 0.68

FAILURE_PATTERNS = (
    (re.compile(r"^\s*error\b", re.IGNORECASE),              "an error"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE),  "an aborted analysis"),
    (re.compile(r"timestep too small", re.IGNORECASE),        "a time step too small"),
    (re.compile(r"\bfailed!", re.IGNORECASE),                 "a failed measure"),
    (re.compile(r"simulation interrupted", re.IGNORECASE),    "a stall (time-point budget spent)"),
    (re.compile(r"no such vector", re.IGNORECASE),            "a missing vector"),
    (re.compile(r"could not be simulated", re.IGNORECASE),    "a failed operating point"),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#]*)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Run environment
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Environment:
    directory: Path
    header:    Path
    netlist:   Path
    vdd:       float
    temp:      float
    corner:    str
    process:   str


def environment(variables=None):
    variables = os.environ if variables is None else variables
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER",
                                 "SIGNOFF_PROCESS")
               if not variables.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing)
                         + " (the bench is meant to run under signoff)")

    header = Path(variables["SIGNOFF_HEADER"])
    netlist = Path(variables["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no such file: {path}")

    directory = Path(variables["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)

    return Environment(directory=directory,
                       header=header.resolve(),
                       netlist=netlist.resolve(),
                       vdd=parse_number(variables["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                       temp=parse_number(variables["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                       corner=variables["SIGNOFF_CORNER"],
                       process=variables["SIGNOFF_PROCESS"])


def command(name, run):
    """Run a bench; a failure prints one line naming the bench and gives exit 1."""
    try:
        run()
    except (BenchError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


#------------------------------------------------------------------------------
# Numbers and figures
#------------------------------------------------------------------------------

def parse_number(text, what="value"):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not a finite number")
    return value


def parse_figures(text, names):
    """Return {name: value} for each wanted `name = value` line of text.

    A wanted name that is absent or whose value does not read as a finite
    number raises BenchError. Extra words after the value (at=, targ=) are
    ignored. When a name is printed twice, the last value counts.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        found[name] = parse_number(match.group(2), f"figure {name} in line '{line.strip()}'")

    absent = [name for name in names if name not in found]
    if absent:
        raise BenchError("ngspice printed no value for " + ", ".join(absent))
    return found


def printed_figures(text):
    """Every `name = number` line that a bench printed, as {name: value}; a later line wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = parse_number(match.group(2), match.group(1))
    return figures


def print_figures(figures, stream=None):
    stream = sys.stdout if stream is None else stream
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite ({value})")
        stream.write(f"{name:<{width}} = {value:.6g}\n")
    stream.flush()


def read_columns(path, columns):
    """Read an ngspice wrdata file as rows of floats, each with `columns` values."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise BenchError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if not rows:
        raise BenchError(f"{path} holds no data")
    return rows


#------------------------------------------------------------------------------
# ngspice
#------------------------------------------------------------------------------

def control_block(*commands):
    lines = [".control", "set num_threads=1", "set rndseed=1", *commands, ".endc"]
    return "\n".join(lines) + "\n"


def first_failure(text):
    for line in text.splitlines():
        for pattern, meaning in FAILURE_PATTERNS:
            if pattern.search(line):
                return f"{meaning}, ngspice says '{line.strip()}'"
    return None


def check_output(text, where):
    failure = first_failure(text)
    if failure:
        raise BenchError(f"{where}: {failure}")


def run_deck(deck, name, directory, ngspice="ngspice"):
    """Write NAME.sp into directory, run it in batch mode and return its output.

    The output is kept as NAME.log. A non-zero exit or any error line in the
    output raises BenchError naming the deck and the first error seen.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)

    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=directory,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot start {ngspice}: {error}") from None
    log_path.write_text(result.stdout)

    failure = first_failure(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{deck_path}: ngspice exited with {result.returncode}"
                         + (f" after {failure}" if failure else "") + f" (log {log_path})")
    if failure:
        raise BenchError(f"{deck_path}: {failure} (log {log_path})")
    return result.stdout


def check_reached(text, name, stop_time, where):
    """Fail unless the printed end time `name` reached stop_time.

    Transient decks bound their run with `stop after N` time points; a run
    that hits the bound is a stall and must not pass as a result.
    """
    end = parse_figures(text, [name])[name]
    if end < stop_time * (1 - 1e-6):
        raise BenchError(f"{where}: transient stalled at {end:.4g} s of {stop_time:.4g} s "
                         "within its time-point budget")


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

def join_continuations(text):
    """Return (first line number, statement) pairs with '+' lines joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and statements:
            first, joined = statements[-1]
            statements[-1] = (first, joined + " " + raw[1:].strip())
        else:
            statements.append((number, raw.rstrip()))
    return statements


def subckt_ports(text, cell):
    for _, line in join_continuations(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise BenchError(f"subcircuit {cell} has no ports")
            return ports
    raise BenchError(f"netlist holds no subcircuit {cell}")


def with_islands(text, gds, process=None):
    """The netlist with a ps2nw junction for each n-well island drawn in gds.

    signoff refuses such a netlist as its extraction, so the benches of a
    pd2nw cell add the junctions themselves. With a process the junction
    model of that corner is loaded ahead of the netlist.
    """
    import islands

    try:
        text, count = islands.add_junctions(text, gds, process)
    except (islands.IslandError, islands.NetlistError) as error:
        raise BenchError(f"island junctions from {gds}: {error}") from None
    if count == 0:
        raise BenchError(f"{gds} holds no n-well island")
    return text


def bench_netlist(environment, cell, gds):
    """Path and text of the netlist a bench simulates: the given one, or a copy with island junctions."""
    text = environment.netlist.read_text()
    if not gds:
        return environment.netlist, text
    path = environment.directory / f"{cell}.islands.spice"
    path.write_text(with_islands(text, gds, environment.process))
    return path, text


def rename_subckt(text, cell, name):
    """The netlist with subcircuit cell renamed, on its .subckt and .ends lines."""
    output = []
    found = False
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            line = line.replace(cell, name, 1)
            found = True
        elif keyword == ".ends" and len(fields) > 1 and fields[1] == cell:
            line = line.replace(cell, name, 1)
        output.append(line)
    if not found:
        raise BenchError(f"netlist holds no subcircuit {cell}")
    return "\n".join(output) + "\n"


def instance(name, cell, ports, nets):
    """Return an X line that connects each port by name, in the netlist's order."""
    unconnected = [port for port in ports if port not in nets]
    if unconnected:
        raise BenchError(f"{cell} port(s) {', '.join(unconnected)} have no net in the bench")
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def instance_parameters(fields):
    parameters = {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            parameters[key.lower()] = value
    return parameters


def replace_pd2nw_with_pnp(text, substrate="VNB"):
    """Put the kit's vertical PNP in place of every pd2nw junction.

    The junction's p+ anode becomes the emitter, its n-well cathode the base,
    and the substrate port the collector. The device is scaled with the
    instance multiplier m by the drawn junction area over the model's
    0.68 um x 0.68 um emitter. Returns the new text and the replaced count.
    """
    output = []
    count = 0
    inside = False
    ports = []
    for number, line in join_continuations(text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = True
            ports = [field for field in fields[2:] if "=" not in field]
        elif keyword.startswith(".ends"):
            inside = False

        models = [index for index, field in enumerate(fields) if field.lower() == PD2NW_MODEL]
        if not models or keyword.startswith("."):
            output.append(line)
            continue

        if not inside:
            raise BenchError(f"line {number}: pd2nw junction outside a subcircuit")
        if substrate not in ports:
            raise BenchError(f"line {number}: subcircuit has no port {substrate} for the collector")
        if not keyword.startswith("x") or models[0] != 3:
            raise BenchError(f"line {number}: cannot read pd2nw instance '{line.strip()}'")

        parameters = instance_parameters(fields[4:])
        if "area" not in parameters:
            raise BenchError(f"line {number}: pd2nw instance has no area")
        area = parse_number(parameters["area"], f"line {number}: area")
        multiplier = 1.0
        for key in ("m", "mult"):
            if key in parameters:
                multiplier *= parse_number(parameters[key], f"line {number}: {key}")
        if area <= 0 or multiplier <= 0:
            raise BenchError(f"line {number}: pd2nw instance has no positive area")

        name, anode, cathode = fields[0], fields[1], fields[2]
        scale = area * multiplier / PNP_AREA_UM2
        output.append(f"{name} {substrate} {cathode} {anode} {PNP_MODEL} m={scale:.6g}")
        count += 1

    if count == 0:
        raise BenchError(f"netlist holds no {PD2NW_MODEL} instance")
    return "\n".join(output) + "\n", count
