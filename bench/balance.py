#------------------------------------------------------------------------------
# balance.py           Rise and fall delay at the reference point
#------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import benchlib
import configuration
import gate
import transfer

LOAD_STAGES    = 4
EDGE_START_S   = 0.2e-9
EDGE_RAMP_S    = 0.1e-9
WINDOW_S       = 40e-9
POINT_BUDGET   = 200000

# A wire given in femtofarads (5 for 5e-15) would hold the output still.
WIRE_MAX_F     = 1e-12

# The fall through a PNP still takes nanoseconds while its rise takes a
# microsecond, so a long window keeps a fine step.
MAX_STEP_S     = (20e-12, 0.5e-9)
STEPS_IN_WINDOW = 2000

# Arcs of a cell of more than one input pass up to three stages, each within
# 10 ns at ss with the wire, so their window is longer.
ARC_WINDOW_S   = 60e-9
DRIVER_CELL    = "aqs_inv_1"

# time, then the columns of WAVES in this order
WAVES = ["v(in_rise)", "v(out_rise)", "v(in_fall)", "v(out_fall)", "i(VACLKP_DUT)", "i(VSENSE)"]


def mismatch_pct(rise, fall):
    for name, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise ValueError(f"{name} delay must be positive, got {value}")
    return 100.0 * abs(rise - fall) / ((rise + fall) / 2)


#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

