#------------------------------------------------------------------------------
# transfer.py          DC transfer curve, chain levels and stated swing
#------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import benchlib

SWEEP_STEP_V = 0.001
CHAIN_STAGES = 6
MARGIN_V     = 0.05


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
    bias = {"ACLKP": "aclkp", "ACLKN": "aclkn", "VPWR": "vpwr", "VPB": "vpwr",
            "VGND": "vgnd", "VNB": "vnb"}

    lines = [f"* transfer_{cell} {environment.corner}",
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
             "* single stage",
             "VIN in 0 0",
             benchlib.instance("DUT", cell, ports, {**bias, "A": "in", "Y": "out"}),
             "",
             "* chain",
             "VCHAIN c0 0 0"]
    for stage in range(1, CHAIN_STAGES + 1):
        nets = {**bias, "A": f"c{stage - 1}", "Y": f"c{stage}"}
        lines.append(benchlib.instance(f"C{stage}", cell, ports, nets))

    points = round(vdd / SWEEP_STEP_V)
    lines += ["",
              benchlib.control_block(
                  f"dc VIN 0 {vdd} {vdd / points:.9g}",
                  f"wrdata {curve} v(out)",
                  f"dc VCHAIN 0 {vdd} {vdd}",
                  f"let chain_low_v = v(c{CHAIN_STAGES})[0]",
                  f"let chain_high_v = v(c{CHAIN_STAGES})[1]",
                  "print chain_low_v chain_high_v"),
              ".end"]
    return "\n".join(lines) + "\n", points + 1


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def run(cell, pnp):
    environment = benchlib.environment()
    text = environment.netlist.read_text()
    ports = benchlib.subckt_ports(text, cell)
    netlist = environment.netlist
    junctions = 0
    if pnp:
        replaced, junctions = benchlib.replace_pd2nw_with_pnp(text)
        netlist = environment.directory / f"{cell}.pnp.spice"
        netlist.write_text(replaced)

    vdd = environment.vdd
    name = f"transfer_{cell}" + ("_pnp" if pnp else "")
    curve = environment.directory / f"{name}.curve.txt"
    curve.unlink(missing_ok=True)
    deck, points = build_deck(cell, ports, environment, netlist, vdd, curve.name)
    output = benchlib.run_deck(deck, name, environment.directory)

    rows = benchlib.read_columns(curve, 2)
    if len(rows) != points:
        raise benchlib.BenchError(f"curve holds {len(rows)} points, the sweep has {points}")
    vin = [row[0] for row in rows]
    vout = [row[1] for row in rows]
    chain = benchlib.parse_figures(output, ["chain_low_v", "chain_high_v"])
    swing = choose_swing(vin, vout)

    figures = {
        "y_at_0":        vout[0],
        "y_at_half":     value_at(vin, vout, vdd / 2),
        "y_at_vdd":      vout[-1],
        "gain_max":      largest_gain(vin, vout),
        "chain_low_v":   chain["chain_low_v"],
        "chain_high_v":  chain["chain_high_v"],
        "chain_low_share":  chain["chain_low_v"] / vdd,
        "chain_high_share": chain["chain_high_v"] / vdd,
        "low_v":         swing.low,
        "high_v":        swing.high,
        "low_share":     swing.low / vdd,
        "high_share":    swing.high / vdd,
        "margin_mv":     swing.margin * 1e3,
        "y_at_low_v":    value_at(vin, vout, swing.low),
        "y_at_high_v":   value_at(vin, vout, swing.high),
    }
    if pnp:
        figures["pnp_junctions"] = junctions
    benchlib.print_figures(figures)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DC transfer bench of one cell")
    parser.add_argument("cell")
    parser.add_argument("--pnp", action="store_true",
                        help="put the kit PNP in place of every pd2nw junction")
    options = parser.parse_args(arguments)
    return benchlib.command("transfer", lambda: run(options.cell, options.pnp))


if __name__ == "__main__":
    sys.exit(main())
