#------------------------------------------------------------------------------
# transfer.py          DC transfer curve, chain levels and stated swing
#------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import benchlib
import configuration
import gate

SWEEP_STEP_V = 0.001
CHAIN_STAGES = 6
MARGIN_V     = 0.05

# transient chain at the stated levels (design review, R9); the logic check
# judges each output 0.9 step_ns after its input changes
STEP_AT_S    = 1e-9
STEP_RAMP_S  = 0.1e-9
READ_AFTER_S = {"10ns": 10e-9, "50ns": 50e-9}
JUDGED_SHARE = 0.9
CHAIN_MAX_STEP_S = 20e-12

# The chains of a cell of more than one input hold 48 cells, so they step
# coarser; the levels are read after tens of nanoseconds of settling.
ARC_CHAIN_MAX_STEP_S = 0.1e-9
CHAIN_BUDGET = 200000

BIAS = {"ACLKP": "aclkp", "ACLKN": "aclkn", "VPWR": "vpwr", "VPB": "vpwr",
        "VGND": "vgnd", "VNB": "vnb"}

DC_BIAS = ["* DC mode bias",
           "VACLKP aclkp 0 {vdd}",
           "VACLKN aclkn 0 0",
           "VVPWR  vpwr  0 {vdd}",
           "VVGND  vgnd  0 0",
           "VVNB   vnb   0 0"]


@dataclass(frozen=True)
class Swing:
    low:    float
    high:   float
    margin: float
    meets:  bool


#------------------------------------------------------------------------------
# Curve analysis
#------------------------------------------------------------------------------

def check_curve(vin, vout):
    if len(vin) != len(vout):
        raise ValueError(f"curve has {len(vin)} inputs but {len(vout)} outputs")
    if len(vin) < 2:
        raise ValueError("curve needs at least two points")
    if not all(math.isfinite(value) for value in [*vin, *vout]):
        raise ValueError("curve holds a value that is not finite")
    for index in range(1, len(vin)):
        if not vin[index] > vin[index - 1]:
            raise ValueError(f"curve input does not rise at point {index} ({vin[index]})")


def choose_swing(vin, vout, margin=MARGIN_V):
    """Pick the stated levels L < H from the sampled transfer curve f.

    A pair meets the margin when f(L) >= H + margin and f(H) <= L - margin.
    Of the pairs that meet it the widest wins, then the larger margin. When
    no pair meets it, the pair with the largest margin wins, then the wider.
    L and H are taken from the sweep points.
    """
    check_curve(vin, vout)
    count = len(vin)

    best = None
    best_key = None
    for low_index in range(count - 1):
        low, f_low = vin[low_index], vout[low_index]
        for high_index in range(count - 1, low_index, -1):
            high, f_high = vin[high_index], vout[high_index]
            pair_margin = min(f_low - high, low - f_high)
            if pair_margin >= margin:
                key = (round(high - low, 9), pair_margin)
                if best_key is None or key > best_key:
                    best, best_key = (low, high, pair_margin), key
                break

    if best is not None:
        return Swing(low=best[0], high=best[1], margin=best[2], meets=True)

    for low_index in range(count - 1):
        low, f_low = vin[low_index], vout[low_index]
        for high_index in range(low_index + 1, count):
            high, f_high = vin[high_index], vout[high_index]
            pair_margin = min(f_low - high, low - f_high)
            key = (pair_margin, round(high - low, 9))
            if best_key is None or key > best_key:
                best, best_key = (low, high, pair_margin), key

    return Swing(low=best[0], high=best[1], margin=best[2], meets=False)


def largest_gain(vin, vout):
    check_curve(vin, vout)
    return max(abs((vout[index + 1] - vout[index]) / (vin[index + 1] - vin[index]))
               for index in range(len(vin) - 1))