def crossing(times, values, level, direction, start, what):
    """First time at or after start where values pass level going up ("rise") or down ("fall")."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    if len(times) != len(values) or len(times) < 2:
        raise benchlib.BenchError(f"{what}: waveform has {len(times)} times and {len(values)} values")

    sign = 1.0 if direction == "rise" else -1.0
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= after:
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise benchlib.BenchError(f"{what} does not {direction} through {level:.4g} V within the window "
                              f"{start * 1e9:.4g} ns to {times[-1] * 1e9:.4g} ns")


def charge(times, currents, start, stop):
    """Trapezoidal integral of currents from start to stop."""
    if not start < stop:
        raise ValueError(f"charge interval {start} s to {stop} s is empty")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = currents[index - 1] + (left - times[index - 1]) / span * (currents[index] - currents[index - 1])
        at_right = currents[index - 1] + (right - times[index - 1]) / span * (currents[index] - currents[index - 1])
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def settled(times, values, start, what):
    """Time at which values, after start, have made 90% of their step to the last sample."""
    first = next((value for time, value in zip(times, values) if time >= start), None)
    if first is None:
        raise benchlib.BenchError(f"{what}: the waveform ends before {start * 1e9:.4g} ns")
    step = values[-1] - first
    if step == 0:
        raise benchlib.BenchError(f"{what} does not move within the window {start * 1e9:.4g} ns to {times[-1] * 1e9:.4g} ns")
    return crossing(times, values, first + 0.9 * step, "rise" if step > 0 else "fall", start, what)


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def edge_copy(cell, ports, bias, tag, source, wire=None):
    """Driver, device under test and four loads; the rise copy's DUT has its own ACLKP and an output sense.

    A wire capacitance, in farads, goes on the output beside the loads.
    """
    dut = {**bias, "A": f"in_{tag}", "Y": f"out_{tag}"}
    lines = [f"* {tag} copy",
             f"VSRC_{tag} src_{tag} 0 {source}",
             benchlib.instance(f"DRV_{tag}", cell, ports, {**bias, "A": f"src_{tag}", "Y": f"in_{tag}"})]
    load = f"out_{tag}"
    if tag == "rise":
        dut["ACLKP"] = "aclkp_dut"
        load = "load_rise"
        lines += ["VACLKP_DUT aclkp_dut 0 {vdd}",
                  "VSENSE out_rise load_rise 0"]
    lines.append(benchlib.instance(f"DUT_{tag}", cell, ports, dut))
    for stage in range(1, LOAD_STAGES + 1):
        nets = {**bias, "A": load, "Y": f"load{stage}_{tag}"}
        lines.append(benchlib.instance(f"LOAD{stage}_{tag}", cell, ports, nets))
    if wire is not None:
        lines.append(f"CWIRE_{tag} {load} 0 {wire:.6g}")
    return lines


def build_deck(cell, ports, environment, netlists, window=WINDOW_S, waves="waves.txt", drive=None, wire=None):
    """Both edges of cell in one transient, each from its own operating point.

    The driver's input steps between the rails, or between the two levels
    given in drive. A wire capacitance in farads loads each output.
    """
    if not window > 10 * (EDGE_START_S + EDGE_RAMP_S):
        raise benchlib.BenchError(f"window of {window:g} s is too short for an edge at {EDGE_START_S:g} s")
    if wire is not None and not (wire > 0 and wire < WIRE_MAX_F):
        raise benchlib.BenchError(f"a wire of {wire:g} F is not a capacitance in farads between 0 and {WIRE_MAX_F:g}")
    bias = transfer.BIAS
    ramp_end = EDGE_START_S + EDGE_RAMP_S
    low, high = ("0", "{vdd}") if drive is None else (f"{drive[0]:.6g}", f"{drive[1]:.6g}")
    rising = f"pwl(0 {low} {EDGE_START_S:.6g} {low} {ramp_end:.6g} {high})"
    falling = f"pwl(0 {high} {EDGE_START_S:.6g} {high} {ramp_end:.6g} {low})"
    step = min(max(window / STEPS_IN_WINDOW, MAX_STEP_S[0]), MAX_STEP_S[1])

    # The rise copy's source rises, so its DUT input falls and its output rises.
    lines = [f"* balance_{cell} {environment.corner}",
             f".include {environment.header}",
             *[f".include {netlist}" for netlist in netlists],
             "",
             *transfer.DC_BIAS,
             "",
             *edge_copy(cell, ports, bias, "rise", rising, wire),
             "",
             *edge_copy(cell, ports, bias, "fall", falling, wire),
             "",
             benchlib.control_block(
                 "set wr_singlescale",
                 f"stop after {POINT_BUDGET}",
                 f"tran {step:.6g} {window:.6g} 0 {step:.6g}",
                 f"wrdata {waves} " + " ".join(WAVES),
                 "let sim_end = time[length(time) - 1]",
                 "print sim_end"),
             ".end"]
    return "\n".join(lines) + "\n"


def inverse(vin, vout, level):
    """Input at which the falling DC curve reaches level."""
    for index in range(len(vin) - 1):
        upper, lower = vout[index], vout[index + 1]
        if upper >= level >= lower and upper != lower:
            return vin[index] + (upper - level) / (upper - lower) * (vin[index + 1] - vin[index])
    raise benchlib.BenchError(f"the DC curve never reaches {level:.4g} V")


def stated_drive(vin, vout, stated):
    """Driver input levels that hold its output, the input under test, at H and at L."""
    return inverse(vin, vout, stated.high), inverse(vin, vout, stated.low)


def pnp_copy(text, cell):
    """The netlist with the kit PNP in each pd2nw's place, under the name CELL_pnp."""
    replaced, count = benchlib.replace_pd2nw_with_pnp(text)
    return benchlib.rename_subckt(replaced, cell, f"{cell}_pnp"), count


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def edge_slew(times, values, low, high, marks, direction, what):
    """Time between two marks, as shares of low to high, on an edge."""
    levels = [low + mark * (high - low) for mark in marks]
    if direction == "fall":
        levels.reverse()
    first = crossing(times, values, levels[0], direction, EDGE_START_S, what)
    return crossing(times, values, levels[1], direction, first, what) - first


