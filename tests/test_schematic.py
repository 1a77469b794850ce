import re
import subprocess
import sys

import pytest

from ibel import circuits, schematic
from ibel.circuits import CIRCUITS, ROOT

GROUPS = ("header", "tree", "footer", "boost_n", "boost_p")


def test_unknown_cell_fails_with_its_name():
    result = subprocess.run([sys.executable, "-m", "ibel.schematic", "--out", "build/test_schematic", "boost_nand9_1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown cell 'boost_nand9_1'" in result.stderr


def test_sizes_come_from_the_table():
    sizes = circuits.load_sizes()
    sizes["boost_inv_1"]["boost_n"] = {"w": 0.5, "l": 0.13, "fingers": 1}
    text = schematic.netlist("boost_inv_1", sizes)
    assert "XMBN0 Y Y_N PHI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1" in text
    assert "XMBN1 Y_N Y PHI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1" in text


def test_missing_size_entry_fails():
    sizes = circuits.load_sizes()
    del sizes["boost_inv_1"]["footer"]
    with pytest.raises(KeyError):
        schematic.netlist("boost_inv_1", sizes)


def test_masters_differ_only_in_name():
    plain = schematic.netlist("boost_inv_1").replace("boost_inv_1", "NAME")
    mirrored = schematic.netlist("boost_inv_1_r").replace("boost_inv_1_r", "NAME")
    assert plain == mirrored



def test_committed_sizes_give_the_committed_schematics():
    for name in CIRCUITS:
        assert schematic.netlist(name) == (ROOT / "cells" / name / f"{name}.spice").read_text()


# LENGTHS
def with_length(group, length):
    """The committed sizes with every length at 0.13 um but one group's."""
    sizes = circuits.load_sizes()
    for name in sizes["boost_inv_1"]:
        sizes["boost_inv_1"][name] = dict(sizes["boost_inv_1"][name], l=length if name == group else 0.13)
    return sizes


@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("length, written", [(0.13, "0.13u"), (0.18, "0.18u"), (0.24, "0.24u"), (0.30, "0.3u")])
def test_every_length_of_every_group_is_written(group, length, written):
    text = schematic.netlist("boost_inv_1", with_length(group, length))
    for device in circuits.circuit("boost_inv_1").devices:
        line = next(line for line in text.splitlines() if line.startswith(f"X{device.name} "))
        assert f" l={written if device.size == group else '0.13u'} " in line


PAST_LIMITS = [
    (0.125, "l = 0.125 um is below the shortest length of the Boost gates, 0.13 um"),
    (0.305, "l = 0.305 um is above the longest length of the Boost gates, 0.30 um"),
    (0.182, "l = 0.182 um is off the kit's 5 nm grid"),
]


@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("length, message", PAST_LIMITS)
def test_length_past_a_limit_fails_naming_it(group, length, message):
    with pytest.raises(ValueError, match=re.escape(f"boost_inv_1 {group}: {message}")):
        schematic.netlist("boost_inv_1", with_length(group, length))
    with pytest.raises(ValueError, match=re.escape(message)):
        circuits.check_lengths("boost_inv_1", with_length(group, length)["boost_inv_1"])


@pytest.mark.parametrize("group", GROUPS)
def test_missing_length_fails(group):
    sizes = circuits.load_sizes()
    del sizes["boost_inv_1"][group]["l"]
    with pytest.raises(ValueError, match=f"boost_inv_1 {group}: no length l given"):
        schematic.netlist("boost_inv_1", sizes)


def test_length_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="is not a length in um"):
        circuits.check_lengths("boost_inv_1", with_length("tree", "0.13")["boost_inv_1"])


def test_vctap_keeps_its_long_decoupling_devices():
    sizes = circuits.load_sizes()
    circuits.check_lengths("boost_vctap_1", sizes["boost_vctap_1"])
    text = schematic.netlist("boost_vctap_1", sizes)
    assert " l=0.92u " in text and " l=1.38u " in text


def test_unknown_family_fails_with_its_name():
    with pytest.raises(KeyError, match="unknown cell family 'boost_nand9_1'"):
        circuits.check_lengths("boost_nand9_1", {})


def test_length_past_a_limit_fails_on_the_command_line(tmp_path):
    table = (ROOT / "cells" / "sizes.toml").read_text()
    table, count = re.subn(r"^(tree\s*=\s*{ w = [0-9.]+, l = )[0-9.]+", r"\g<1>0.305", table, count=1,
                          flags=re.MULTILINE)
    assert count == 1
    (tmp_path / "sizes.toml").write_text(table)
    result = subprocess.run([sys.executable, "-m", "ibel.schematic", "--sizes", str(tmp_path / "sizes.toml"),
                             "--out", str(tmp_path / "cells"), "boost_inv_1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "boost_inv_1 tree: l = 0.305 um is above the longest length of the Boost gates, 0.30 um" in result.stderr
    assert not (tmp_path / "cells").exists()
