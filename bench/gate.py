#------------------------------------------------------------------------------
# gate.py              Logic function and arcs of a cell
#------------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TOKEN     = re.compile(r"\s*(?:([A-Za-z_]\w*)|([~!&|^()]))")
OPERATORS = [("|", lambda left, right: left | right),
             ("^", lambda left, right: left ^ right),
             ("&", lambda left, right: left & right)]


# Verilog gate primitives, as expressions of their inputs
PRIMITIVES = {"buf":  lambda names: names[0],
              "not":  lambda names: f"~{names[0]}",
              "and":  lambda names: " & ".join(names),
              "or":   lambda names: " | ".join(names),
              "xor":  lambda names: " ^ ".join(names),
              "nand": lambda names: f"~({' & '.join(names)})",
              "nor":  lambda names: f"~({' | '.join(names)})",
              "xnor": lambda names: f"~({' ^ '.join(names)})"}


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Function:
    cell:       str
    output:     str
    inputs:     tuple
    expression: str

    def value(self, state):
        """Output (0 or 1) for a state {pin: 0 or 1} of every input."""
        missing = [pin for pin in self.inputs if pin not in state]
        if missing:
            raise GateError(f"{self.cell}: no level given for {', '.join(missing)}")
        return evaluate(parse(self.expression, self.inputs), state)


@dataclass(frozen=True)
class Arc:
    pin:      str
    side:     tuple
    positive: bool

    @property
    def name(self):
        """a_b0 for pin A with B low; a for a cell of one input."""
        return "_".join([self.pin.lower()] + [f"{pin.lower()}{level}" for pin, level in self.side])

    def output_rises_with(self):
        """The input edge that makes the output rise."""
        return "rise" if self.positive else "fall"


#------------------------------------------------------------------------------
# Expressions
#------------------------------------------------------------------------------

def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GateError(f"cannot read '{text[position:]}' in '{text}'")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def parse(text, inputs):
    """A tree of ('pin', name), ('not', tree) and (operator, left, right); Verilog precedence."""
    words = tokens(text)
    if not words:
        raise GateError("the expression is empty")
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take(expected=None):
        nonlocal position
        word = peek()
        if word is None or (expected and word != expected):
            raise GateError(f"'{text}': expected {expected or 'more'} at the end" if word is None
                            else f"'{text}': expected {expected}, found '{word}'")
        position += 1
        return word

    def unary():
        word = take()
        if word in ("~", "!"):
            return ("not", unary())
        if word == "(":
            tree = binary(0)
            take(")")
            return tree
        if word not in inputs:
            raise GateError(f"'{text}': '{word}' is not an input ({', '.join(inputs)})")
        return ("pin", word)

    def binary(level):
        if level == len(OPERATORS):
            return unary()
        symbol = OPERATORS[level][0]
        tree = binary(level + 1)
        while peek() == symbol:
            take()
            tree = (symbol, tree, binary(level + 1))
        return tree

    tree = binary(0)
    if position != len(words):
        raise GateError(f"'{text}': '{words[position]}' is left over")
    return tree


def evaluate(tree, state):
    kind = tree[0]
    if kind == "pin":
        return 1 if state[tree[1]] else 0
    if kind == "not":
        return 1 - evaluate(tree[1], state)
    combine = dict(OPERATORS)[kind]
    return combine(evaluate(tree[1], state), evaluate(tree[2], state))


#------------------------------------------------------------------------------
# Verilog model
#------------------------------------------------------------------------------

def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def read_function(cell, path=None):
    """The function of cell from the assign statement of its Verilog model."""
    path = Path(path) if path else ROOT / "cells" / f"{cell}.v"
    try:
        text = strip_comments(path.read_text())
    except OSError as error:
        raise GateError(f"cannot read the model of {cell}: {error}") from None

    module = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise GateError(f"{path} holds no module {cell}")
    ports = [port.strip() for port in module.group(1).split(",") if port.strip()]
    body = module.group(2)

    def declared(kind):
        names = []
        for match in re.finditer(rf"^\s*{kind}\s+([^;]+);", body, re.M):
            names += [name.strip() for name in match.group(1).split(",")]
        return names

    inputs, outputs = declared("input"), declared("output")
    if len(outputs) != 1:
        raise GateError(f"{path}: {cell} has {len(outputs)} outputs, the benches take one")
    if not inputs:
        raise GateError(f"{path}: {cell} has no input")
    for name in inputs + outputs:
        if name not in ports:
            raise GateError(f"{path}: {name} is declared but not in the port list of {cell}")

    assigns = re.findall(rf"^\s*assign\s+{re.escape(outputs[0])}\s*=\s*([^;]+);", body, re.M)
    for kind, terminals in re.findall(r"^\s*(\w+)\s*(?:\w+\s*)?\(([^;]*)\)\s*;", body, re.M):
        names = [name.strip() for name in terminals.split(",")]
        if kind in PRIMITIVES and names[0] == outputs[0]:
            assigns.append(PRIMITIVES[kind](names[1:]))
    if len(assigns) != 1:
        raise GateError(f"{path}: {cell} has {len(assigns)} assign statements or gates for {outputs[0]}")
    function = Function(cell, outputs[0], tuple(inputs), " ".join(assigns[0].split()))
    parse(function.expression, function.inputs)
    return function


#------------------------------------------------------------------------------
# States and arcs
#------------------------------------------------------------------------------

def states(function):
    """Every input state, as {pin: 0 or 1}, the first input changing slowest."""
    return [dict(zip(function.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(function.inputs))]


def state_name(state):
    return "".join(f"{pin.lower()}{level}" for pin, level in state.items())


def arcs(function):
    """One arc per input and per state of the other inputs in which that input sets the output."""
    found = []
    for pin in function.inputs:
        others = [other for other in function.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = function.value({**dict(side), pin: 0})
            high = function.value({**dict(side), pin: 1})
            if low != high:
                found.append(Arc(pin, side, positive=high > low))
    if not found:
        raise GateError(f"{function.cell}: no input changes the output of {function.expression}")
    return found
