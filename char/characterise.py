#------------------------------------------------------------------------------
# characterise.py      DC-mode ngspice characterisation of library cells
#------------------------------------------------------------------------------

import argparse
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import benchlib                     # noqa: E402
import configuration                # noqa: E402

INDEX_FILE    = Path(__file__).resolve().parent / "index.toml"
MOST_POINTS   = 12
LEAD_S        = 0.2e-9
POINTS_IN_RUN = 4000

# Each port with its source in DC mode; the characterised supplies are the
# ones that can deliver energy in some mode.
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "ACLKP": "vdd", "VGND": "0", "VNB": "0", "ACLKN": "0"}
POWERED  = ["ACLKP", "ACLKN", "VPWR", "VPB"]

# solver settings of every run
OPTIONS = "noinit method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-13"


class CharacteriseError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Table index
#------------------------------------------------------------------------------

def read_index(cell, corner, path=INDEX_FILE):
    """Input slews (s) and loads (F) of the cell's tables at a corner."""
    try:
        entries = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    entry = entries.get(cell, {}).get(corner)
    if entry is None:
        raise CharacteriseError(f"{path} has no index for {cell} at {corner}")
    slews, loads = (np.array(entry.get(key, []), float) for key in ("slew_ns", "load_ff"))
    check_index(slews, loads, f"{cell} at {corner}")
    return slews * 1e-9, loads * 1e-15


def check_index(slews, loads, where):
    if len(slews) * len(loads) > MOST_POINTS:
        raise CharacteriseError(f"{where}: {len(slews)} slews by {len(loads)} loads make "
                                f"{len(slews) * len(loads)} points, more than {MOST_POINTS}")
    for name, values in (("slew_ns", slews), ("load_ff", loads)):
        if len(values) < 2:
            raise CharacteriseError(f"{where}: {name} needs two values or more")
        if not np.all(np.isfinite(values)) or values[0] <= 0 or np.any(np.diff(values) <= 0):
            raise CharacteriseError(f"{where}: {name} must rise and be positive")


#------------------------------------------------------------------------------
# Input edge
#------------------------------------------------------------------------------

def edge(waveform, marks, slew, rising):
    """Times (s, relative to the input threshold) and shares of the driver edge.

    The edge is scaled so that it takes slew between the two slew marks,
    and a falling edge is the rising one turned over, as signoff drives it.
    """
    times, shares = (np.array(values, float) for values in waveform)
    lower, middle, upper = (mark if rising else 1 - mark for mark in marks)
    at = np.interp([lower, middle, upper], shares, times)
    scaled = (times - at[1]) * slew / abs(at[2] - at[0])
    return scaled, (shares if rising else 1 - shares)


def pwl(times, shares, start, low, high):
    """PWL points of the input from its initial level through one edge."""
    levels = low + shares * (high - low)
    points = [(0.0, levels[0])] + [(start + when, level) for when, level in zip(times, levels)]
    return " ".join(f"{when:.12g} {level:.9g}" for when, level in points)


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    edge:  str      # "rise" or "fall" of the output
    slew:  float
    load:  float
    start: float    # time at which the input crosses its threshold
    stop:  float


def plan(waveform, marks, slews, loads, step):
    points = []
    for output in ("rise", "fall"):
        for slew in slews:
            times, _ = edge(waveform, marks, slew, rising=(output == "fall"))
            start = LEAD_S - times[0]
            for load in loads:
                points.append(Point(output, float(slew), float(load), float(start),
                                    float(start + np.ptp(times) + step)))
    return points


def source_name(port):
    return f"v{port.lower()}"


def build_deck(cell, ports, header, netlist, levels, waveform, marks, points):
    low, high = levels
    nets = {port: port.lower() for port in ports}
    for needed in ("A", "Y"):
        if needed not in nets:
            raise CharacteriseError(f"{cell} has no port {needed}")
    sources = [port for port in SUPPLIES if port in nets]
    probes = f"v({nets['A']}) v({nets['Y']}) i(va) " + " ".join(f"i({source_name(port)})" for port in sources)

    lines = [f"* characterise {cell}",
             f".include {header}",
             f".include {netlist}",
             "",
             f"xdut {' '.join(nets[port] for port in ports)} {cell}",
             *[f"{source_name(port)} {nets[port]} 0 {SUPPLIES[port]}" for port in sources],
             f"va {nets['A']} 0 pwl(0 {low:.9g} 1 {low:.9g})",
             f"cload {nets['Y']} 0 1f",
             f".option {OPTIONS}",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale"]

    # operating point of each input state
    for state, level in (("low", low), ("high", high)):
        lines += [f"alter @va[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]",
                  "op",
                  f"wrdata state_{state}.txt {probes}",
                  "destroy all"]

    # one edge per table point, each from its own operating point
    for index, point in enumerate(points):
        times, shares = edge(waveform, marks, point.slew, rising=(point.edge == "fall"))
        step = point.stop / POINTS_IN_RUN
        lines += [f"alter @va[pwl] = [ {pwl(times, shares, point.start, low, high)} ]",
                  f"alter cload = {point.load:.9g}",
                  f"tran {step:.6g} {point.stop:.9g} 0 {step:.6g}",
                  f"wrdata point{index}.txt {probes}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources


#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

def crossing(times, values, level, rising, what):
    """First time that values pass level in the given sense."""
    sign = 1.0 if rising else -1.0
    over = sign * (np.asarray(values) - level)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if not len(found):
        raise CharacteriseError(f"{what} never {'rises' if rising else 'falls'} through {level:.4g} V")
    at = found[0]
    return float(times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1]))


