# ----------------------------------------------------------------------
# logic.py  cell functions, side states and timing arcs
# ----------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from . import CharacteriseError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
OPERATORS = "!&*|+^()"


# ----------------------------------------------------------------------
# Liberty function expressions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Expression:
    operator: str           # "pin", "!", "&", "|", "^"
    operands: tuple = ()
    pin: str = ""

    def value(self, state):
        if self.operator == "pin":
            return state[self.pin]
        values = [operand.value(state) for operand in self.operands]
        if self.operator == "!":
            return 1 - values[0]
        if self.operator == "&":
            return int(all(values))
        if self.operator == "|":
            return int(any(values))
        return sum(values) % 2

    def pins(self):
        if self.operator == "pin":
            return {self.pin}
        return set().union(*(operand.pins() for operand in self.operands))

    def verilog(self):
        """Verilog with every binary operation in parentheses, grouped from the left."""
        if self.operator == "pin":
            return self.pin
        if self.operator == "!":
            return f"~{self.operands[0].verilog()}"
        text = self.operands[0].verilog()
        for operand in self.operands[1:]:
            text = f"({text} {self.operator} {operand.verilog()})"
        return text


def tokens(text, what="function"):
    if not isinstance(text, str):
        raise CharacteriseError(f"{what} {text!r} is not a string")
    found, position = [], 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char in OPERATORS:
            found.append(char)
            position += 1
        else:
            match = NAME.match(text, position)
            if not match:
                raise CharacteriseError(f"{what} {text!r}: character {char!r} at position {position} "
                                        f"not understood")
            found.append(match.group())
            position = match.end()
    if not found:
        raise CharacteriseError(f"{what} is empty")
    return found


def parse_function(text):
    """Liberty function: ! binds tightest, then ^, then & (or *), then | (or +)."""
    words = tokens(text)
    position = 0

    def fail(message):
        raise CharacteriseError(f"function {text!r}: {message}")

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def adjacent(token):
        if token == "!" or token == "(" or NAME.fullmatch(token):
            fail(f"no operator before {token!r} (an AND by juxtaposition is not accepted; "
                 f"write & or *)")

    def binary(operators, symbol, lower):
        operands = [lower()]
        while peek() in operators:
            take()
            operands.append(lower())
        return operands[0] if len(operands) == 1 else Expression(symbol, tuple(operands))

    def either():
        return binary(("|", "+"), "|", both)

    def both():
        return binary(("&", "*"), "&", exclusive)

    def exclusive():
        return binary(("^",), "^", unary)

    def unary():
        token = peek()
        if token == "!":
            take()
            return Expression("!", (unary(),))
        if token is None:
            fail("ends where an operand is expected")
        take()
        if token == "(":
            inner = either()
            closing = peek()
            if closing is None:
                fail("unclosed '('")
            if closing != ")":
                adjacent(closing)
                fail(f"expected ')' but found {closing!r}")
            take()
            return inner
        if not NAME.fullmatch(token):
            fail(f"unexpected {token!r} where an operand is expected")
        return Expression("pin", pin=token)

    expression = either()
    if peek() is not None:
        adjacent(peek())
        fail(f"unexpected {peek()!r}")
    return expression


# ----------------------------------------------------------------------
# arcs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    side: tuple             # ((name, value), ...) of the other inputs, in port order
    sense: str              # positive_unate or negative_unate

    @property
    def when(self):
        return when_text(self.side)

    @property
    def sdf_cond(self):
        return sdf_text(self.side)


def when_text(side):
    return "&".join(name if value else f"!{name}" for name, value in side)


def sdf_text(side):
    return "(" + " && ".join(f"{name} == 1'b{value}" for name, value in side) + ")"


def bits(inputs, state):
    return "".join(str(state[name]) for name in inputs)


def side_states(inputs, pin):
    others = [name for name in inputs if name != pin]
    for values in itertools.product((0, 1), repeat=len(others)):
        yield tuple(zip(others, values))


def arcs_of(inputs, functions):
    """Every input to output arc, one for each side state that lets the input through."""
    arcs = []
    for output, expression in functions.items():
        unknown = expression.pins() - set(inputs)
        if unknown:
            raise CharacteriseError(f"function of {output} names {sorted(unknown)}, which are no inputs")
    for pin in inputs:
        for side in side_states(inputs, pin):
            for output, expression in functions.items():
                low = expression.value({**dict(side), pin: 0})
                high = expression.value({**dict(side), pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    arcs.append(Arc(output, pin, side, sense))
    return arcs
