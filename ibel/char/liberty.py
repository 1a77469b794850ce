"""Liberty for each corner from the characteriser's results: each Boost gate a flip-flop on the falling edge of PHI."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ibel.char import corners as corner_table
from ibel.char.characterise import LATCHES, MASTERS
from ibel.char.waveform import INPUT, OUTPUT, SLEW
from ibel.circuits import ROOT

LIBRARY = "ibel_boost"
COMMAND = "python3 -m ibel.char.liberty"


class LibertyError(ValueError):
    pass


# LIBRARY UNITS
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


def number(value, scale):
    return f"{value / scale:.6g}"


def row(values, scale):
    return ", ".join(number(value, scale) for value in values)


def table(kind, rows, scale, indent):
    body = ", \\\n".join(f'{indent}  "{row(values, scale)}"' for values in rows)
    return [f"{indent}{kind} (boost_edge_load) {{", f"{indent}  values ( \\", f"{body} \\", f"{indent}  );", f"{indent}}}"]


def scalar(kind, value, scale, indent):
    return [f'{indent}{kind} (scalar) {{ values ("{number(value, scale)}"); }}']


def area(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{lef} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def half(rows):
    return [[value / 2 for value in values] for values in rows]


def output_pin(name, function, data_rise, result):
    """Y rises when A was 0 at the edge, Y_N when A was 1."""
    node = name.lower()
    rise, fall = f"a{data_rise}", f"a{1 - data_rise}"
    lines = [f"    pin ({name}) {{", "      direction : output;", f'      function : "{function}";',
             "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
             f"      max_capacitance : {number(result['loads'][-1], PF)};",
             "      timing () {", '        related_pin : "PHI";', "        timing_type : falling_edge;"]
    lines += table("cell_rise", result["arcs"][rise][node]["delay"], NS, "        ")
    lines += table("rise_transition", result["arcs"][rise][node]["slew"], NS, "        ")
    lines += table("cell_fall", result["arcs"][fall][node]["delay"], NS, "        ")
    lines += table("fall_transition", result["arcs"][fall][node]["slew"], NS, "        ")
    lines += ["      }", "      internal_power () {", '        related_pin : "PHI";']
    # Both outputs switch at every boost edge, so each carries half of its energy.
    lines += table("rise_power", half(result["edge_energy"][rise]), PJ, "        ")
    lines += table("fall_power", half(result["edge_energy"][fall]), PJ, "        ")
    return lines + ["      }", "    }"]


def input_pin(name, result):
    """A or A_N: charge over swing while the cell evaluates, and its setup and hold to the boost edge."""
    vdd, key = result["vdd"], name.lower()
    charges = {edge: abs(result["input_charge"][edge][key]) / vdd for edge in ("rise", "fall")}
    # A_N rises when A falls, so its constraints are A's with the edges exchanged.
    rising = "a1" if name == "A" else "a0"
    falling = "a0" if name == "A" else "a1"
    lines = [f"    pin ({name}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
             f"      capacitance : {number((charges['rise'] + charges['fall']) / 2, PF)};",
             f"      rise_capacitance : {number(charges['rise'], PF)};", f"      fall_capacitance : {number(charges['fall'], PF)};"]
    for kind in ("setup", "hold"):
        lines += ["      timing () {", '        related_pin : "PHI";', f"        timing_type : {kind}_falling;"]
        lines += scalar("rise_constraint", result["constraints"][f"{kind}_{rising}"], NS, "        ")
        lines += scalar("fall_constraint", result["constraints"][f"{kind}_{falling}"], NS, "        ")
        lines += ["      }"]
    # A and A_N switch together, so each carries half of the energy, taken
    # while the cell evaluates and while it stands in boost.
    for when, key in (("PHI & !PHIB", "input_charge"), ("!PHI & PHIB", "boost_input_charge")):
        energies = {edge: result[key][edge]["energy"] / 2 for edge in ("rise", "fall")}
        if name == "A_N":
            energies = {"rise": energies["fall"], "fall": energies["rise"]}
        lines += ["      internal_power () {", f'        when : "{when}";']
        lines += scalar("rise_power", energies["rise"], PJ, "        ") + scalar("fall_power", energies["fall"], PJ, "        ")
        lines += ["      }"]
    return lines + ["    }"]


def clock_pin(name, result):
    """Charge over swing on the recovery edge (PHI rising) and on the boost edge, and PHI's energy at a boost with no change."""
    vdd, key = result["vdd"], name.lower()
    charges = result["clock_charge"]
    recovery = sum(abs(charges[data][f"{key}_recovery"]) for data in charges) / len(charges) / vdd
    boosted = sum(abs(charges[data][f"{key}_boost"]) for data in charges) / len(charges) / vdd
    rise, fall = (recovery, boosted) if name == "PHI" else (boosted, recovery)
    lines = [f"    pin ({name}) {{", "      direction : input;", "      clock : true;", "      related_power_pin : VDD;",
             "      related_ground_pin : VSS;", f"      capacitance : {number((rise + fall) / 2, PF)};",
             f"      rise_capacitance : {number(rise, PF)};", f"      fall_capacitance : {number(fall, PF)};"]
    if name == "PHI":
        repeat = sum(result["repeat_energy"].values()) / len(result["repeat_energy"])
        recovered = sum(result["recovery_energy"].values()) / len(result["recovery_energy"])
        lines += ["      internal_power () {"]
        lines += scalar("rise_power", recovered, PJ, "        ") + scalar("fall_power", repeat, PJ, "        ")
        lines += ["      }"]
    return lines + ["    }"]