def delivered(times, currents):
    """Charge that a source delivers, less its standing current at the end."""
    current = -(np.asarray(currents) - currents[-1])
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)))


def read_run(path, sources, stop=None):
    """Columns of an ngspice wrdata file: time, A, Y, the input current, then each source."""
    rows = np.array(benchlib.read_columns(path, 4 + len(sources)), float)
    if stop is not None:
        if len(rows) < 10:
            raise CharacteriseError(f"{path} holds only {len(rows)} time points")
        if rows[-1, 0] < stop * (1 - 1e-6):
            raise CharacteriseError(f"{path} ends at {rows[-1, 0]:.4g} s, before {stop:.4g} s")
    return rows


def measure_point(point, rows, sources, limits, vdd):
    """Delay, slew, supply energies and input charge of one edge."""
    times, vin, vout, iin = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    rising = point.edge == "rise"
    what = f"output {point.edge} at slew {point.slew * 1e12:.4g} ps, load {point.load * 1e15:.4g} fF"

    # The input must cross its threshold where the plan put it.
    seen = crossing(times, vin, limits["input"], not rising, f"input of {what}")
    if abs(seen - point.start) > 1e-12 + 0.01 * point.slew:
        raise CharacteriseError(f"{what}: input crosses its threshold at {seen:.4g} s, not {point.start:.4g} s")

    delay = crossing(times, vout, limits["output"] * vdd, rising, what) - point.start

    # The slew is taken on the output's own swing, from its operating point to
    # its level at the end of the run, and also on the supply.
    ends = sorted((vout[0], vout[-1]))
    slews = {}
    for name, span in (("slew", ends), ("slew_supply", (0.0, vdd))):
        lower, upper = (crossing(times, vout, span[0] + limits[mark] * (span[1] - span[0]), rising, what)
                        for mark in ("slew_lower", "slew_upper"))
        slews[name] = abs(upper - lower)

    moving = times >= LEAD_S
    energy = {port: supply_volts(port, vdd) * delivered(times[moving], rows[moving, 4 + index])
              for index, port in enumerate(sources)}
    return {"delay": delay, **slews, "energy": energy,
            "input_charge": delivered(times[moving], iin[moving])}


def supply_volts(port, vdd):
    return vdd if SUPPLIES[port] == "vdd" else 0.0


def measure_state(rows, sources, vdd):
    """Output level and the power that each supply delivers at an operating point."""
    if len(rows) != 1:
        raise CharacteriseError(f"an operating point gave {len(rows)} rows")
    row = rows[0]
    power = {port: -supply_volts(port, vdd) * row[4 + index] for index, port in enumerate(sources)}
    return {"y": float(row[2]), "power": power, "input_power": float(-row[1] * row[3])}


def check_states(states, levels):
    """Each operating point must hold its output beyond the stated level."""
    if not states["low"]["y"] >= levels.high:
        raise CharacteriseError(f"with A at its low level Y settles at {states['low']['y']:.4g} V, "
                                f"below the stated high {levels.high:.4g} V")
    if not states["high"]["y"] <= levels.low:
        raise CharacteriseError(f"with A at its high level Y settles at {states['high']['y']:.4g} V, "
                                f"above the stated low {levels.low:.4g} V")


#------------------------------------------------------------------------------
# One cell at one corner
#------------------------------------------------------------------------------

