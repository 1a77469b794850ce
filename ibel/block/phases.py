"""Clock pins of every Boost instance in a structural netlist against its master: python3 -m ibel.block.phases."""

import argparse
import re
import sys
from pathlib import Path

# A master with both pins is clocked. NAME has PHI on the block's phi net and
# NAME_r has it on phib.
CLOCK_PINS = ("PHI", "PHIB")
SWAPPED_SUFFIX = "_r"

DECLARATION = re.compile(r"^(input|output|inout|wire|tri|supply0|supply1|assign)\b")
INSTANCE = re.compile(r"^([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*|\\\S+)\s*\((.*)\)$", re.S)
NAMED = re.compile(r"^\.([A-Za-z_][\w$]*)\s*\((.*)\)$", re.S)
MODULE = re.compile(r"\bmodule\s+([A-Za-z_][\w$]*)\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", re.S)


class NetlistError(RuntimeError):
    pass


# LEF
def clocked_masters(paths):
    """Names of the masters whose LEF has both clock pins, and of all masters read."""
    every, clocked = set(), set()
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            every.add(name)
            pins = set(re.findall(r"^\s*PIN\s+(\S+)", body, re.M))
            if set(CLOCK_PINS) <= pins:
                clocked.add(name)
    if not every:
        raise NetlistError(f"no MACRO in {', '.join(map(str, paths))}")
    return clocked, every


# VERILOG
def split_top_level(text):
    """Pieces of text separated by commas outside parentheses."""
    pieces, depth, current = [], 0, []
    for character in text:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced parentheses in: {text.strip()}")
        if character == "," and depth == 0:
            pieces.append("".join(current))
            current = []
        else:
            current.append(character)
    if depth:
        raise NetlistError(f"unbalanced parentheses in: {text.strip()}")
    pieces.append("".join(current))
    return [piece.strip() for piece in pieces]


def instances(text, top=None):
    """(master, instance, {pin: net}) for every instance of the top module."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = MODULE.findall(text)
    if not modules or len(modules) != len(re.findall(r"\bmodule\b", text)):
        raise NetlistError("no complete module (module ... endmodule)")
    if re.sub(MODULE, "", text).strip():
        raise NetlistError("text outside a module")
    by_name = {name: body for name, _, body in modules}
    if top is None and len(by_name) > 1:
        raise NetlistError(f"several modules ({', '.join(sorted(by_name))}): name the top one")
    name = top or modules[0][0]
    if name not in by_name:
        raise NetlistError(f"no module {name}")

    found = []
    statements = by_name[name].split(";")
    if statements[-1].strip():
        raise NetlistError(f"statement without ';' in {name}: {statements[-1].strip()}")
    for statement in (one.strip() for one in statements[:-1]):
        if not statement or DECLARATION.match(statement):
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"not an instance or declaration: {statement}")
        master, instance, body = match.groups()
        pins = {}
        for piece in split_top_level(body):
            if not piece:
                continue
            named = NAMED.match(piece)
            if not named:
                raise NetlistError(f"{instance}: connection by position ({piece}), name every pin")
            if named[1] in pins:
                raise NetlistError(f"{instance}: pin {named[1]} connected twice")
            pins[named[1]] = named[2].strip()
        found.append((master, instance, pins))
    return found


# CHECK
def problems(netlist, clocked, masters, phi="phi", phib="phib"):
    """One line for every clock pin off its master's net, and for unknown Boost masters."""
    lines, count = [], 0
    for master, instance, pins in netlist:
        if master not in masters:
            if master.startswith("boost_"):
                lines.append(f"{instance}: master {master} is in no LEF read")
            continue
        if master not in clocked:
            continue
        count += 1
        wanted = (phib, phi) if master.endswith(SWAPPED_SUFFIX) else (phi, phib)
        for pin, net in zip(CLOCK_PINS, wanted):
            actual = pins.get(pin) or "nothing"
            if actual != net:
                lines.append(f"{instance} ({master}): {pin} on {actual}, must be on {net}")
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--lef", nargs="+", required=True, type=Path, help="LEF files of every master")
    parser.add_argument("--top", help="top module, when the file holds several")
    parser.add_argument("--phi", default="phi")
    parser.add_argument("--phib", default="phib")
    args = parser.parse_args(argv)

    try:
        clocked, masters = clocked_masters(args.lef)
        try:
            text = args.netlist.read_text()
        except OSError as error:
            raise NetlistError(f"{args.netlist}: {error.strerror}") from None
        netlist = instances(text, args.top)
    except NetlistError as error:
        print(f"phase check: FAIL, {error}")
        return 1
    if not netlist:
        print(f"phase check: FAIL, {args.netlist} has no instance")
        return 1

    lines, count = problems(netlist, clocked, masters, args.phi, args.phib)
    for line in lines:
        print(f"phase check: {line}")
    if lines:
        print(f"phase check: FAIL, {args.netlist} has {len(lines)} clock pins wrong or masters unknown")
        return 1
    if not count:
        print(f"phase check: FAIL, {args.netlist} has no clocked instance")
        return 1
    print(f"phase check: pass, {count} clocked instances of {len(netlist)} on their masters' nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