def cell(result, lef):
    name = result["cell"]
    leakage = result["leakage"]
    lines = [f"  cell ({name}) {{", f"    area : {area(lef):.6g};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage), NW)};"]
    for state, watts in sorted(leakage.items()):
        a, y = int(state[1]), int(state[3])
        when = f"!PHI & PHIB & {'' if a else '!'}A & {'!' if a else ''}A_N & {'' if y else '!'}Y & {'!' if y else ''}Y_N"
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(watts, NW)};", "    }"]
    lines += ['    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }',
              '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
              '    pg_pin (VDDP) { voltage_name : VDDP; pg_type : primary_power; }',
              '    pg_pin (VSSP) { voltage_name : VSSP; pg_type : primary_ground; }',
              '    ff (IQ, IQN) {', '      clocked_on : "!PHI";', '      next_state : "!A";', '    }']
    lines += input_pin("A", result) + input_pin("A_N", result)
    lines += clock_pin("PHI", result) + clock_pin("PHIB", result)
    lines += output_pin("Y", "IQ", 0, result) + output_pin("Y_N", "IQN", 1, result)
    return lines + ["  }"]


# LATCH
# The latch is a flip-flop whose enable picks D or the stored value. Each
# output has one arc for edges that load D and one for edges that hold, told
# apart by the enable, because the two take different branches of the mux.
LATCH_CASES = (("load", "EN & !EN_N"), ("hold", "!EN & EN_N"))
LATCH_NEXT_STATE = "(D & EN) | (!EN & IQ)"


def latch_output_pin(name, function, result):
    """Y rises at edges that store a 1, Y_N at edges that store a 0."""
    node = name.lower()
    rise, fall = ("v1", "v0") if name == "Y" else ("v0", "v1")
    lines = [f"    pin ({name}) {{", "      direction : output;", f'      function : "{function}";',
             "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
             f"      max_capacitance : {number(result['loads'][-1], PF)};"]
    for case, when in LATCH_CASES:
        arcs = result["arcs"][case]
        lines += ["      timing () {", '        related_pin : "PHI";', "        timing_type : falling_edge;", f'        when : "{when}";']
        lines += table("cell_rise", arcs[rise][node]["delay"], NS, "        ")
        lines += table("rise_transition", arcs[rise][node]["slew"], NS, "        ")
        lines += table("cell_fall", arcs[fall][node]["delay"], NS, "        ")
        lines += table("fall_transition", arcs[fall][node]["slew"], NS, "        ")
        lines += ["      }"]
    # Both outputs switch at every boost edge, so each carries half of its energy.
    for case, when in LATCH_CASES:
        energies = result["edge_energy"][case]
        lines += ["      internal_power () {", '        related_pin : "PHI";', f'        when : "{when}";']
        lines += table("rise_power", half(energies[rise]), PJ, "        ")
        lines += table("fall_power", half(energies[fall]), PJ, "        ")
        lines += ["      }"]
    return lines + ["    }"]


