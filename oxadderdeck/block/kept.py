# ----------------------------------------------------------------------
# kept.py  every oxa instance of the netlist is in the block
# ----------------------------------------------------------------------

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

# OpenROAD runs this file as a script with its own folder on the path, so the package root is
# added to reach the shared reader.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from oxadderdeck.block.placement import ERROR, FAIL, PASS, BlockError, design_arguments, read_design, say

PREFIX = "oxa_"

DECLARATIONS = {"input", "output", "inout", "wire", "supply0", "supply1"}
KEYWORDS     = DECLARATIONS | {
    "module", "endmodule", "assign", "reg", "logic", "integer", "real", "time", "genvar",
    "parameter", "localparam", "defparam", "always", "initial", "begin", "end", "generate",
    "endgenerate", "function", "endfunction", "task", "endtask", "specify", "endspecify",
    "primitive", "endprimitive", "if", "else", "case", "endcase", "for", "while", "tri",
}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<directive>`(?:timescale|default_nettype)\b[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|\d+)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.S | re.X)

Token    = namedtuple("Token", "kind text line")
Instance = namedtuple("Instance", "name cell line")


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

def tokens_of(text, path):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise BlockError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            tokens.append(Token(kind, value[1:], line))
        elif kind in ("name", "number", "symbol"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Netlist:
    """Flat structural Verilog: declarations, assignments and cell instances, nothing else."""

    def __init__(self, tokens, path):
        self.tokens   = tokens
        self.path     = path
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)

    def fail(self, expected):
        token = self.peek()
        raise BlockError(f"{self.path}:{token.line}: expected {expected}, found {token.text!r}")

    def at(self, text):
        token = self.peek()
        return token.kind in ("name", "symbol") and token.text == text

    def take(self, text=None, kind=None):
        token = self.peek()
        if (text is not None and not self.at(text)) or (kind is not None and token.kind != kind):
            self.fail(repr(text) if text else kind)
        self.position += 1
        return token

    def accept(self, text):
        if self.at(text):
            self.position += 1
            return True
        return False

    def identifier(self):
        token = self.peek()
        if token.kind == "escaped" or (token.kind == "name" and token.text not in KEYWORDS):
            self.position += 1
            return token
        self.fail("an identifier")

    def bit_range(self):
        self.take("[")
        self.take(kind="number")
        self.take(":")
        self.take(kind="number")
        self.take("]")

    def expression(self):
        if self.accept("{"):
            self.expression()
            while self.accept(","):
                self.expression()
            self.take("}")
        elif self.peek().kind == "number":
            self.position += 1
        else:
            self.identifier()
            if self.accept("["):
                self.take(kind="number")
                if self.accept(":"):
                    self.take(kind="number")
                self.take("]")

    # module
    def module(self):
        self.take("module")
        self.identifier()
        if self.accept("("):
            if not self.accept(")"):
                self.header_port()
                while self.accept(","):
                    self.header_port()
                self.take(")")
        self.take(";")

        instances = []
        while not self.accept("endmodule"):
            if any(self.at(keyword) for keyword in DECLARATIONS):
                self.declaration()
            elif self.at("assign"):
                self.assignment()
            else:
                instances.extend(self.instances())
        return instances

    def header_port(self):
        if self.accept("input") or self.accept("output") or self.accept("inout"):
            self.accept("wire")
            if self.at("["):
                self.bit_range()
        self.identifier()

    def declaration(self):
        keyword = self.take(kind="name").text
        if keyword in ("input", "output", "inout"):
            self.accept("wire")
        if self.at("["):
            self.bit_range()
        self.identifier()
        while self.accept(","):
            self.identifier()
        self.take(";")

    def assignment(self):
        self.take("assign")
        self.expression()
        self.take("=")
        self.expression()
        while self.accept(","):
            self.expression()
            self.take("=")
            self.expression()
        self.take(";")

    def instances(self):
        cell  = self.identifier().text
        found = []
        while True:
            token = self.identifier()
            found.append(Instance(token.text, cell, token.line))
            self.take("(")
            self.connections()
            self.take(")")
            if not self.accept(","):
                break
        self.take(";")
        return found

    def connections(self):
        if self.at(")"):
            return
        if self.at("."):
            while True:
                self.take(".")
                self.identifier()
                self.take("(")
                if not self.at(")"):
                    self.expression()
                self.take(")")
                if not self.accept(","):
                    return
        self.expression()
        while self.accept(","):
            self.expression()


def read_netlist(path):
    """Cell instances of the one module of a structural Verilog file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlockError(f"netlist not found: {path}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise BlockError(f"netlist unreadable: {path}: {problem}") from None

    netlist = Netlist(tokens_of(text, path), path)
    modules = []
    while netlist.peek().kind != "end":
        modules.append(netlist.module())
    if len(modules) != 1:
        raise BlockError(f"{path}: {len(modules)} modules, a flat netlist has exactly one")

    instances, seen = modules[0], set()
    for instance in instances:
        if instance.name in seen:
            raise BlockError(f"{path}:{instance.line}: instance {instance.name} given twice")
        seen.add(instance.name)
    return instances


# ----------------------------------------------------------------------
# check
# ----------------------------------------------------------------------

def find_instance(block, name):
    # OpenROAD's Verilog reader keeps a backslash before each bracket and slash of an escaped
    # name, so u_bit[1] in the netlist is u_bit\[1\] in the block.
    for candidate in (name, re.sub(r"([\[\]/])", r"\\\1", name)):
        instance = block.findInst(candidate)
        if instance is not None:
            return instance
    return None


def check_kept(instances, block, path):
    """Number of oxa instances in the netlist and a line for each one lost or changed."""
    wanted = [instance for instance in instances if instance.cell.startswith(PREFIX)]
    if not wanted:
        raise BlockError(f"{path}: no instance of an {PREFIX} cell")

    failures = []
    for instance in wanted:
        placed = find_instance(block, instance.name)
        if placed is None:
            failures.append(f"{instance.name} {instance.cell} (line {instance.line}) missing from the block")
        elif placed.getMaster().getName() != instance.cell:
            failures.append(f"{instance.name} is {placed.getMaster().getName()} in the block, "
                            f"{instance.cell} in the netlist (line {instance.line})")
    return len(wanted), failures


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kept.py",
                                     description="every oxa instance of the netlist in the block, same master")
    parser.add_argument("--netlist", required=True, help="structural Verilog of the block")
    design_arguments(parser)
    args = parser.parse_args(argv)

    try:
        instances = read_netlist(args.netlist)
        loaded    = read_design(args.odb, args.def_path, args.lef)
        checked, failures = check_kept(instances, loaded.block, args.netlist)
    except BlockError as problem:
        say("kept", f"ERROR {problem}")
        return ERROR
    except Exception as problem:
        say("kept", f"ERROR {type(problem).__name__}: {problem}")
        return ERROR

    for failure in failures:
        say("kept", f"FAIL {failure}")
    if failures:
        say("kept", f"FAIL {len(failures)} of {checked} oxa instances of the netlist lost or changed")
        return FAIL
    say("kept", f"PASS {checked} oxa instances of the netlist in the block with their masters")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
