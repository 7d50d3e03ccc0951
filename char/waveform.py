#------------------------------------------------------------------------------
# waveform.py          Driver edge of aqs_inv_1 at the reference point
#------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import balance                      # noqa: E402
import benchlib                     # noqa: E402
import configuration                # noqa: E402

CELL   = "aqs_inv_1"
CORNER = "tt_025C_1v80"
SHARES = [index / 10 for index in range(11)]


def shares_times(times, values, low, high):
    """Time at which a rising edge first reaches each share of low to high."""
    start = balance.crossing(times, values, low, "rise", balance.EDGE_START_S, "the rising output")
    found = []
    for share in SHARES:
        level = low + share * (high - low)
        found.append(start if share == 0 else balance.crossing(times, values, level, "rise", start, "the rising output"))
    for index in range(1, len(found)):
        if not found[index] > found[index - 1]:
            raise benchlib.BenchError(f"the rising output reaches share {SHARES[index]} no later than the share before")
    return [time - found[0] for time in found]


def measure(config_path, netlist, directory):
    config = configuration.read(config_path)
    corner = configuration.corner(config, CORNER)
    stated = configuration.levels(config, CELL, "A", corner.vdd)

    directory = Path(directory)
    header = configuration.prepare(directory, config, corner)
    environment = benchlib.Environment(directory=directory, header=header.resolve(), netlist=Path(netlist).resolve(),
                                       vdd=corner.vdd, temp=corner.temp, corner=corner.name, process=corner.process)

    ports = benchlib.subckt_ports(environment.netlist.read_text(), CELL)
    deck = balance.build_deck(CELL, ports, environment, [environment.netlist], waves="waves.txt")
    output = benchlib.run_deck(deck, "waveform", directory)
    benchlib.check_reached(output, "sim_end", balance.WINDOW_S, "waveform")
    columns = list(zip(*benchlib.read_columns(directory / "waves.txt", 1 + len(balance.WAVES))))
    rising = columns[1 + balance.WAVES.index("v(out_rise)")]
    return shares_times(list(columns[0]), list(rising), stated.low, stated.high)


def toml_line(times):
    points = ", ".join(f"[{time * 1e9:.4f}, {share:g}]" for time, share in zip(times, SHARES))
    return f"waveform = [{points}]"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="driver waveform from the rising output of aqs_inv_1")
    parser.add_argument("config")
    parser.add_argument("netlist")
    parser.add_argument("--dir", default="build/char/waveform")
    options = parser.parse_args(arguments)
    try:
        times = measure(options.config, options.netlist, options.dir)
    except (benchlib.BenchError, configuration.ConfigurationError) as error:
        print(f"waveform: {error}", file=sys.stderr)
        return 1
    print(toml_line(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
