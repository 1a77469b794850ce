"""Verilog models of the Boost masters with specify delays and timing checks read from the typical Liberty file."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ibel.char.characterise import MASTERS
from ibel.circuits import ROOT

COMMAND = "python3 -m ibel.char.verilog"
TYPICAL = ROOT / "lib" / "ibel_boost_typ_1p20V_25C.lib"


class LibertyError(ValueError):
    pass


# LIBERTY READER
# Enough of the format for the files that ibel.char.liberty writes.
@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name} has {len(found)} {kind} groups{f' named {name}' if name else ''}")
        return found[0]


TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([^\s(){};:,"]+)|(.))', re.DOTALL)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            break
        at = match.end()
        if match.group(1) is not None:
            yield "string", match.group(1)
        elif match.group(2) is not None:
            yield "word", match.group(2)
        elif match.group(3):
            yield "mark", match.group(3)


def parse(text):
    stream = list(tokens(text))
    if not stream:
        raise LibertyError("the file is empty")
    position = 0

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the file ends inside a group")
        token = stream[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise LibertyError(f"expected {value or kind} at token {position}, found {token[1]!r}")
        position += 1
        return token

    def group(kind):
        take("mark", "(")
        words = []
        while stream[position][1] != ")" or stream[position][0] != "mark":
            token = take()
            if token[1] != ",":
                words.append(token[1])
        take("mark", ")")
        if position < len(stream) and stream[position] == ("mark", "{"):
            take("mark", "{")
            found = Group(kind, words[0] if words else "")
            while stream[position] != ("mark", "}"):
                name = take("word")[1]
                if stream[position] == ("mark", ":"):
                    take("mark", ":")
                    value = take()[1]
                    take("mark", ";")
                    found.attributes[name] = value
                else:
                    child = group(name)
                    if isinstance(child, Group):
                        found.groups.append(child)
                    else:
                        found.attributes[name] = child
            take("mark", "}")
            return found
        if position < len(stream) and stream[position] == ("mark", ";"):
            take("mark", ";")
        return words

    name = take("word")[1]
    if name != "library":
        raise LibertyError(f"the file starts with {name!r}, not library")
    return group("library")


def values(group):
    found = group.attributes.get("values")
    if not found:
        raise LibertyError(f"{group.kind} has no values")
    return [[float(value) for value in row.split(",")] for row in found]


def index(library, template, at):
    text = library.one("lu_table_template", template).attributes.get(f"index_{at}")
    if not text:
        raise LibertyError(f"template {template} has no index_{at}")
    return [float(value) for value in text[0].split(",")]


# CHOSEN ENTRIES
# The specify delays take the table entry at the rated clock edge (the last
# slew) and the second load, two gate inputs plus wire as in the study's chain.
SLEW_AT, LOAD_AT = -1, 1


def delays(library, cell, pin):
    timing = [group for group in library.one("cell", cell).one("pin", pin).all("timing")
              if group.attributes.get("timing_type") == "falling_edge"]
    if len(timing) != 1:
        raise LibertyError(f"{cell}/{pin} has {len(timing)} falling_edge arcs")
    return tuple(values(timing[0].one(kind))[SLEW_AT][LOAD_AT] for kind in ("cell_rise", "cell_fall"))


def constraint(library, cell, pin, kind):
    found = []
    for group in library.one("cell", cell).one("pin", pin).all("timing"):
        if group.attributes.get("timing_type") == f"{kind}_falling":
            found += [values(group.one(edge))[0][0] for edge in ("rise_constraint", "fall_constraint")]
    if not found:
        raise LibertyError(f"{cell}/{pin} has no {kind}_falling")
    return max(found)


def model(library, cell, source):
    rise, fall = delays(library, cell, "Y")
    rise_n, fall_n = delays(library, cell, "Y_N")
    checks = {pin: (constraint(library, cell, pin, "setup"), constraint(library, cell, pin, "hold")) for pin in ("A", "A_N")}
    lines = [
        "// Boost Logic inverter that stores Y = !A at the falling edge of PHI.",
        f"// Generated by {COMMAND} from {source}; do not edit.",
        "`timescale 1ns/1ps",
        f"module {cell} (Y, Y_N, A, A_N, PHI, PHIB);",
        "  output Y, Y_N;",
        "  input A, A_N, PHI, PHIB;",
        "",
        "  reg state;",
        "  reg notifier;",
        "",
        "  // A pair that is not complementary gives an unknown result",
        "  always @(negedge PHI)",
        "    state <= (A ^ A_N) ? !A : 1'bx;",
        "",
        "  always @(notifier)",
        "    state <= 1'bx;",
        "",
        "  assign Y = state;",
        "  assign Y_N = !state;",
        "",
        "  specify",
        f"    (negedge PHI => (Y +: !A)) = ({rise:g}, {fall:g});",
        f"    (negedge PHI => (Y_N +: A)) = ({rise_n:g}, {fall_n:g});",
    ]
    lines += [f"    $setuphold(negedge PHI, {pin}, {setup:g}, {hold:g}, notifier);" for pin, (setup, hold) in checks.items()]
    return "\n".join(lines + ["  endspecify", "endmodule", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--lib", default=str(TYPICAL))
    parser.add_argument("--out", default=str(ROOT / "cells"), help="folder that holds one folder per cell")
    args = parser.parse_args(argv)
    path = Path(args.lib)
    try:
        library = parse(path.read_text())
        texts = {cell: model(library, cell, path.name) for cell in MASTERS}
    except (OSError, LibertyError, ValueError) as error:
        parser.exit(1, f"error: {error}\n")
    for cell, text in texts.items():
        folder = Path(args.out) / cell
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
