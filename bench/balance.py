#------------------------------------------------------------------------------
# balance.py           Rise and fall delay at the reference point
#------------------------------------------------------------------------------

import argparse
import sys

import benchlib

LOAD_STAGES    = 4
EDGE_START_S   = 0.2e-9
EDGE_RAMP_S    = 0.1e-9
STOP_S         = 20e-9
MAX_STEP_S     = 5e-12
POINT_BUDGET   = 100000


def mismatch_pct(rise, fall):
    for name, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise ValueError(f"{name} delay must be positive, got {value}")
    return 100.0 * abs(rise - fall) / ((rise + fall) / 2)


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def edge_copy(cell, ports, bias, tag, source):
    lines = [f"* {tag} copy",
             f"VSRC_{tag} src_{tag} 0 {source}",
             benchlib.instance(f"DRV_{tag}", cell, ports, {**bias, "A": f"src_{tag}", "Y": f"in_{tag}"}),
             benchlib.instance(f"DUT_{tag}", cell, ports, {**bias, "A": f"in_{tag}", "Y": f"out_{tag}"})]
    for load in range(1, LOAD_STAGES + 1):
        nets = {**bias, "A": f"out_{tag}", "Y": f"load{load}_{tag}"}
        lines.append(benchlib.instance(f"LOAD{load}_{tag}", cell, ports, nets))
    return lines


def build_deck(cell, ports, environment, netlist, vdd):
    bias = {"ACLKP": "aclkp", "ACLKN": "aclkn", "VPWR": "vpwr", "VPB": "vpwr",
            "VGND": "vgnd", "VNB": "vnb"}
    ramp_end = EDGE_START_S + EDGE_RAMP_S
    rising = f"pwl(0 0 {EDGE_START_S:.6g} 0 {ramp_end:.6g} {vdd})"
    falling = f"pwl(0 {vdd} {EDGE_START_S:.6g} {vdd} {ramp_end:.6g} 0)"
    half = vdd / 2

    # The rise copy's source rises, so its DUT input falls and its output rises.
    # Both copies share one transient and each starts from its own operating point.
    lines = [f"* balance_{cell} {environment.corner}",
             f".include {environment.header}",
             f".include {netlist}",
             "",
             "* DC mode bias",
             f"VACLKP aclkp 0 {vdd}",
             "VACLKN aclkn 0 0",
             f"VVPWR  vpwr  0 {vdd}",
             "VVGND  vgnd  0 0",
             "VVNB   vnb   0 0",
             "",
             *edge_copy(cell, ports, bias, "rise", rising),
             "",
             *edge_copy(cell, ports, bias, "fall", falling),
             "",
             benchlib.control_block(
                 f"stop after {POINT_BUDGET}",
                 f"tran {MAX_STEP_S:.6g} {STOP_S:.6g} 0 {MAX_STEP_S:.6g}",
                 "let sim_end = time[length(time) - 1]",
                 "print sim_end",
                 f"meas tran rise_s trig v(in_rise) val={half} fall=1 targ v(out_rise) val={half} rise=1",
                 f"meas tran fall_s trig v(in_fall) val={half} rise=1 targ v(out_fall) val={half} fall=1"),
             ".end"]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def run(cell, pnp):
    environment = benchlib.environment()
    text = environment.netlist.read_text()
    ports = benchlib.subckt_ports(text, cell)
    netlist = environment.netlist
    if pnp:
        replaced, _ = benchlib.replace_pd2nw_with_pnp(text)
        netlist = environment.directory / f"{cell}.pnp.spice"
        netlist.write_text(replaced)

    deck = build_deck(cell, ports, environment, netlist, environment.vdd)
    name = f"balance_{cell}" + ("_pnp" if pnp else "")
    output = benchlib.run_deck(deck, name, environment.directory)
    benchlib.check_reached(output, "sim_end", STOP_S, name)

    delays = benchlib.parse_figures(output, ["rise_s", "fall_s"])
    rise = delays["rise_s"]
    fall = delays["fall_s"]
    benchlib.print_figures({
        "rise_ps":      rise * 1e12,
        "fall_ps":      fall * 1e12,
        "mismatch_pct": mismatch_pct(rise, fall),
    })


def main(arguments=None):
    parser = argparse.ArgumentParser(description="delay balance bench of one cell")
    parser.add_argument("cell")
    parser.add_argument("--pnp", action="store_true",
                        help="put the kit PNP in place of every pd2nw junction")
    options = parser.parse_args(arguments)
    return benchlib.command("balance", lambda: run(options.cell, options.pnp))


if __name__ == "__main__":
    sys.exit(main())
