#------------------------------------------------------------------------------
# liberty.py           Liberty writer for the characterised cells
#------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

LIBRARY     = "aqs"
MOST_POINTS = 12

# pg pins in DC mode: voltage as a share of VDD and Liberty type
PG_PINS = [("VPWR",  1, "primary_power"),
           ("VGND",  0, "primary_ground"),
           ("VPB",   1, "nwell"),
           ("VNB",   0, "pwell"),
           ("ACLKP", 1, "primary_power"),
           ("ACLKN", 0, "primary_ground")]
ENERGY_PINS = ["ACLKP", "ACLKN", "VPWR", "VPB"]
STATES      = {"A": "A", "!A": "!A"}


class LibertyError(ValueError):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def lef_area(path, cell):
    text = Path(path).read_text()
    macro = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.S)
    size = macro and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1))
    if not size:
        raise LibertyError(f"{path} gives no SIZE for {cell}")
    return float(size.group(1)) * float(size.group(2))


def read_result(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    needed = ["cell", "corner", "process", "vdd", "temp", "thresholds", "index", "tables",
              "energy", "capacitance", "leakage"]
    missing = [key for key in needed if key not in result]
    if missing:
        raise LibertyError(f"{path} lacks {', '.join(missing)}")
    return result


#------------------------------------------------------------------------------
# Writing
#------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, values, scale, indent):
    count = sum(len(line) for line in values)
    if count > MOST_POINTS:
        raise LibertyError(f"{kind} holds {count} points, more than {MOST_POINTS}")
    if len({len(line) for line in values}) != 1:
        raise LibertyError(f"{kind} has rows of unequal length")
    pad = " " * indent
    rows = [row([value * scale for value in line]) for line in values]
    body = f", \\\n{pad}        ".join(rows)
    return [f"{pad}{kind} ({template}) {{",
            f"{pad}  values ({body});",
            f"{pad}}}"]


def templates(result):
    name = result["cell"]
    slews = row([value * 1e9 for value in result["index"]["slew"]])
    loads = row([value * 1e12 for value in result["index"]["load"]])
    lines = []
    for kind, template in (("lu_table_template", f"delay_{name}"), ("power_lut_template", f"energy_{name}")):
        lines += [f"  {kind} ({template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({slews});",
                  f"    index_2 ({loads});",
                  "  }"]
    return lines


def cell_group(result, area):
    name = result["cell"]
    delay, energy = f"delay_{name}", f"energy_{name}"
    leakage = {state: sum(result["leakage"][state].get(pin, 0.0) for pin in ENERGY_PINS) for state in STATES}
    capacitance = result["capacitance"]
    most_load = max(result["index"]["load"])

    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage) * 1e9)};"]
    for state, when in STATES.items():
        for pin in ENERGY_PINS:
            lines += ["    leakage_power () {",
                      f'      when : "{when}";',
                      f"      related_pg_pin : {pin};",
                      f"      value : {number(result['leakage'][state].get(pin, 0.0) * 1e9)};",
                      "    }"]
    for pin, _, kind in PG_PINS:
        lines += [f"    pg_pin ({pin}) {{",
                  f"      voltage_name : {pin};",
                  f"      pg_type : {kind};",
                  "    }"]

    lines += ["    pin (A) {",
              "      direction : input;",
              "      related_power_pin : VPWR;",
              "      related_ground_pin : VGND;",
              f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2 * 1e12)};",
              f"      rise_capacitance : {number(capacitance['rise'] * 1e12)};",
              f"      fall_capacitance : {number(capacitance['fall'] * 1e12)};",
              "    }",
              "    pin (Y) {",
              "      direction : output;",
              '      function : "!A";',
              "      related_power_pin : ACLKP;",
              "      related_ground_pin : ACLKN;",
              f"      max_capacitance : {number(most_load * 1e12)};",
              "      timing () {",
              '        related_pin : "A";',
              "        timing_sense : negative_unate;",
              "        timing_type : combinational;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(kind, delay, result["tables"][kind], 1e9, 8)
    lines.append("      }")
    for pin in ENERGY_PINS:
        lines += ["      internal_power () {",
                  '        related_pin : "A";',
                  f"        related_pg_pin : {pin};"]
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_power", energy, result["energy"][pin][edge], 1e12, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def library(results, areas):
    if not results:
        raise LibertyError("no characterised cell to write")
    first = results[0]
    corner, vdd, temp = first["corner"], first["vdd"], first["temp"]
    for result in results[1:]:
        if (result["corner"], result["vdd"], result["temp"]) != (corner, vdd, temp):
            raise LibertyError(f"{result['cell']} is characterised at {result['corner']}, not {corner}")
    percent = first["thresholds"]
    for result in results[1:]:
        if result["thresholds"] != percent:
            raise LibertyError(f"{result['cell']} has other thresholds than {first['cell']}")

    name = f"{LIBRARY}_{corner}"
    lines = ["/*",
             f" * {name}.lib: DC-mode Liberty of the AqsCMOS library, ACLKP at VDD and ACLKN at 0 V.",
             " * Generated by char/liberty.py from char/characterise.py runs on the netlists that",
             " * signoff extract writes; rebuilt by make, never edited by hand.",
             " *",
             " * Input thresholds are shares of the input's stated swing L to H, and output thresholds",
             " * shares of VDD for the delay and of the output's own swing for the slew, as the arcs",
             " * check of signoff reads them. Both delay thresholds lie at the middle of the stated",
             " * swing. The input edge is the driver waveform of signoff/aqs.toml.",
             " * ACLKN sits at 0 V in DC mode, so its energy and leakage entries are zero.",
             " */",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  leakage_power_unit : "1nW";',
             '  pulling_resistance_unit : "1kohm";',
             "  capacitive_load_unit (1, pf);",
             f"  nom_process : 1;",
             f"  nom_voltage : {number(vdd)};",
             f"  nom_temperature : {number(temp)};",
             f"  operating_conditions ({corner}) {{",
             "    process : 1;",
             f"    voltage : {number(vdd)};",
             f"    temperature : {number(temp)};",
             "  }",
             f"  default_operating_conditions : {corner};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {number(percent['input'])};",
                  f"  output_threshold_pct_{edge} : {number(percent['output'])};",
                  f"  slew_lower_threshold_pct_{edge} : {number(percent['slew_lower'])};",
                  f"  slew_upper_threshold_pct_{edge} : {number(percent['slew_upper'])};"]
    lines.append("  slew_derate_from_library : 1;")
    lines += [f"  voltage_map ({pin}, {number(share * vdd)});" for pin, share, _ in PG_PINS]
    for result in results:
        lines += templates(result)
    for result in results:
        lines += cell_group(result, areas[result["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the Liberty of one corner")
    parser.add_argument("results", nargs="+", help="characterisation results (JSON) of one corner")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(arguments)
    try:
        results = [read_result(path) for path in options.results]
        areas = {result["cell"]: lef_area(options.lef.replace("{cell}", result["cell"]), result["cell"])
                 for result in results}
        text = library(results, areas)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