def latch_input_pin(name, result):
    """D, D_N, EN or EN_N: charge over swing while the latch evaluates, and setup and hold to the boost edge.

    A constraint's rise entry is the one for the pin at 1 at the clock edge, as for A of the inverter, and the
    complement of each pair takes its partner's with the edges exchanged.
    """
    vdd, pair, key = result["vdd"], name.split("_")[0].lower(), name.lower()
    charges = {edge: abs(result["input_charge"][pair][edge][key]) / vdd for edge in ("rise", "fall")}
    rising, falling = ("1", "0") if name in ("D", "EN") else ("0", "1")
    lines = [f"    pin ({name}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
             f"      capacitance : {number((charges['rise'] + charges['fall']) / 2, PF)};",
             f"      rise_capacitance : {number(charges['rise'], PF)};", f"      fall_capacitance : {number(charges['fall'], PF)};"]
    for kind in ("setup", "hold"):
        lines += ["      timing () {", '        related_pin : "PHI";', f"        timing_type : {kind}_falling;"]
        lines += scalar("rise_constraint", result["constraints"][f"{kind}_{pair}{rising}"], NS, "        ")
        lines += scalar("fall_constraint", result["constraints"][f"{kind}_{pair}{falling}"], NS, "        ")
        lines += ["      }"]
    # A pair switches together, so each pin carries half of the energy.
    for when, key in (("PHI & !PHIB", "input_charge"), ("!PHI & PHIB", "boost_input_charge")):
        energies = {edge: result[key][pair][edge]["energy"] / 2 for edge in ("rise", "fall")}
        if name.endswith("_N"):
            energies = {"rise": energies["fall"], "fall": energies["rise"]}
        lines += ["      internal_power () {", f'        when : "{when}";']
        lines += scalar("rise_power", energies["rise"], PJ, "        ") + scalar("fall_power", energies["fall"], PJ, "        ")
        lines += ["      }"]
    return lines + ["    }"]


def levels(pins, values):
    return " & ".join(f"{'' if value else '!'}{pin} & {'!' if value else ''}{pin}_N" for pin, value in zip(pins, values))


def latch_cell(result, lef):
    name = result["cell"]
    leakage = result["leakage"]
    lines = [f"  cell ({name}) {{", f"    area : {area(lef):.6g};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage), NW)};"]
    for state, watts in sorted(leakage.items()):
        match = re.fullmatch(r"D([01])E([01])Y([01])", state)
        if not match:
            raise LibertyError(f"{name}: leakage state {state!r} is not D?E?Y?")
        when = f"!PHI & PHIB & {levels(('D', 'EN', 'Y'), [int(value) for value in match.groups()])}"
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(watts, NW)};", "    }"]
    lines += ['    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }',
              '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
              '    pg_pin (VDDP) { voltage_name : VDDP; pg_type : primary_power; }',
              '    pg_pin (VSSP) { voltage_name : VSSP; pg_type : primary_ground; }',
              '    ff (IQ, IQN) {', '      clocked_on : "!PHI";', f'      next_state : "{LATCH_NEXT_STATE}";', '    }']
    for pin in ("D", "D_N", "EN", "EN_N"):
        lines += latch_input_pin(pin, result)
    lines += clock_pin("PHI", result) + clock_pin("PHIB", result)
    lines += latch_output_pin("Y", "IQ", result) + latch_output_pin("Y_N", "IQN", result)
    return lines + ["  }"]