def value_at(vin, vout, point):
    check_curve(vin, vout)
    if not vin[0] <= point <= vin[-1]:
        raise ValueError(f"{point} V lies outside the swept range")
    for index in range(len(vin) - 1):
        if vin[index] <= point <= vin[index + 1]:
            share = (point - vin[index]) / (vin[index + 1] - vin[index])
            return vout[index] + share * (vout[index + 1] - vout[index])
    raise ValueError(f"{point} V lies outside the swept range")


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def build_deck(cell, ports, environment, netlist, vdd, curve="curve.txt"):
    """DC curve of one stage on its own ACLKP.

    The stage is alone in the deck because every other cell would be solved
    again at each of the sweep's points.
    """
    lines = [f"* transfer_{cell} {environment.corner}",
             f".include {environment.header}",
             f".include {netlist}",
             "",
             *DC_BIAS,
             "",
             "* single stage",
             "VIN in 0 0",
             "VACLKP_DUT aclkp_dut 0 {vdd}",
             benchlib.instance("DUT", cell, ports, {**BIAS, "ACLKP": "aclkp_dut", "A": "in", "Y": "out"})]

    # The DUT's ACLKP current along the sweep gives its static current at the
    # stated levels.
    points = round(vdd / SWEEP_STEP_V)
    lines += ["",
              benchlib.control_block(
                  "set wr_singlescale",
                  f"dc VIN 0 {vdd} {vdd / points:.9g}",
                  f"wrdata {curve} v(out) i(VACLKP_DUT)"),
              ".end"]
    return "\n".join(lines) + "\n", points + 1


def measure_curve(cell, ports, environment, netlist, name):
    """Input, output and ACLKP current along the DC curve of one stage."""
    curve = environment.directory / f"{name}.curve.txt"
    curve.unlink(missing_ok=True)
    deck, points = build_deck(cell, ports, environment, netlist, environment.vdd, curve.name)
    benchlib.run_deck(deck, name, environment.directory)
    rows = benchlib.read_columns(curve, 3)
    if len(rows) != points:
        raise benchlib.BenchError(f"curve holds {len(rows)} points, the sweep has {points}")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def chain_deck(cell, ports, environment, netlist, low, high, reads=None):
    """Two chains of six driven by a step between low and high, one up and one down."""
    reads = READ_AFTER_S if reads is None else reads
    ramp_end = STEP_AT_S + STEP_RAMP_S
    stop = STEP_AT_S + max(reads.values())
    lines = [f"* chain_{cell} {environment.corner}",
             f".include {environment.header}",
             f".include {netlist}",
             "",
             *DC_BIAS,
             "",
             "VCHAIN c0 0 0"]
    for stage in range(1, CHAIN_STAGES + 1):
        nets = {**BIAS, "A": f"c{stage - 1}", "Y": f"c{stage}"}
        lines.append(benchlib.instance(f"C{stage}", cell, ports, nets))
    lines.append("")
    for tag, start, end in (("up", low, high), ("down", high, low)):
        lines.append(f"VSTEP_{tag} {tag}0 0 pwl(0 {start:.6g} {STEP_AT_S:.6g} {start:.6g} {ramp_end:.6g} {end:.6g})")
        for stage in range(1, CHAIN_STAGES + 1):
            nets = {**BIAS, "A": f"{tag}{stage - 1}", "Y": f"{tag}{stage}"}
            lines.append(benchlib.instance(f"{tag.upper()}{stage}", cell, ports, nets))
        lines.append("")

    measures = []
    names = []
    for label, after in reads.items():
        at = STEP_AT_S + after
        for tag in ("up", "down"):
            for stage in (1, CHAIN_STAGES):
                name = f"{tag}_stage{stage}_{label}"
                measures.append(f"meas tran {name} find v({tag}{stage}) at={at:.6g}")
                names.append(name)
    lines += [benchlib.control_block(
                  f"dc VCHAIN 0 {environment.vdd} {environment.vdd}",
                  f"let chain_low_v = v(c{CHAIN_STAGES})[0]",
                  f"let chain_high_v = v(c{CHAIN_STAGES})[1]",
                  "print chain_low_v chain_high_v",
                  f"stop after {CHAIN_BUDGET}",
                  f"tran {CHAIN_MAX_STEP_S:.6g} {stop:.6g} 0 {CHAIN_MAX_STEP_S:.6g}",
                  "let sim_end = time[length(time) - 1]",
                  "print sim_end",
                  *measures),
              ".end"]
    return "\n".join(lines) + "\n", names, stop


def heads_high(name):
    """Stage 1 inverts the step and stage 6 follows it."""
    tag, stage, _ = name.split("_")
    return (tag == "up") == (stage == f"stage{CHAIN_STAGES}")


