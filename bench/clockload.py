#------------------------------------------------------------------------------
# clockload.py         Clock capacitance of a cell, C_P and C_N
#------------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import benchlib
import configuration
import gate

# Both clocks swing together in antiphase, as the generator drives them, and C
# is the charge each clock moves over its full swing. The generator's extremes
# follow from that charge, which a small-signal C at one bias would not give.
HOLD_S       = 10e-9
RAMP_S       = 100e-9
MAX_STEP_S   = 0.5e-9
POINT_BUDGET = 5000

LIMITS_FILE = Path(__file__).resolve().parents[1] / "signoff" / "aqs.limits.toml"
LIMIT_ROWS  = {"max": "adiabatic.aclk_max_v", "min": "adiabatic.aclk_min_v"}

# Output state and the input level that sets it
STATES = (("out_high", "0"), ("out_low", "vdd"))

# Ramps of the two-ramp method, and the load of a cell of more than one input
TWO_RAMPS_S = (100e-9, 400e-9)
DRIVER_CELL = "aqs_inv_1"


@dataclass(frozen=True)
class Limits:
    low:  float
    high: float


@dataclass(frozen=True)
class Load:
    state:  str
    cp:     float
    cn:     float
    peak:   float
    trough: float

    @property
    def ratio(self):
        return self.cp / self.cn


#------------------------------------------------------------------------------
# Clock extremes
#------------------------------------------------------------------------------

def clock_extremes(vdd, cp, cn):
    """ACLKN peak and ACLKP trough of the half generator with an ideal inductor."""
    if not (cp > 0 and cn > 0):
        raise benchlib.BenchError(f"clock capacitances must be positive, got C_P {cp} and C_N {cn}")
    total = cp + cn
    return 2 * vdd * cp / total, vdd * (cp - cn) / total


def margin(load, limits):
    return min(limits.high - load.peak, load.trough - limits.low)


def worst(loads, limits):
    """The load with the least margin to the clock limits; the first wins a tie."""
    if not loads:
        raise benchlib.BenchError("no data state was measured")
    chosen = loads[0]
    for load in loads[1:]:
        if margin(load, limits) < margin(chosen, limits):
            chosen = load
    return chosen