def figures(vin, vout, wave_rows, vdd, stated=None):
    swing = transfer.choose_swing(vin, vout)
    low, high = (stated.low, stated.high) if stated else (swing.low, swing.high)
    middle = (low + high) / 2

    columns = list(zip(*wave_rows))
    times = list(columns[0])
    in_rise, out_rise, in_fall, out_fall, aclkp_current, sense = columns[1:]
    rise = (crossing(times, out_rise, middle, "rise", EDGE_START_S, "the rising output")
            - crossing(times, in_rise, middle, "fall", EDGE_START_S, "the falling input"))
    fall = (crossing(times, out_fall, middle, "fall", EDGE_START_S, "the falling output")
            - crossing(times, in_fall, middle, "rise", EDGE_START_S, "the rising input"))

    # ngspice counts source current positive into the + node, so ACLKP delivers
    # charge as negative current and the sense source passes it as positive.
    # Both are taken from the input edge until the output has made 90% of its
    # step, because the static current of the new state would otherwise add
    # for as long as the window lasts.
    done = settled(times, out_rise, EDGE_START_S, "the rising output")
    drawn = -charge(times, aclkp_current, EDGE_START_S, done)
    delivered = charge(times, sense, EDGE_START_S, done)
    if not drawn > 0:
        raise benchlib.BenchError(f"ACLKP delivered {drawn:.4g} C on the rising output, so no share can be taken")
    values = {
        "rise_ps":          rise * 1e12,
        "fall_ps":          fall * 1e12,
        "middle_v":         middle,
        "low_share":        swing.low / vdd,
        "high_share":       swing.high / vdd,
        "stated":           1.0 if stated else 0.0,
        "aclkp_charge_fc":  drawn * 1e15,
        "rise_90_ps":       (done - EDGE_START_S) * 1e12,
        "output_charge_fc": delivered * 1e15,
        "output_share":     delivered / drawn,
    }

    # With a slow input edge the output can pass the middle before the input
    # does. Such a delay is printed as it is, with no mismatch, and
    # delays_positive says so, because a row with a lone maximum still passes
    # a negative delay.
    values["delays_positive"] = 1.0 if rise > 0 and fall > 0 else 0.0

    # The input edges' slews as the Liberty index reads them, on the stated swing
    if stated:
        percent = configuration.thresholds(low / vdd, high / vdd)
        marks = (percent.slew_lower / 100, percent.slew_upper / 100)
        values["input_fall_slew_ps"] = edge_slew(times, in_rise, low, high, marks, "fall", "the falling input") * 1e12
        values["input_rise_slew_ps"] = edge_slew(times, in_fall, low, high, marks, "rise", "the rising input") * 1e12
    if values["delays_positive"]:
        values["mismatch_pct"] = mismatch_pct(rise, fall)
    else:
        print(f"no mismatch: the {'rise' if rise <= 0 else 'fall'} delay is not positive", file=sys.stderr)
    return values


#------------------------------------------------------------------------------
# Cells of more than one input
#------------------------------------------------------------------------------

def arc_copy(cell, ports, function, arc, edge, wire, stage_nets):
    """One arc and output edge: the pin under test and each side pin driven by aqs_inv_1, four loads.

    Every driver's input starts at a rail, so the DUT's inputs start from
    rest. Returns the lines and the probed nets: input, output, then the
    cell's stage nets.
    """
    tag = f"{arc.name}_{edge}"
    input_edge = arc.output_rises_with() if edge == "rise" else ("fall" if arc.output_rises_with() == "rise" else "rise")
    ramp_end = EDGE_START_S + EDGE_RAMP_S
    start, end = ("{vdd}", "0") if input_edge == "rise" else ("0", "{vdd}")
    bias = transfer.BIAS
    driver_ports = DRIVER_PORTS
    lines = [f"* {tag}",
             f"VSRC_{tag} src_{tag} 0 pwl(0 {start} {EDGE_START_S:.6g} {start} {ramp_end:.6g} {end})",
             benchlib.instance(f"DRV_{tag}", DRIVER_CELL, driver_ports,
                               {**bias, "A": f"src_{tag}", "Y": f"in_{tag}"})]
    dut = {**bias, arc.pin: f"in_{tag}", function.output: f"out_{tag}"}
    for pin, level in arc.side:
        net = f"side_{pin.lower()}_{tag}"
        lines.append(benchlib.instance(f"SIDE_{pin}_{tag}", DRIVER_CELL, driver_ports,
                                       {**bias, "A": "0" if level else "vpwr", "Y": net}))
        dut[pin] = net
    lines.append(benchlib.instance(f"DUT_{tag}", cell, ports, dut))
    for stage in range(1, LOAD_STAGES + 1):
        lines.append(benchlib.instance(f"LOAD{stage}_{tag}", DRIVER_CELL, driver_ports,
                                       {**bias, "A": f"out_{tag}", "Y": f"load{stage}_{tag}"}))
    if wire is not None:
        lines.append(f"CWIRE_{tag} out_{tag} 0 {wire:.6g}")
    probes = [f"v(in_{tag})", f"v(out_{tag})"] + [f"v(xdut_{tag}.{net})" for net in stage_nets]
    return lines, probes, input_edge