def chain_figures(levels, vdd):
    """Step levels as shares of VDD, named by the level each output heads for."""
    figures = {}
    for name, value in levels.items():
        _, stage, label = name.split("_")
        figures[f"{stage}_{'high' if heads_high(name) else 'low'}_{label}_share"] = value / vdd
    return figures


def step_slack(levels, low, high, heading=None):
    """Least distance (V) by which the judged outputs lie beyond the stated levels.

    heading gives for each level whether its stage heads high; by default the
    inverter chain's names tell it.
    """
    if not levels:
        raise ValueError("no chain level to judge")
    heads = heading.__getitem__ if heading is not None else heads_high
    return min(value - high if heads(name) else low - value for name, value in levels.items())


#------------------------------------------------------------------------------
# Cells of more than one input
#------------------------------------------------------------------------------

def arc_margin(vin, vout, low, high, positive):
    """Least distance (V) by which one arc's DC curve carries the stated levels beyond themselves."""
    at_low, at_high = value_at(vin, vout, low), value_at(vin, vout, high)
    if positive:
        return min(at_high - high, low - at_low)
    return min(at_low - high, low - at_high)


def arc_curve_deck(cell, ports, function, environment, netlist, low, high, curve="curve.txt"):
    """DC curve of every arc in one sweep: each copy has its pin on VIN and its side pins at the stated levels."""
    vdd = environment.vdd
    lines = [f"* transfer_{cell} {environment.corner}",
             f".include {environment.header}",
             f".include {netlist}",
             "",
             *DC_BIAS,
             f"VLOW  side_low  0 {low:.6g}",
             f"VHIGH side_high 0 {high:.6g}",
             "",
             "VIN in 0 0"]
    arcs = gate.arcs(function)
    for arc in arcs:
        nets = {**BIAS, arc.pin: "in", function.output: f"out_{arc.name}"}
        nets.update({pin: "side_high" if level else "side_low" for pin, level in arc.side})
        lines.append(benchlib.instance(f"DUT_{arc.name}", cell, ports, nets))
    points = round(vdd / SWEEP_STEP_V)
    lines += ["",
              benchlib.control_block(
                  "set wr_singlescale",
                  f"dc VIN 0 {vdd} {vdd / points:.9g}",
                  f"wrdata {curve} " + " ".join(f"v(out_{arc.name})" for arc in arcs)),
              ".end"]
    return "\n".join(lines) + "\n", arcs, points + 1


def arc_chain_deck(cell, ports, function, environment, netlist, low, high, reads):
    """For every arc, two chains of six with the pin on the stage before, stepped between low and high."""
    ramp_end = STEP_AT_S + STEP_RAMP_S
    stop = STEP_AT_S + max(reads.values())
    lines = [f"* chain_{cell} {environment.corner}",
             f".include {environment.header}",
             f".include {netlist}",
             "",
             *DC_BIAS,
             f"VLOW  side_low  0 {low:.6g}",
             f"VHIGH side_high 0 {high:.6g}",
             ""]
    targets = {}
    for arc in gate.arcs(function):
        for tag, start, end in (("up", low, high), ("down", high, low)):
            chain = f"{arc.name}_{tag}"
            lines.append(f"VSTEP_{chain} {chain}0 0 pwl(0 {start:.6g} {STEP_AT_S:.6g} {start:.6g} "
                         f"{ramp_end:.6g} {end:.6g})")
            heading_high = tag == "up"
            for stage in range(1, CHAIN_STAGES + 1):
                nets = {**BIAS, arc.pin: f"{chain}{stage - 1}", function.output: f"{chain}{stage}"}
                nets.update({pin: "side_high" if level else "side_low" for pin, level in arc.side})
                lines.append(benchlib.instance(f"{chain.upper()}{stage}", cell, ports, nets))
                heading_high = heading_high == arc.positive
                if stage in (1, CHAIN_STAGES):
                    targets[(chain, stage)] = heading_high
            lines.append("")

    measures, names = [], {}
    for label, after in reads.items():
        for (chain, stage), heading_high in targets.items():
            name = f"{chain}_stage{stage}_{label}"
            measures.append(f"meas tran {name} find v({chain}{stage}) at={STEP_AT_S + after:.6g}")
            names[name] = heading_high
    lines += [benchlib.control_block(
                  f"stop after {CHAIN_BUDGET}",
                  f"tran {ARC_CHAIN_MAX_STEP_S:.6g} {stop:.6g} 0 {ARC_CHAIN_MAX_STEP_S:.6g}",
                  "let sim_end = time[length(time) - 1]",
                  "print sim_end",
                  *measures),
              ".end"]
    return "\n".join(lines) + "\n", names, stop