def read_limits(path=LIMITS_FILE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise benchlib.BenchError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise benchlib.BenchError(f"{path}: {error}") from None

    rows = {row.get("figure"): row for row in table.get("spec", []) if isinstance(row, dict)}
    values = {}
    for key, figure in LIMIT_ROWS.items():
        row = rows.get(figure)
        if row is None or key not in row:
            raise benchlib.BenchError(f"{path} has no {key} for {figure}")
        values[key] = benchlib.parse_number(row[key], f"{path}: {figure} {key}")
    if not values["min"] < values["max"]:
        raise benchlib.BenchError(f"{path}: clock limits {values['min']} V to {values['max']} V are empty")
    return Limits(low=values["min"], high=values["max"])


#------------------------------------------------------------------------------
# Charges
#------------------------------------------------------------------------------

def capacitance(charge, swing, what):
    """Charge over swing, in farads; the charge is what the clock took in or gave out over the swing."""
    if not swing > 0:
        raise benchlib.BenchError(f"{what}: swing must be positive, got {swing} V")
    if not charge > 0:
        raise benchlib.BenchError(f"{what}: the clock moved {charge:.4g} C over its swing, "
                                  "so no capacitance can be taken from it")
    return charge / swing


def times(ramp=RAMP_S):
    fall_start = HOLD_S
    fall_end   = fall_start + ramp
    rise_start = fall_end + HOLD_S
    rise_end   = rise_start + ramp
    return fall_start, fall_end, rise_start, rise_end, rise_end + HOLD_S


def measure_names(tag):
    return [f"qp_down_{tag}", f"qn_up_{tag}", f"qp_up_{tag}", f"qn_down_{tag}", f"y_{tag}"]


def read_charges(output, tag, vdd, high_output):
    """The four clock charges of one state from the log, each positive as the clock moves it."""
    charges = benchlib.parse_figures(output, measure_names(tag))
    output_level = charges[f"y_{tag}"]
    if (output_level > vdd / 2) != high_output:
        raise benchlib.BenchError(f"{tag}: output sits at {output_level:.3f} V before the swing, "
                                  f"so the cell is not in state {tag}")

    # ngspice counts source current positive into the + node, so ACLKP takes
    # charge in on its way down and ACLKN gives it out on its way up.
    return (charges[f"qp_down_{tag}"], -charges[f"qn_up_{tag}"],
            -charges[f"qp_up_{tag}"], charges[f"qn_down_{tag}"])


def capacitances(charges, vdd, tag):
    """C_P and C_N from the falling ACLKP and rising ACLKN, with the return swings as a check."""
    qp_down, qn_up, qp_up, qn_down = charges
    cp        = capacitance(qp_down, vdd, f"{tag} ACLKP falling")
    cn        = capacitance(qn_up, vdd, f"{tag} ACLKN rising")
    cp_return = capacitance(qp_up, vdd, f"{tag} ACLKP rising")
    cn_return = capacitance(qn_down, vdd, f"{tag} ACLKN falling")
    mismatch = max(abs(cp_return - cp) / cp, abs(cn_return - cn) / cn)
    return cp, cn, mismatch


def read_load(output, tag, vdd, high_output):
    """Capacitances of one state from the log, in farads, with the return swing as a check."""
    return capacitances(read_charges(output, tag, vdd, high_output), vdd, tag)


def two_ramp(short, long, ramps):
    """The part of each charge that does not grow with the ramp time.

    With the inputs between the rails the cell conducts from ACLKP to ACLKN,
    and that charge grows in proportion to the ramp; the capacitive part is
    the charge extrapolated to a ramp of no length (design review, W2).
    """
    first, second = ramps
    if not 0 < first < second:
        raise benchlib.BenchError(f"ramps of {first:g} s and {second:g} s are not two rising lengths")
    return tuple((one * second - other * first) / (second - first) for one, other in zip(short, long))


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    tag:         str
    levels:      dict
    output_high: bool


def inverter_states():
    return [State(tag, {"A": level}, tag == "out_high") for tag, level in STATES]


def function_states(function, low="0", high="vdd"):
    """Every input state of a cell's function, with each level as a deck expression."""
    found = []
    for state in gate.states(function):
        levels = {pin: high if level else low for pin, level in state.items()}
        found.append(State(gate.state_name(state), levels, function.value(state) == 1))
    return found


@dataclass(frozen=True)
class LoadCell:
    cell:   str
    ports:  tuple
    input:  str
    output: str


def copy_lines(cell, ports, state, load, ramp=RAMP_S, output="Y"):
    fall_start, fall_end, rise_start, rise_end, _ = times(ramp)
    tag = state.tag
    aclkp = (f"pwl(0 {{vdd}} {fall_start:.6g} {{vdd}} {fall_end:.6g} 0 "
             f"{rise_start:.6g} 0 {rise_end:.6g} {{vdd}})")
    aclkn = (f"pwl(0 0 {fall_start:.6g} 0 {fall_end:.6g} {{vdd}} "
             f"{rise_start:.6g} {{vdd}} {rise_end:.6g} 0)")
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vnb"}
    dut  = {**supplies, output: f"y_{tag}", "ACLKP": f"aclkp_{tag}", "ACLKN": f"aclkn_{tag}"}
    lines = [f"* {tag}",
             f"VACLKP_{tag} aclkp_{tag} 0 {aclkp}",
             f"VACLKN_{tag} aclkn_{tag} 0 {aclkn}"]
    for pin, level in state.levels.items():
        net = f"{pin.lower()}_{tag}"
        lines.append(f"V{pin}_{tag}     {net}     0 {{{level}}}")
        dut[pin] = net
    nets = {**supplies, load.input: f"y_{tag}", load.output: f"next_{tag}",
            "ACLKP": "aclkp_load", "ACLKN": "aclkn_load"}
    return lines + [benchlib.instance(f"DUT_{tag}", cell, ports, dut),
                    benchlib.instance(f"LOAD_{tag}", load.cell, list(load.ports), nets)]


def measures(tag, ramp=RAMP_S):
    fall_start, fall_end, rise_start, rise_end, _ = times(ramp)
    return [f"meas tran qp_down_{tag} integ i(VACLKP_{tag}) from={fall_start:.6g} to={fall_end:.6g}",
            f"meas tran qn_up_{tag}   integ i(VACLKN_{tag}) from={fall_start:.6g} to={fall_end:.6g}",
            f"meas tran qp_up_{tag}   integ i(VACLKP_{tag}) from={rise_start:.6g} to={rise_end:.6g}",
            f"meas tran qn_down_{tag} integ i(VACLKN_{tag}) from={rise_start:.6g} to={rise_end:.6g}",
            f"meas tran y_{tag}       find v(y_{tag}) at={fall_start:.6g}"]


def build_deck(cell, ports, header, netlist, corner, states=None, load=None, ramp=RAMP_S, output="Y",
               netlists=()):
    """Each state on clocks of its own, the output on one load cell in DC mode.

    By default the cell is an inverter in both of its states, loaded by a
    copy of itself.
    """
    states = inverter_states() if states is None else states
    load = LoadCell(cell, tuple(ports), "A", "Y") if load is None else load
    stop = times(ramp)[-1]
    lines = [f"* clockload_{cell} {corner}",
             f".include {header}",
             f".include {netlist}",
             *[f".include {other}" for other in netlists],
             "",
             "* supplies and the load's clocks in DC mode",
             "VVPWR      vpwr       0 {vdd}",
             "VVGND      vgnd       0 0",
             "VVNB       vnb        0 0",
             "VACLKP_LD  aclkp_load 0 {vdd}",
             "VACLKN_LD  aclkn_load 0 0",
             ""]
    for state in states:
        lines += copy_lines(cell, ports, state, load, ramp, output) + [""]
    commands = [f"stop after {POINT_BUDGET}",
                f"tran {MAX_STEP_S:.6g} {stop:.6g} 0 {MAX_STEP_S:.6g}",
                "let sim_end = time[length(time) - 1]",
                "print sim_end"]
    for state in states:
        commands += measures(state.tag, ramp)
    lines += [benchlib.control_block(*commands), ".end"]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def measure(cell, environment, islands=None, driver=None, stated=None):
    """Loads of every state; a cell of more than one input is loaded by the driver netlist's aqs_inv_1.

    With stated levels the inputs sit at L and H instead of the rails, and
    each charge is taken by the two-ramp method.
    """
    netlist, text = benchlib.bench_netlist(environment, cell, islands)
    ports = benchlib.subckt_ports(text, cell)
    function = gate.read_function(cell)
    states, load, netlists, output = None, None, (), "Y"
    if len(function.inputs) > 1 or stated:
        output = function.output
        if len(function.inputs) > 1:
            if not driver or not Path(driver).is_file():
                raise benchlib.BenchError(f"{cell} needs --driver, the netlist of {DRIVER_CELL}, for its load")
            driver_ports = benchlib.subckt_ports(Path(driver).read_text(), DRIVER_CELL)
            load, netlists = LoadCell(DRIVER_CELL, tuple(driver_ports), "A", "Y"), (Path(driver).resolve(),)
        low, high = ("0", "vdd") if stated is None else (f"{stated.low:.6g}", f"{stated.high:.6g}")
        states = function_states(function, low, high)
    name = f"clockload_{cell}"

    def charges(ramp, run_name):
        deck = build_deck(cell, ports, environment.header, netlist, environment.corner, states, load, ramp,
                          output, netlists)
        log = benchlib.run_deck(deck, run_name, environment.directory)
        benchlib.check_reached(log, "sim_end", times(ramp)[-1], run_name)
        return log

    chosen = states or inverter_states()
    if stated is None:
        logs = [charges(RAMP_S, name)]
    else:
        logs = [charges(ramp, f"{name}_{ramp * 1e9:g}ns") for ramp in TWO_RAMPS_S]

    loads = []
    mismatch = 0.0
    for state in chosen:
        read = [read_charges(log, state.tag, environment.vdd, state.output_high) for log in logs]
        state_charges = read[0] if len(read) == 1 else two_ramp(read[0], read[1], TWO_RAMPS_S)
        cp, cn, state_mismatch = capacitances(state_charges, environment.vdd, state.tag)
        peak, trough = clock_extremes(environment.vdd, cp, cn)
        loads.append(Load(state.tag, cp, cn, peak, trough))
        mismatch = max(mismatch, state_mismatch)
    return loads, mismatch


def figures(loads, limits, mismatch):
    chosen = worst(loads, limits)
    values = {}
    for load in loads:
        values[f"cp_{load.state}_ff"]          = load.cp * 1e15
        values[f"cn_{load.state}_ff"]          = load.cn * 1e15
        values[f"ratio_{load.state}"]          = load.ratio
        values[f"aclkn_peak_{load.state}_v"]   = load.peak
        values[f"aclkp_trough_{load.state}_v"] = load.trough
    values["cp_ff"]               = chosen.cp * 1e15
    values["cn_ff"]               = chosen.cn * 1e15
    values["ratio"]               = chosen.ratio
    if chosen.state in ("out_high", "out_low"):
        values["worst_out_high"]  = 1.0 if chosen.state == "out_high" else 0.0
    else:
        values["worst_state"]     = [load.state for load in loads].index(chosen.state) + 1
    values["aclkn_peak_v"]        = max(load.peak for load in loads)
    values["aclkp_trough_v"]      = min(load.trough for load in loads)
    values["ratio_max"]           = max(load.ratio for load in loads)
    values["ratio_min"]           = min(load.ratio for load in loads)
    values["cp_spread_ff"]        = (max(load.cp for load in loads) - min(load.cp for load in loads)) * 1e15
    values["cn_spread_ff"]        = (max(load.cn for load in loads) - min(load.cn for load in loads)) * 1e15
    values["return_mismatch_pct"] = 100.0 * mismatch
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="clock capacitance bench of one cell")
    parser.add_argument("cell")
    parser.add_argument("--islands", metavar="GDS",
                        help="add a junction to VNB for each n-well island drawn in GDS")
    parser.add_argument("--driver", metavar="NETLIST",
                        help=f"netlist of {DRIVER_CELL}, the load of a cell of more than one input")
    parser.add_argument("--stated", metavar="CONFIG",
                        help="hold the inputs at the stated L and H of CONFIG and take the two-ramp charges")
    options = parser.parse_args(arguments)

    def run():
        limits = read_limits()
        environment = benchlib.environment()
        stated = None
        if options.stated:
            function = gate.read_function(options.cell)
            config = configuration.read(options.stated)
            stated = configuration.levels(config, options.cell, function.inputs[0], environment.vdd)
        loads, mismatch = measure(options.cell, environment, options.islands, options.driver, stated)
        benchlib.print_figures(figures(loads, limits, mismatch))

    return benchlib.command("clockload", run)


if __name__ == "__main__":
    sys.exit(main())
