#------------------------------------------------------------------------------
# verilog.py           Verilog models with specify delays from Liberty
#------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# reference point: the first input slew of the tables and this many loads of
# the cell's own input
LOADS = 4

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


#------------------------------------------------------------------------------
# Liberty reading
#------------------------------------------------------------------------------

@dataclass
class Group:
    kind:       str
    names:      list
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has {len(found)} {kind} groups"
                               + (f" named {name}" if name else ""))
        return found[0]


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty at character {position}: {text[position:position + 30]!r}")
            break
        position = match.end()
        comment, string, punctuation, _, word = match.groups()
        if string is not None:
            found.append(("word", string[1:-1]))
        elif punctuation is not None:
            found.append((punctuation, punctuation))
        elif word is not None:
            found.append(("word", word))
    return found


def parse(text):
    """The library group of a Liberty text."""
    stream = tokens(text)
    position = 0

    def peek():
        return stream[position][0] if position < len(stream) else "the end"

    def expect(kind):
        nonlocal position
        if peek() != kind:
            seen = stream[position][1] if position < len(stream) else "the end"
            raise LibertyError(f"Liberty expects '{kind}' and finds {seen!r}")
        position += 1
        return stream[position - 1][1]

    def arguments():
        values = []
        expect("(")
        while peek() not in (")", "the end"):
            values.append(expect("word"))
            if peek() == ",":
                expect(",")
        expect(")")
        return values

    def group_body(group):
        expect("{")
        while peek() not in ("}", "the end"):
            name = expect("word")
            if peek() == ":":
                expect(":")
                group.attributes[name] = expect("word")
                expect(";")
            elif peek() == "(":
                values = arguments()
                if peek() == "{":
                    child = Group(name, values)
                    group_body(child)
                    group.groups.append(child)
                else:
                    expect(";")
                    group.complex.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"Liberty statement {name!r} has neither ':' nor '('")
        expect("}")

    kind = expect("word")
    if kind != "library":
        raise LibertyError(f"Liberty starts with {kind!r}, not library")
    top = Group(kind, arguments())
    group_body(top)
    if position != len(stream):
        raise LibertyError("Liberty has text after its library group")
    return top


def numbers(text):
    try:
        return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]
    except ValueError:
        raise LibertyError(f"'{text}' is not a list of numbers") from None


def lookup(library, group):
    """(slews, loads, values) of a delay table, in the library's units."""
    template = library.one("lu_table_template", group.names[0])
    variables = [template.attributes.get(f"variable_{at}") for at in (1, 2)]
    if variables != ["input_net_transition", "total_output_net_capacitance"]:
        raise LibertyError(f"template {group.names[0]} is over {variables}, not slew and load")
    index = [numbers((group.complex.get(f"index_{at}") or template.complex[f"index_{at}"])[0][0]) for at in (1, 2)]
    rows = [numbers(text) for text in group.complex["values"][0]]
    if [len(rows)] + sorted({len(line) for line in rows}) != [len(index[0]), len(index[1])]:
        raise LibertyError(f"{group.kind} of {len(rows)} rows does not fit its index")
    return index[0], index[1], rows


def interpolate(slews, loads, rows, slew, load):
    def between(axis, point):
        low = max(0, min(len(axis) - 2, sum(value <= point for value in axis) - 1))
        return low, (point - axis[low]) / (axis[low + 1] - axis[low])

    row, row_share = between(slews, slew)
    column, column_share = between(loads, load)
    upper = [rows[row][at] + row_share * (rows[row + 1][at] - rows[row][at]) for at in (column, column + 1)]
    return upper[0] + column_share * (upper[1] - upper[0])


#------------------------------------------------------------------------------
# Delays
#------------------------------------------------------------------------------