# the driver's ports, as the netlist of aqs_inv_1 gives them
DRIVER_PORTS = ["A", "ACLKN", "ACLKP", "VGND", "VNB", "VPB", "VPWR", "Y"]


def build_arc_deck(cell, ports, function, environment, netlists, window=ARC_WINDOW_S, waves="waves.txt",
                   wire=None, stage_nets=()):
    """Every arc of cell, both output edges, in one transient; returns the deck and [(arc, edge, input edge, columns)]."""
    if not window > 10 * (EDGE_START_S + EDGE_RAMP_S):
        raise benchlib.BenchError(f"window of {window:g} s is too short for an edge at {EDGE_START_S:g} s")
    if wire is not None and not (wire > 0 and wire < WIRE_MAX_F):
        raise benchlib.BenchError(f"a wire of {wire:g} F is not a capacitance in farads between 0 and {WIRE_MAX_F:g}")
    step = min(max(window / STEPS_IN_WINDOW, MAX_STEP_S[0]), MAX_STEP_S[1])
    lines = [f"* balance_{cell} {environment.corner}",
             f".include {environment.header}",
             *[f".include {netlist}" for netlist in netlists],
             "",
             *transfer.DC_BIAS,
             ""]
    probes, copies = [], []
    for arc in gate.arcs(function):
        for edge in ("rise", "fall"):
            copy, copy_probes, input_edge = arc_copy(cell, ports, function, arc, edge, wire, stage_nets)
            lines += copy + [""]
            copies.append((arc, edge, input_edge, list(range(1 + len(probes), 1 + len(probes) + len(copy_probes)))))
            probes += copy_probes
    lines += [benchlib.control_block(
                  "set wr_singlescale",
                  f"stop after {POINT_BUDGET}",
                  f"tran {step:.6g} {window:.6g} 0 {step:.6g}",
                  f"wrdata {waves} " + " ".join(probes),
                  "let sim_end = time[length(time) - 1]",
                  "print sim_end"),
              ".end"]
    return "\n".join(lines) + "\n", copies, 1 + len(probes)


def stages_passed(times, nets, middle):
    """1 and one more for each stage net that passes the middle of the stated swing after the input edge."""
    passed = 1
    for values in nets:
        start = next(value for time, value in zip(times, values) if time >= EDGE_START_S)
        direction = "rise" if start < middle else "fall"
        sign = 1.0 if direction == "rise" else -1.0
        if any(sign * (value - middle) >= 0 for time, value in zip(times, values) if time >= EDGE_START_S):
            passed += 1
    return passed


def worst_arc(values):
    """Name of the largest value of {arc: value}; the first wins a tie."""
    if not values:
        raise benchlib.BenchError("no arc was measured")
    chosen = None
    for name, value in values.items():
        if chosen is None or value > values[chosen]:
            chosen = name
    return chosen


