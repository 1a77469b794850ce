import pytest

from ibel.layout import coupling
from ibel.layout.coupling import CouplingError

FEMTO = 1e-15


def netlist(name, values, extra=""):
    """A made-up extracted subcircuit with the given (net, clock) couplings in fF."""
    lines = [f"* {name}, made up for a test", f".subckt {name} A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS",
             "X0 Y Y_N PHI VSS sg13_lv_nmos w=0.8u l=0.13u"]
    for index, ((net, clock), value) in enumerate(sorted(values.items())):
        lines.append(f"Cw{index} {net} {clock} {value * FEMTO:.6e}")
    lines += [extra, f".ends {name}", ""]
    return "\n".join(lines)


def balanced(changes=None):
    values = {(net, clock): 1.0 for net in coupling.OUTPUTS + coupling.FEET for clock in coupling.CLOCKS}
    values.update(changes or {})
    return values


def netlists(plain=None, swapped=None):
    return {"boost_inv_1": netlist("boost_inv_1", plain or balanced()),
            "boost_inv_1_r": netlist("boost_inv_1_r", swapped or balanced())}


def verdicts(found):
    return {what: passed for what, _, _, _, passed in coupling.judge(found)}


# BALANCE LIMIT
@pytest.mark.parametrize("order", ["Y larger", "Y_N larger"])
def test_outputs_just_inside_the_balance_pass_and_just_past_fail(order):
    for smaller, expected in ((0.801, True), (0.799, False)):
        values = {("Y", "PHIB"): 1.0, ("Y_N", "PHIB"): smaller} if order == "Y larger" else \
            {("Y", "PHIB"): smaller, ("Y_N", "PHIB"): 1.0}
        found = coupling.table(netlists(plain=balanced(values)))
        result = verdicts(found)
        assert result["boost_inv_1: Y and Y_N to PHIB"] is expected
        assert result["boost_inv_1_r: Y and Y_N to PHIB"]


@pytest.mark.parametrize("order", ["plain larger", "swapped larger"])
def test_foot_that_follows_the_track_fails(order):
    plain, swapped = ({("foot0", "PHI"): 1.0}, {("foot0", "PHI"): 0.7})
    if order == "swapped larger":
        plain, swapped = swapped, plain
    found = coupling.table(netlists(plain=balanced(plain), swapped=balanced(swapped)))
    result = verdicts(found)
    assert not result["foot0 to PHI in boost_inv_1 and boost_inv_1_r"]
    assert result["foot1 to PHI in boost_inv_1 and boost_inv_1_r"]


def test_mismatch_is_the_same_in_both_orders():
    assert coupling.mismatch(1.0, 0.75) == coupling.mismatch(0.75, 1.0) == pytest.approx(0.25)


def test_capacitors_between_the_same_nets_add_up():
    text = netlist("boost_inv_1", balanced(), extra=f"Cw99 PHIB Y {0.5 * FEMTO:.6e}")
    pairs = coupling.parse(text, "boost_inv_1")
    assert pairs[frozenset(("Y", "PHIB"))] == pytest.approx(1.5 * FEMTO)


# BROKEN INPUT
def test_garbled_capacitor_line_fails():
    with pytest.raises(CouplingError, match="not a capacitor"):
        coupling.parse(netlist("boost_inv_1", balanced(), extra="Cw99 Y PHI"), "boost_inv_1")
    with pytest.raises(CouplingError, match="no value"):
        coupling.parse(netlist("boost_inv_1", balanced(), extra="Cw99 Y PHI lots"), "boost_inv_1")


def test_missing_pair_fails():
    values = balanced()
    del values[("foot1", "PHIB")]
    with pytest.raises(CouplingError, match="no capacitance between foot1 and PHIB"):
        coupling.table(netlists(swapped=values))


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(CouplingError, match="no subcircuit boost_inv_1_r"):
        coupling.table({"boost_inv_1": netlist("boost_inv_1", balanced()),
                        "boost_inv_1_r": netlist("boost_inv_1", balanced())})
    with pytest.raises(CouplingError, match="no .ends"):
        coupling.parse(netlist("boost_inv_1", balanced()).replace(".ends boost_inv_1", ""), "boost_inv_1")
    with pytest.raises(CouplingError, match="no extracted netlist of boost_inv_1_r"):
        coupling.table({"boost_inv_1": netlist("boost_inv_1", balanced())})


def test_command_fails_without_netlists(tmp_path):
    assert coupling.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "report.txt")]) == 2


def test_command_fails_on_an_unbalanced_pair(tmp_path):
    for name, text in netlists(plain=balanced({("Y", "PHI"): 0.5})).items():
        (tmp_path / f"{name}.spice").write_text(text)
    assert coupling.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "report.txt")]) == 1
    assert "FAIL  boost_inv_1: Y and Y_N to PHI" in (tmp_path / "report.txt").read_text()
