#------------------------------------------------------------------------------
# zero_rs_int.py       Set rs_int=0 on every pd2nw junction
#------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

PD2NW_MODEL = "sky130_fd_pr__diode_pd2nw_05v5"

WORD           = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{])+""")
SPACED_EQUALS  = re.compile(r"\s*=\s*")
INLINE_COMMENT = re.compile(r"(\s+\$(\s.*)?|\s*;.*)$")
ZERO           = re.compile(r"""^['"{]?\s*0*\.?0*(e[-+]?\d+)?[a-z]*\s*(\*[^}'"]*)?['"}]?$""", re.IGNORECASE)


class NetlistError(ValueError):
    pass


#------------------------------------------------------------------------------
# Cards
#------------------------------------------------------------------------------

def cards(lines):
    """Group physical lines into cards as (first index, last index)."""
    grouped = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not grouped:
                raise NetlistError(f"line {index + 1}: continuation '+' with no card before it")
            grouped[-1][1] = index
        elif stripped and not stripped.startswith("*"):
            grouped.append([index, index])
    return grouped


def card_words(lines, first, last):
    text = " ".join(INLINE_COMMENT.sub("", line.strip()).lstrip("+") for line in lines[first:last + 1])
    if text.count("{") != text.count("}") or text.count("'") % 2 or text.count('"') % 2:
        raise NetlistError(f"line {first + 1}: unbalanced brace or quote in '{text.strip()}'")
    return WORD.findall(SPACED_EQUALS.sub("=", text))


def is_zero(value):
    return bool(ZERO.match(value)) and any(character.isdigit() for character in value)


#------------------------------------------------------------------------------
# Rewrite
#------------------------------------------------------------------------------

def add_zero_rs_int(text):
    """Return the netlist with rs_int=0 added to each pd2nw instance, and their count.

    An instance that already sets rs_int to zero is kept as it is, so the
    rewrite can be applied twice. Any other rs_int is refused.
    """
    if "\x00" in text:
        raise NetlistError("netlist holds binary data")
    lines = text.splitlines(keepends=True)
    depth = 0
    subcircuits = 0
    count = 0
    appended = {}

    for first, last in cards(lines):
        words = card_words(lines, first, last)
        keyword = words[0].lower()

        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {first + 1}: .subckt without a name")
            depth += 1
            subcircuits += 1
            continue
        if keyword == ".ends":
            if depth == 0:
                raise NetlistError(f"line {first + 1}: .ends without .subckt")
            depth -= 1
            continue
        if keyword.startswith("."):
            continue

        positional = [word for word in words if "=" not in word and word.lower() != "params:"]
        if not any(word.lower() == PD2NW_MODEL for word in positional):
            continue
        if keyword[0] != "x":
            raise NetlistError(f"line {first + 1}: {words[0]} names {PD2NW_MODEL} but is not a subcircuit instance")
        if positional[-1].lower() != PD2NW_MODEL or len(positional) != 4:
            raise NetlistError(f"line {first + 1}: cannot read pd2nw instance '{' '.join(words)}' "
                               "(expected: name anode cathode model parameters)")

        parameters = {}
        for word in words[len(positional):]:
            if word.lower() == "params:":
                continue
            key, separator, value = word.partition("=")
            if not separator or not key or not value or "=" in value and value[0] not in "{'\"":
                raise NetlistError(f"line {first + 1}: garbled parameter '{word}' on {words[0]}")
            parameters[key.lower()] = value

        if "rs_int" in parameters:
            if not is_zero(parameters["rs_int"]):
                raise NetlistError(f"line {first + 1}: {words[0]} already sets rs_int={parameters['rs_int']}")
        else:
            appended[last] = True
        count += 1

    if depth != 0:
        raise NetlistError("a .subckt has no .ends")
    if subcircuits == 0:
        raise NetlistError("netlist holds no .subckt")
    if count == 0:
        raise NetlistError(f"netlist holds no {PD2NW_MODEL} instance")

    output = []
    for index, line in enumerate(lines):
        if index in appended:
            body = line.rstrip("\r\n")
            ending = line[len(body):]
            comment = INLINE_COMMENT.search(body)
            cut = comment.start() if comment else len(body)
            line = body[:cut].rstrip() + " rs_int=0" + body[cut:] + ending
        output.append(line)
    return "".join(output), count


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"Copy a netlist with rs_int=0 on every {PD2NW_MODEL}.")
    parser.add_argument("source", type=Path, help="netlist from signoff extract")
    parser.add_argument("target", type=Path, help="netlist to write")
    options = parser.parse_args(arguments)

    try:
        if options.source.resolve() == options.target.resolve():
            raise NetlistError("target is the source; write the copy elsewhere")
        if not options.source.is_file():
            raise NetlistError("no such file")
        try:
            text = options.source.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise NetlistError("not a text netlist") from None
        rewritten, count = add_zero_rs_int(text)
    except NetlistError as error:
        print(f"zero_rs_int: {options.source}: {error}", file=sys.stderr)
        return 1

    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(rewritten, encoding="utf-8")
    print(f"zero_rs_int: wrote {options.target}, rs_int 0 on {count} pd2nw instance(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