def arc_figures(copies, wave_rows, input_levels, output_levels):
    """Delay of each arc and edge at the middle of the stated swings, the mismatch of each arc and the worst."""
    columns = list(zip(*wave_rows))
    times = list(columns[0])
    middle_in = (input_levels.low + input_levels.high) / 2
    middle_out = (output_levels.low + output_levels.high) / 2

    delays, stages = {}, {}
    for arc, edge, input_edge, indices in copies:
        what = f"arc {arc.name}"
        start = crossing(times, columns[indices[0]], middle_in, input_edge, EDGE_START_S, f"{what}: the input")
        stop = crossing(times, columns[indices[1]], middle_out, edge, EDGE_START_S, f"{what}: the {edge} output")
        delays[(arc.name, edge)] = stop - start
        stages[(arc.name, edge)] = stages_passed(times, [columns[index] for index in indices[2:]], middle_out)

    names = list(dict.fromkeys(name for name, _ in delays))
    if not names:
        raise benchlib.BenchError("no arc to measure")
    for name in names:
        for edge in ("rise", "fall"):
            if (name, edge) not in delays:
                raise benchlib.BenchError(f"arc {name} has no {edge} edge")
    values = {}
    for name in names:
        for edge in ("rise", "fall"):
            values[f"{name}_{edge}_ps"] = delays[(name, edge)] * 1e12
            values[f"{name}_{edge}_stages"] = stages[(name, edge)]
    positive = all(delay > 0 for delay in delays.values())
    values["rise_ps"] = max(delays[(name, "rise")] for name in names) * 1e12
    values["fall_ps"] = max(delays[(name, "fall")] for name in names) * 1e12
    values["per_stage_ps"] = max(delays[key] / stages[key] for key in delays) * 1e12
    values["middle_v"] = middle_out
    values["stated"] = 1.0
    values["arcs"] = len(names)
    values["delays_positive"] = 1.0 if positive else 0.0
    if positive:
        mismatches = {name: mismatch_pct(delays[(name, "rise")], delays[(name, "fall")]) for name in names}
        for name, value in mismatches.items():
            values[f"{name}_mismatch_pct"] = value
        chosen = worst_arc(mismatches)
        values["mismatch_pct"] = mismatches[chosen]
        values["worst_arc"] = names.index(chosen) + 1
    else:
        print("no mismatch: a delay is not positive", file=sys.stderr)
    return values