def reference_delays(library, cell, pin, related):
    """{rise, fall} delay (library time unit) of one arc at the reference point."""
    group = library.one("cell", cell)
    inputs = group.one("pin", related)
    capacitance = max(float(inputs.attributes.get(key, 0)) for key in ("capacitance", "rise_capacitance", "fall_capacitance"))
    if not capacitance > 0:
        raise LibertyError(f"{cell} {related} has no capacitance")
    timing = [entry for entry in group.one("pin", pin).all("timing") if entry.attributes.get("related_pin") == related]
    if len(timing) != 1:
        raise LibertyError(f"{cell} has {len(timing)} arcs from {related} to {pin}")
    delays = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = lookup(library, timing[0].one(f"cell_{edge}"))
        delays[edge] = interpolate(slews, loads, rows, slews[0], LOADS * capacitance)
    return delays


def worst(delays_by_corner):
    """The slowest rise and the slowest fall over the corners."""
    if not delays_by_corner:
        raise LibertyError("no corner to take delays from")
    return {edge: max(delays[edge] for delays in delays_by_corner.values()) for edge in ("rise", "fall")}


#------------------------------------------------------------------------------
# Verilog
#------------------------------------------------------------------------------

OPERATORS = {"!": "~", "*": "&", "&": "&", "+": "|", "|": "|", "^": "^"}


def expression(function):
    """A Liberty function as a Verilog expression."""
    if not re.fullmatch(r"[\w\s!*&+|^()]+", function):
        raise LibertyError(f"function '{function}' has an operator that is not translated")
    spaced = re.sub(r"(?<=[\w)])\s+(?=[\w(!])", " & ", function.strip())
    return "".join(OPERATORS.get(character, character) for character in spaced)


def model(library, cell, delays, sources):
    """Text of the cell's Verilog model."""
    group = library.one("cell", cell)
    pins = {pin.names[0]: pin for pin in group.all("pin")}
    outputs = sorted(name for name, pin in pins.items() if pin.attributes.get("direction") == "output")
    inputs = sorted(name for name, pin in pins.items() if pin.attributes.get("direction") == "input")
    supplies = sorted(pin.names[0] for pin in group.all("pg_pin"))
    if len(outputs) != 1 or not inputs:
        raise LibertyError(f"{cell} needs one output and an input, not {outputs} and {inputs}")
    output = outputs[0]
    function = pins[output].attributes.get("function")
    if not function:
        raise LibertyError(f"{cell} {output} has no function")
    ports = outputs + inputs + supplies
    width = max(len(name) for name in ("output", "input", "inout"))
    lines = ["//" + "-" * 78,
             f"// {cell + '.v':<20} Model of {cell} with Liberty delays",
             "//" + "-" * 78,
             "",
             f"// Generated by char/verilog.py from {', '.join(sources)}; rebuilt by make.",
             f"// Each delay is the slowest corner's at the first input slew and {LOADS} loads",
             "// of the cell's own input.",
             "",
             "`timescale 1ns / 1ps",
             "",
             "`celldefine",
             f"module {cell} ({', '.join(ports)});",
             *[f"  {'output':<{width}} {name};" for name in outputs],
             *[f"  {'input':<{width}} {name};" for name in inputs],
             *[f"  {'inout':<{width}} {name};" for name in supplies],
             "",
             f"  assign {output} = {expression(function)};",
             "",
             "  specify"]
    for related, edges in delays.items():
        lines.append(f"    ({related} => {output}) = ({edges['rise']:.3f}, {edges['fall']:.3f});")
    lines += ["  endspecify",
              "endmodule",
              "`endcelldefine",
              ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="put Liberty delays into a cell's Verilog model")
    parser.add_argument("cell")
    parser.add_argument("libs", nargs="+")
    parser.add_argument("--verilog", default="cells/{cell}.v")
    options = parser.parse_args(arguments)
    path = Path(options.verilog.replace("{cell}", options.cell))
    try:
        libraries, by_corner = {}, {}
        for lib in options.libs:
            library = parse(Path(lib).read_text())
            if library.attributes.get("time_unit") != "1ns":
                raise LibertyError(f"{lib} has time_unit {library.attributes.get('time_unit')}, not 1ns")
            libraries[lib] = library
            by_corner[lib] = reference_delays(library, options.cell, "Y", "A")
        first = libraries[options.libs[0]]
        text = model(first, options.cell, {"A": worst(by_corner)}, [Path(lib).name for lib in options.libs])
    except (OSError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