def tables(points, measured, slews, loads):
    """Liberty tables, slew by load, for each output edge."""
    shape = (len(slews), len(loads))
    found = {}
    for output in ("rise", "fall"):
        chosen = [(point, result) for point, result in zip(points, measured) if point.edge == output]
        if len(chosen) != shape[0] * shape[1]:
            raise CharacteriseError(f"{len(chosen)} {output} points for a table of {shape[0]} by {shape[1]}")
        found[f"cell_{output}"] = np.reshape([result["delay"] for _, result in chosen], shape).tolist()
        found[f"{output}_transition"] = np.reshape([result["slew"] for _, result in chosen], shape).tolist()
        found[f"{output}_transition_supply"] = np.reshape([result["slew_supply"] for _, result in chosen], shape).tolist()
    for name, values in found.items():
        if not np.all(np.array(values) > 0):
            raise CharacteriseError(f"{name} holds a value that is not positive: {values}")
    return found


def characterise(config, cell, corner, netlist, directory, index_file=INDEX_FILE):
    began = time.monotonic()
    stated = configuration.levels(config, cell, "A", corner.vdd)
    output_levels = configuration.levels(config, cell, "Y", corner.vdd)
    step = configuration.step_ns(config, cell) * 1e-9
    waveform = configuration.waveform(config)
    slews, loads = read_index(cell, corner.name, index_file)

    shares = [level / corner.vdd for level in (output_levels.low, output_levels.high)]
    percent = configuration.thresholds(*shares)
    marks = [percent.slew_lower / 100, percent.input / 100, percent.slew_upper / 100]
    limits = {"input": stated.low + percent.input / 100 * (stated.high - stated.low),
              "output": percent.output / 100,
              "slew_lower": percent.slew_lower / 100,
              "slew_upper": percent.slew_upper / 100}

    directory = Path(directory)
    header = configuration.prepare(directory, config, corner)
    for stale in directory.glob("*.txt"):
        stale.unlink()

    netlist = Path(netlist).resolve()
    ports = benchlib.subckt_ports(netlist.read_text(), cell)
    points = plan(waveform, marks, slews, loads, step)
    deck, sources = build_deck(cell, ports, header.resolve(), netlist, (stated.low, stated.high),
                               waveform, marks, points)
    benchlib.run_deck(deck, "characterise", directory)

    states = {state: measure_state(read_run(directory / f"state_{state}.txt", sources), sources, corner.vdd)
              for state in ("low", "high")}
    check_states(states, output_levels)

    measured = [measure_point(point, read_run(directory / f"point{number}.txt", sources, point.stop),
                              sources, limits, corner.vdd)
                for number, point in enumerate(points)]

    # Input capacitance as charge over the stated swing at the lightest point
    first = {point.edge: result for point, result in reversed(list(zip(points, measured)))}
    swing = stated.high - stated.low
    capacitance = {"rise": abs(first["fall"]["input_charge"]) / swing,
                   "fall": abs(first["rise"]["input_charge"]) / swing}

    # Energy less the load's C VDD^2 / 2, which ACLKP charges in DC mode
    energy = {port: {} for port in sources if port in POWERED}
    for output in ("rise", "fall"):
        chosen = [(point, result) for point, result in zip(points, measured) if point.edge == output]
        for port in energy:
            values = [result["energy"][port] - (point.load * corner.vdd ** 2 / 2 if port == "ACLKP" else 0)
                      for point, result in chosen]
            energy[port][output] = np.reshape(values, (len(slews), len(loads))).tolist()

    return {"cell": cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "levels": {"low": stated.low, "high": stated.high},
            "thresholds": percent.__dict__,
            "index": {"slew": slews.tolist(), "load": loads.tolist()},
            "tables": tables(points, measured, slews, loads),
            "energy": energy,
            "drawn": {output: [result["energy"] for point, result in zip(points, measured) if point.edge == output]
                      for output in ("rise", "fall")},
            "capacitance": capacitance,
            "leakage": {"!A": states["low"]["power"], "A": states["high"]["power"]},
            "state_levels": {"!A": states["low"]["y"], "A": states["high"]["y"]},
            "points": len(points),
            "seconds": round(time.monotonic() - began, 1)}


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def run_pair(config, cell, corner, netlist_pattern, out):
    result = characterise(config, cell, corner, netlist_pattern.replace("{cell}", cell),
                          Path(out) / "run" / f"{cell}.{corner.name}")
    path = Path(out) / f"{cell}.{corner.name}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    return f"{cell} {corner.name}: {result['points']} edges and 2 operating points in {result['seconds']:.1f} s"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DC-mode characterisation of library cells")
    parser.add_argument("config")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cells", nargs="*")
    options = parser.parse_args(arguments)

    try:
        config = configuration.read(options.config)
        cells = options.cells or config.get("library", {}).get("cells", [])
        pairs = [(cell, corner) for cell in cells for corner in configuration.corners(config)]
        Path(options.out).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            for line in pool.map(lambda pair: run_pair(config, *pair, options.netlist, options.out), pairs):
                print(line)
    except (CharacteriseError, configuration.ConfigurationError, benchlib.BenchError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