def run_arcs(cell, function, driver, window, stated_config, wire, stage_nets):
    environment = benchlib.environment()
    if not driver:
        raise benchlib.BenchError(f"{cell} has {len(function.inputs)} inputs, so the bench needs --driver, "
                                  f"the netlist of {DRIVER_CELL}")
    if not stated_config:
        raise benchlib.BenchError(f"{cell} has {len(function.inputs)} inputs, so the bench needs --stated")
    driver = Path(driver)
    if not driver.is_file():
        raise benchlib.BenchError(f"no driver netlist {driver}")
    text = environment.netlist.read_text()
    ports = benchlib.subckt_ports(text, cell)
    if benchlib.subckt_ports(driver.read_text(), DRIVER_CELL) != DRIVER_PORTS:
        raise benchlib.BenchError(f"{driver}: the ports of {DRIVER_CELL} are not {' '.join(DRIVER_PORTS)}")

    config = configuration.read(stated_config)
    input_levels = {pin: configuration.levels(config, cell, pin, environment.vdd) for pin in function.inputs}
    if len(set(input_levels.values())) != 1:
        raise benchlib.BenchError(f"the inputs of {cell} have different stated levels")
    output_levels = configuration.levels(config, cell, function.output, environment.vdd)

    name = f"balance_{cell}"
    waves = environment.directory / f"{name}.waves.txt"
    waves.unlink(missing_ok=True)
    deck, copies, columns = build_arc_deck(cell, ports, function, environment, [environment.netlist, driver.resolve()],
                                           window, waves.name, wire, stage_nets)
    output = benchlib.run_deck(deck, name, environment.directory)
    benchlib.check_reached(output, "sim_end", window, name)
    wave_rows = benchlib.read_columns(waves, columns)
    benchlib.print_figures(arc_figures(copies, wave_rows, input_levels[function.inputs[0]], output_levels))


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def run(cell, pnp, window, islands, stated_config, from_stated=False, wire=None, driver=None, stage_nets=()):
    function = gate.read_function(cell)
    if len(function.inputs) > 1:
        if pnp or islands or from_stated:
            raise benchlib.BenchError(f"{cell}: --pnp, --islands and --from-stated take a cell of one input")
        return run_arcs(cell, function, driver, window or ARC_WINDOW_S, stated_config, wire, stage_nets)
    window = window or WINDOW_S
    environment = benchlib.environment()
    netlist, text = benchlib.bench_netlist(environment, cell, islands)
    ports = benchlib.subckt_ports(text, cell)
    name = f"balance_{cell}"

    # The swing is the cell's own, also when the edges run with the PNP.
    vin, vout, _ = transfer.measure_curve(cell, ports, environment, netlist, f"{name}_curve")

    netlists = [netlist]
    edge_cell = cell
    if pnp:
        if islands:
            text = benchlib.with_islands(text, islands)
        replaced, _ = pnp_copy(text, cell)
        copy = environment.directory / f"{cell}.pnp.spice"
        copy.write_text(replaced)
        netlists.append(copy)
        edge_cell = f"{cell}_pnp"
        name = f"substrate_{cell}"

    stated = None
    if stated_config:
        stated = configuration.levels(configuration.read(stated_config), cell, "A", environment.vdd)
    drive = None
    if from_stated:
        if not stated:
            raise benchlib.BenchError("--from-stated needs --stated")
        drive = stated_drive(vin, vout, stated)

    waves = environment.directory / f"{name}.waves.txt"
    waves.unlink(missing_ok=True)
    deck = build_deck(edge_cell, ports, environment, netlists, window, waves.name, drive, wire)
    output = benchlib.run_deck(deck, name, environment.directory)
    benchlib.check_reached(output, "sim_end", window, name)
    wave_rows = benchlib.read_columns(waves, 1 + len(WAVES))
    benchlib.print_figures(figures(vin, vout, wave_rows, environment.vdd, stated))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="delay balance bench of one cell")
    parser.add_argument("cell")
    parser.add_argument("--pnp", action="store_true",
                        help="edges with the kit PNP in place of every pd2nw junction")
    parser.add_argument("--window", type=float,
                        help=f"transient window in seconds (default {WINDOW_S:g}, {ARC_WINDOW_S:g} for "
                             "a cell of more than one input)")
    parser.add_argument("--islands", metavar="GDS",
                        help="add a junction to VNB for each n-well island drawn in GDS")
    parser.add_argument("--stated", metavar="CONFIG",
                        help="take delays at the middle of the stated swing of the cell in CONFIG")
    parser.add_argument("--from-stated", action="store_true",
                        help="start the input under test at the stated levels, as the Liberty arcs do")
    parser.add_argument("--wire", type=float, metavar="FARADS",
                        help="add this wire capacitance on each output under test, beside the loads")
    parser.add_argument("--driver", metavar="NETLIST",
                        help=f"netlist of {DRIVER_CELL}, the driver and load of a cell of more than one input")
    parser.add_argument("--stage-nets", default="", metavar="NETS",
                        help="comma-separated inner stage outputs of the cell, to count the stages of each arc")
    options = parser.parse_args(arguments)
    nets = [net for net in options.stage_nets.split(",") if net]
    return benchlib.command("balance", lambda: run(options.cell, options.pnp, options.window, options.islands,
                                                     options.stated, options.from_stated, options.wire,
                                                     options.driver, nets))


if __name__ == "__main__":
    sys.exit(main())
