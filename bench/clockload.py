#------------------------------------------------------------------------------
# clockload.py         Clock capacitance of a cell, C_P and C_N
#------------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import benchlib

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


def times():
    fall_start = HOLD_S
    fall_end   = fall_start + RAMP_S
    rise_start = fall_end + HOLD_S
    rise_end   = rise_start + RAMP_S
    return fall_start, fall_end, rise_start, rise_end, rise_end + HOLD_S


def measure_names(tag):
    return [f"qp_down_{tag}", f"qn_up_{tag}", f"qp_up_{tag}", f"qn_down_{tag}", f"y_{tag}"]


def read_load(output, tag, vdd, high_output):
    """Capacitances of one state from the log, in farads, with the return swing as a check."""
    charges = benchlib.parse_figures(output, measure_names(tag))
    output_level = charges[f"y_{tag}"]
    if (output_level > vdd / 2) != high_output:
        raise benchlib.BenchError(f"{tag}: output sits at {output_level:.3f} V before the swing, "
                                  f"so the cell is not in state {tag}")

    # ngspice counts source current positive into the + node, so ACLKP takes
    # charge in on its way down and ACLKN gives it out on its way up.
    cp        = capacitance(charges[f"qp_down_{tag}"], vdd, f"{tag} ACLKP falling")
    cn        = capacitance(-charges[f"qn_up_{tag}"], vdd, f"{tag} ACLKN rising")
    cp_return = capacitance(-charges[f"qp_up_{tag}"], vdd, f"{tag} ACLKP rising")
    cn_return = capacitance(charges[f"qn_down_{tag}"], vdd, f"{tag} ACLKN falling")
    mismatch = max(abs(cp_return - cp) / cp, abs(cn_return - cn) / cn)
    return cp, cn, mismatch


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def copy_lines(cell, ports, tag, level):
    fall_start, fall_end, rise_start, rise_end, _ = times()
    aclkp = (f"pwl(0 {{vdd}} {fall_start:.6g} {{vdd}} {fall_end:.6g} 0 "
             f"{rise_start:.6g} 0 {rise_end:.6g} {{vdd}})")
    aclkn = (f"pwl(0 0 {fall_start:.6g} 0 {fall_end:.6g} {{vdd}} "
             f"{rise_start:.6g} {{vdd}} {rise_end:.6g} 0)")
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vnb"}
    dut  = {**supplies, "A": f"a_{tag}", "Y": f"y_{tag}", "ACLKP": f"aclkp_{tag}", "ACLKN": f"aclkn_{tag}"}
    load = {**supplies, "A": f"y_{tag}", "Y": f"next_{tag}", "ACLKP": "aclkp_load", "ACLKN": "aclkn_load"}
    return [f"* {tag}",
            f"VACLKP_{tag} aclkp_{tag} 0 {aclkp}",
            f"VACLKN_{tag} aclkn_{tag} 0 {aclkn}",
            f"VA_{tag}     a_{tag}     0 {{{level}}}",
            benchlib.instance(f"DUT_{tag}", cell, ports, dut),
            benchlib.instance(f"LOAD_{tag}", cell, ports, load)]


def measures(tag):
    fall_start, fall_end, rise_start, rise_end, _ = times()
    return [f"meas tran qp_down_{tag} integ i(VACLKP_{tag}) from={fall_start:.6g} to={fall_end:.6g}",
            f"meas tran qn_up_{tag}   integ i(VACLKN_{tag}) from={fall_start:.6g} to={fall_end:.6g}",
            f"meas tran qp_up_{tag}   integ i(VACLKP_{tag}) from={rise_start:.6g} to={rise_end:.6g}",
            f"meas tran qn_down_{tag} integ i(VACLKN_{tag}) from={rise_start:.6g} to={rise_end:.6g}",
            f"meas tran y_{tag}       find v(y_{tag}) at={fall_start:.6g}"]


def build_deck(cell, ports, header, netlist, corner):
    stop = times()[-1]
    lines = [f"* clockload_{cell} {corner}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* supplies and the load's clocks in DC mode",
             "VVPWR      vpwr       0 {vdd}",
             "VVGND      vgnd       0 0",
             "VVNB       vnb        0 0",
             "VACLKP_LD  aclkp_load 0 {vdd}",
             "VACLKN_LD  aclkn_load 0 0",
             ""]
    for tag, level in STATES:
        lines += copy_lines(cell, ports, tag, level) + [""]
    commands = [f"stop after {POINT_BUDGET}",
                f"tran {MAX_STEP_S:.6g} {stop:.6g} 0 {MAX_STEP_S:.6g}",
                "let sim_end = time[length(time) - 1]",
                "print sim_end"]
    for tag, _ in STATES:
        commands += measures(tag)
    lines += [benchlib.control_block(*commands), ".end"]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def measure(cell, environment, islands=None):
    netlist, text = benchlib.bench_netlist(environment, cell, islands)
    ports = benchlib.subckt_ports(text, cell)
    deck = build_deck(cell, ports, environment.header, netlist, environment.corner)
    name = f"clockload_{cell}"
    output = benchlib.run_deck(deck, name, environment.directory)
    benchlib.check_reached(output, "sim_end", times()[-1], name)

    loads = []
    mismatch = 0.0
    for tag, level in STATES:
        cp, cn, state_mismatch = read_load(output, tag, environment.vdd, level == "0")
        peak, trough = clock_extremes(environment.vdd, cp, cn)
        loads.append(Load(tag, cp, cn, peak, trough))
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
    values["worst_out_high"]      = 1.0 if chosen.state == "out_high" else 0.0
    values["aclkn_peak_v"]        = max(load.peak for load in loads)
    values["aclkp_trough_v"]      = min(load.trough for load in loads)
    values["ratio_max"]           = max(load.ratio for load in loads)
    values["ratio_min"]           = min(load.ratio for load in loads)
    values["return_mismatch_pct"] = 100.0 * mismatch
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="clock capacitance bench of one cell")
    parser.add_argument("cell")
    parser.add_argument("--islands", metavar="GDS",
                        help="add a junction to VNB for each n-well island drawn in GDS")
    options = parser.parse_args(arguments)

    def run():
        limits = read_limits()
        loads, mismatch = measure(options.cell, benchlib.environment(), options.islands)
        benchlib.print_figures(figures(loads, limits, mismatch))

    return benchlib.command("clockload", run)


if __name__ == "__main__":
    sys.exit(main())