def library(corner, results, lefs):
    first = results[0]
    for result in results[1:]:
        if (result["slews"], result["loads"]) != (first["slews"], first["loads"]):
            raise ValueError(f"{result['cell']} at {corner.name} has other table axes than {first['cell']}")
    slews, loads = ", ".join(number(value, NS) for value in first["slews"]), ", ".join(number(value, PF) for value in first["loads"])
    lines = [f"/* Generated by {COMMAND} from the characteriser's ngspice runs on signoff's extracted netlists; do not edit. */",
             f"library ({LIBRARY}_{corner.name}) {{", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};", f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    voltage : {corner.vdd:g};",
             f"    temperature : {corner.temp:g};", "  }", f"  default_operating_conditions : {corner.name};",
             f"  input_threshold_pct_rise : {INPUT * 100:g};", f"  input_threshold_pct_fall : {INPUT * 100:g};",
             f"  output_threshold_pct_rise : {OUTPUT[True] * 100:g};", f"  output_threshold_pct_fall : {OUTPUT[False] * 100:g};",
             f"  slew_lower_threshold_pct_rise : {SLEW[True][0] * 100:g};", f"  slew_upper_threshold_pct_rise : {SLEW[True][1] * 100:g};",
             f"  slew_lower_threshold_pct_fall : {SLEW[False][1] * 100:g};", f"  slew_upper_threshold_pct_fall : {SLEW[False][0] * 100:g};",
             "  slew_derate_from_library : 1;",
             f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
             f"  voltage_map (VDDP, {corner.vddp:.6g});", f"  voltage_map (VSSP, {corner.vssp:.6g});",
             "  lu_table_template (boost_edge_load) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
             "  power_lut_template (boost_edge_load) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }"]
    for result in results:
        lines += (latch_cell if result["cell"] in LATCHES else cell)(result, lefs[result["cell"]])
    return "\n".join(lines + ["}", ""])


# READER
# Enough of the format for the files that this module writes.
@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    names: list = field(default_factory=list)  # every name in the group's parentheses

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
            found = Group(kind, words[0] if words else "", names=words)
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


# FUNCTIONS
# Liberty's Boolean expressions: ! and ' for not, & or * or a space for and,
# | or + for or, ^ for exclusive or, 0, 1 and parentheses.
EXPRESSION = re.compile(r"\s*(?:([A-Za-z_]\w*|[01])|([!'&*|+^()]))")


def evaluate(text, levels):
    """0 or 1 of a Liberty expression with every name given in levels; anything else is a LibertyError."""
    if not isinstance(text, str) or not text.strip():
        raise LibertyError("the expression is empty")
    stream, at = [], 0
    while at < len(text.rstrip()):
        match = EXPRESSION.match(text, at)
        if not match:
            raise LibertyError(f"cannot read the expression {text!r} at {text[at:at + 10]!r}")
        stream.append(match.group(1) or match.group(2))
        at = match.end()
    position = 0

    def peek():
        return stream[position] if position < len(stream) else ""

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"the expression {text!r} ends early")
        position += 1
        return stream[position - 1]

    def atom():
        token = take()
        if token == "!":
            return 1 - atom()
        if token == "(":
            value = either()
            if take() != ")":
                raise LibertyError(f"unbalanced parentheses in {text!r}")
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise LibertyError(f"the expression {text!r} names {token}, which has no level")
            value = levels[token]
        else:
            raise LibertyError(f"unexpected {token!r} in {text!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            take()
            value ^= atom()
        return value

    def both():
        value = unequal()
        while peek() not in ("", ")", "|", "+"):
            if peek() in ("&", "*"):
                take()
            value &= unequal()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    found = either()
    if position != len(stream):
        raise LibertyError(f"cannot read the expression {text!r} past {stream[position]!r}")
    return found


def file_name(corner_name):
    return f"{LIBRARY}_{corner_name}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--results", default=str(ROOT / "build" / "char"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("cells", nargs="*", default=list(MASTERS))
    args = parser.parse_args(argv)
    table = corner_table.load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.corners or table:
        if name not in table:
            parser.exit(2, f"error: unknown corner '{name}'\n")
        try:
            results = [json.loads((Path(args.results) / name / f"{cell}.json").read_text()) for cell in args.cells]
            lefs = {cell: Path(args.lef) / f"{cell}.lef" for cell in args.cells}
            text = library(table[name], results, lefs)
        except (OSError, KeyError, ValueError) as error:
            parser.exit(1, f"error: {name}: {error}\n")
        (out / file_name(name)).write_text(text)
        print(f"wrote {out / file_name(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