def worst_arc(margins):
    """Name of the least margin of {arc: margin}; the first wins a tie."""
    if not margins:
        raise benchlib.BenchError("no arc was measured")
    chosen = None
    for name, value in margins.items():
        if chosen is None or value < margins[chosen]:
            chosen = name
    return chosen


def run_arcs(cell, function, stated_config, chains=True):
    if not stated_config:
        raise benchlib.BenchError(f"{cell} has {len(function.inputs)} inputs, so the bench needs --stated")
    environment = benchlib.environment()
    text = environment.netlist.read_text()
    ports = benchlib.subckt_ports(text, cell)
    vdd = environment.vdd
    config = configuration.read(stated_config)
    levels = {pin: configuration.levels(config, cell, pin, vdd) for pin in (*function.inputs, function.output)}
    if len(set(levels.values())) != 1:
        raise benchlib.BenchError(f"the pins of {cell} have different stated levels")
    low, high = levels[function.output].low, levels[function.output].high
    step = configuration.step_ns(config, cell) * 1e-9
    name = f"transfer_{cell}"

    curve = environment.directory / f"{name}.curve.txt"
    curve.unlink(missing_ok=True)
    deck, arcs, points = arc_curve_deck(cell, ports, function, environment, environment.netlist, low, high, curve.name)
    benchlib.run_deck(deck, name, environment.directory)
    rows = benchlib.read_columns(curve, 1 + len(arcs))
    if len(rows) != points:
        raise benchlib.BenchError(f"curve holds {len(rows)} points, the sweep has {points}")
    vin = [row[0] for row in rows]

    figures, margins = {}, {}
    for index, arc in enumerate(arcs):
        vout = [row[index + 1] for row in rows]
        margins[arc.name] = arc_margin(vin, vout, low, high, arc.positive)
        figures[f"{arc.name}_margin_mv"] = margins[arc.name] * 1e3
        figures[f"{arc.name}_y_at_low_v"] = value_at(vin, vout, low)
        figures[f"{arc.name}_y_at_high_v"] = value_at(vin, vout, high)
        figures[f"{arc.name}_gain_max"] = largest_gain(vin, vout)
    chosen = worst_arc(margins)
    figures.update({"stated_low_share":  low / vdd,
                    "stated_high_share": high / vdd,
                    "stated_margin_mv":  margins[chosen] * 1e3,
                    "worst_arc":         [arc.name for arc in arcs].index(chosen) + 1,
                    "arcs":              len(arcs)})

    if not chains:
        benchlib.print_figures(figures)
        return
    reads = {"judged": JUDGED_SHARE * step, "step": step}
    deck, heading, stop = arc_chain_deck(cell, ports, function, environment, environment.netlist, low, high, reads)
    output = benchlib.run_deck(deck, f"{name}_chain", environment.directory)
    benchlib.check_reached(output, "sim_end", stop, f"{name}_chain")
    chain = benchlib.parse_figures(output, list(heading))
    for key, value in chain.items():
        figures[f"{key}_share"] = value / vdd
    judged = {key: value for key, value in chain.items() if key.endswith("_judged")}
    figures["step_slack_mv"] = step_slack(judged, low, high, heading) * 1e3
    benchlib.print_figures(figures)


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def run(cell, pnp, islands, stated_config, chains=True):
    function = gate.read_function(cell)
    if len(function.inputs) > 1:
        if pnp or islands:
            raise benchlib.BenchError(f"{cell}: --pnp and --islands take a cell of one input")
        return run_arcs(cell, function, stated_config, chains)
    if not chains:
        raise benchlib.BenchError("--curves-only takes a cell of more than one input")
    environment = benchlib.environment()
    netlist, text = benchlib.bench_netlist(environment, cell, islands)
    ports = benchlib.subckt_ports(text, cell)
    junctions = 0
    if pnp:
        if islands:
            text = benchlib.with_islands(text, islands, environment.process)
        replaced, junctions = benchlib.replace_pd2nw_with_pnp(text)
        netlist = environment.directory / f"{cell}.pnp.spice"
        netlist.write_text(replaced)

    vdd = environment.vdd
    name = f"transfer_{cell}" + ("_pnp" if pnp else "")
    vin, vout, current = measure_curve(cell, ports, environment, netlist, name)
    swing = choose_swing(vin, vout)

    # ngspice counts source current positive into the + node.
    figures = {
        "y_at_0":        vout[0],
        "y_at_half":     value_at(vin, vout, vdd / 2),
        "y_at_vdd":      vout[-1],
        "gain_max":      largest_gain(vin, vout),
        "low_v":         swing.low,
        "high_v":        swing.high,
        "low_share":     swing.low / vdd,
        "high_share":    swing.high / vdd,
        "margin_mv":     swing.margin * 1e3,
        "y_at_low_v":    value_at(vin, vout, swing.low),
        "y_at_high_v":   value_at(vin, vout, swing.high),
        "aclkp_static_at_low_na":  -value_at(vin, current, swing.low) * 1e9,
        "aclkp_static_at_high_na": -value_at(vin, current, swing.high) * 1e9,
    }

    # The chain steps between the stated levels where they are given, and is
    # judged when the logic check judges an output.
    low, high, reads = swing.low, swing.high, READ_AFTER_S
    if stated_config:
        config = configuration.read(stated_config)
        stated = configuration.levels(config, cell, "A", vdd)
        step = configuration.step_ns(config, cell) * 1e-9
        low, high = stated.low, stated.high
        reads = {"judged": JUDGED_SHARE * step, "step": step}
        figures.update({
            "stated_low_share":   low / vdd,
            "stated_high_share":  high / vdd,
            "stated_margin_mv":   min(value_at(vin, vout, low) - high, low - value_at(vin, vout, high)) * 1e3,
            "y_at_stated_low_v":  value_at(vin, vout, low),
            "y_at_stated_high_v": value_at(vin, vout, high),
            "aclkp_static_at_stated_low_na":  -value_at(vin, current, low) * 1e9,
            "aclkp_static_at_stated_high_na": -value_at(vin, current, high) * 1e9,
        })

    deck, names, stop = chain_deck(cell, ports, environment, netlist, low, high, reads)
    output = benchlib.run_deck(deck, f"{name}_chain", environment.directory)
    benchlib.check_reached(output, "sim_end", stop, f"{name}_chain")
    chain = benchlib.parse_figures(output, ["chain_low_v", "chain_high_v"])
    figures.update({
        "chain_low_v":      chain["chain_low_v"],
        "chain_high_v":     chain["chain_high_v"],
        "chain_low_share":  chain["chain_low_v"] / vdd,
        "chain_high_share": chain["chain_high_v"] / vdd,
    })
    levels = benchlib.parse_figures(output, names)
    figures.update(chain_figures(levels, vdd))
    if stated_config:
        judged = {name: value for name, value in levels.items() if name.endswith("_judged")}
        figures["step_slack_mv"] = step_slack(judged, low, high) * 1e3
    if pnp:
        figures["pnp_junctions"] = junctions
    benchlib.print_figures(figures)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DC transfer bench of one cell")
    parser.add_argument("cell")
    parser.add_argument("--pnp", action="store_true",
                        help="put the kit PNP in place of every pd2nw junction")
    parser.add_argument("--islands", metavar="GDS",
                        help="add a junction to VNB for each n-well island drawn in GDS")
    parser.add_argument("--stated", metavar="CONFIG",
                        help="judge the stated levels and step of the cell in CONFIG")
    parser.add_argument("--curves-only", action="store_true",
                        help="DC curves of every arc without the chains, for a size study")
    options = parser.parse_args(arguments)
    return benchlib.command("transfer", lambda: run(options.cell, options.pnp, options.islands, options.stated,
                                                      not options.curves_only))


if __name__ == "__main__":
    sys.exit(main())
