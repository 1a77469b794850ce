"""Clock coupling of the inverter's outputs and feet in both extracted masters: python3 -m ibel.layout.coupling."""

import argparse
import re
import sys
from pathlib import Path

MASTERS = ("boost_inv_1", "boost_inv_1_r")
CLOCKS = ("PHI", "PHIB")
OUTPUTS = ("Y", "Y_N")
FEET = ("foot0", "foot1")

# Y and Y_N may differ by this fraction of the larger coupling to one clock,
# and so may one foot's coupling to one clock between the two masters.
BALANCE = 0.20

CAPACITOR = re.compile(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class CouplingError(RuntimeError):
    pass


def parse(text, name):
    """Wiring capacitance between each pair of nets of one extracted subcircuit, in F."""
    inside, ended, pairs = False, False, {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            ended = True
            break
        elif inside and line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise CouplingError(f"{name}: line {number} is not a capacitor: {line.strip()}")
            first, second, value = match.groups()
            try:
                farads = float(value)
            except ValueError:
                raise CouplingError(f"{name}: line {number} has no value: {line.strip()}") from None
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + farads
    if not inside:
        raise CouplingError(f"no subcircuit {name}")
    if not ended:
        raise CouplingError(f"{name}: no .ends")
    return pairs


def coupling(pairs, net, clock, master):
    key = frozenset((net, clock))
    if key not in pairs:
        raise CouplingError(f"{master}: no capacitance between {net} and {clock}")
    return pairs[key]


def table(netlists):
    """Coupling of every output and foot to each clock, by master, in F."""
    found = {}
    for master in MASTERS:
        if master not in netlists:
            raise CouplingError(f"no extracted netlist of {master}")
        pairs = parse(netlists[master], master)
        found[master] = {(net, clock): coupling(pairs, net, clock, master)
                         for net in OUTPUTS + FEET for clock in CLOCKS}
    return found


def mismatch(first, second):
    larger = max(first, second)
    return abs(first - second) / larger if larger > 0 else 0.0


def judge(found, balance=BALANCE):
    """Each comparison as (what, first, second, mismatch, passed)."""
    rows = []
    for master in MASTERS:
        for clock in CLOCKS:
            first, second = found[master][("Y", clock)], found[master][("Y_N", clock)]
            rows.append((f"{master}: Y and Y_N to {clock}", first, second))
    for net in FEET:
        for clock in CLOCKS:
            first, second = (found[master][(net, clock)] for master in MASTERS)
            rows.append((f"{net} to {clock} in {MASTERS[0]} and {MASTERS[1]}", first, second))
    return [(what, first, second, mismatch(first, second), mismatch(first, second) <= balance)
            for what, first, second in rows]


def report(found, verdicts):
    lines = ["coupling to the clocks in fF", f"{'net':8}" + "".join(f"{master + ' ' + clock:>22}"
                                                                  for master in MASTERS for clock in CLOCKS)]
    for net in OUTPUTS + FEET:
        lines.append(f"{net:8}" + "".join(f"{1e15 * found[master][(net, clock)]:22.3f}"
                                          for master in MASTERS for clock in CLOCKS))
    lines.append(f"balance: each pair within {BALANCE:.0%} of the larger")
    for what, first, second, fraction, passed in verdicts:
        lines.append(f"{'pass' if passed else 'FAIL'}  {what}: {1e15 * first:.3f} and {1e15 * second:.3f} fF, "
                     f"{fraction:.1%} apart")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibel.layout.coupling", description=__doc__)
    parser.add_argument("--netlists", default="build/extracted", help="folder of signoff's extracted netlists")
    parser.add_argument("--out", default="build/coupling/report.txt")
    args = parser.parse_args(argv)
    try:
        netlists = {}
        for master in MASTERS:
            path = Path(args.netlists) / f"{master}.spice"
            if not path.is_file():
                raise CouplingError(f"no extracted netlist {path}; run signoff extract first")
            netlists[master] = path.read_text()
        found = table(netlists)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    verdicts = judge(found)
    text = report(found, verdicts)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    print(text)
    failed = sum(1 for verdict in verdicts if not verdict[4])
    print(f"coupling: {'FAIL' if failed else 'PASS'}, {len(verdicts) - failed} of {len(verdicts)} balanced")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
