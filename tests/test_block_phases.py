import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ibel.block import phases

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LEF = sorted((ROOT / "lef").glob("*.lef"))


def run(netlist, capsys, lef=None):
    code = phases.main([str(netlist), "--lef", *map(str, lef or LEF)])
    return code, capsys.readouterr().out


# GOOD NETLISTS
def test_alternating_masters_pass(capsys):
    code, out = run(CASES / "good.v", capsys)
    assert code == 0, out
    assert "2 clocked instances of 3" in out


def test_block_netlist_passes(capsys):
    code, out = run(ROOT / "flow" / "block" / "ring.v", capsys)
    assert code == 0, out


def test_master_without_clock_pins_is_not_judged(capsys):
    code, out = run(CASES / "taps.v", capsys, LEF + [CASES / "taps.lef"])
    assert code == 0, out
    assert "1 clocked instances of 2" in out


# WRONG NETS
@pytest.mark.parametrize("case, lines", [
    ("plain_on_phib", ["u1 (boost_inv_1): PHI on phib, must be on phi", "u1 (boost_inv_1): PHIB on phi, must be on phib"]),
    ("swapped_on_phi", ["u2 (boost_inv_1_r): PHI on phi, must be on phib", "u2 (boost_inv_1_r): PHIB on phib, must be on phi"]),
    ("phib_only", ["u2 (boost_inv_1_r): PHIB on phib, must be on phi"]),
    ("phi_open", ["u1 (boost_inv_1): PHI on nothing, must be on phi"]),
    ("unknown_master", ["u2: master boost_inv_2_r is in no LEF read"]),
])
def test_wrong_clock_net_fails(capsys, case, lines):
    code, out = run(CASES / f"{case}.v", capsys)
    assert code == 1
    for line in lines:
        assert f"phase check: {line}" in out
    assert out.count("\n") == len(lines) + 1


def test_swapped_phase_names_fail(capsys):
    code = phases.main([str(CASES / "good.v"), "--lef", *map(str, LEF), "--phi", "phib", "--phib", "phi"])
    assert code == 1
    assert "u1 (boost_inv_1): PHI on phi, must be on phib" in capsys.readouterr().out


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("case, reason", [
    ("garbled", "no complete module"),
    ("no_semicolon", "statement without ';'"),
    ("positional", "connection by position"),
])
def test_garbled_netlist_fails(capsys, case, reason):
    code, out = run(CASES / f"{case}.v", capsys)
    assert code == 1
    assert reason in out


def test_missing_netlist_fails(tmp_path, capsys):
    code, out = run(tmp_path / "absent.v", capsys)
    assert code == 1
    assert "absent.v" in out


def test_empty_netlist_fails(tmp_path, capsys):
    empty = tmp_path / "empty.v"
    empty.write_text("")
    code, out = run(empty, capsys)
    assert code == 1


def test_netlist_without_clocked_instance_fails(tmp_path, capsys):
    static = tmp_path / "static.v"
    static.write_text("module static (a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u0 (.A(a), .Y(y));\nendmodule\n")
    code, out = run(static, capsys)
    assert code == 1
    assert "no clocked instance" in out


def test_missing_lef_fails(tmp_path, capsys):
    code, out = run(CASES / "good.v", capsys, [tmp_path / "absent.lef"])
    assert code == 1
    assert "absent.lef" in out


def test_lef_without_macro_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("VERSION 5.8 ;\nMACRO boost_inv_1\n")
    code, out = run(CASES / "good.v", capsys, [garbled])
    assert code == 1
    assert "no MACRO" in out


def test_several_modules_need_a_top(tmp_path, capsys):
    text = (CASES / "good.v").read_text()
    both = tmp_path / "both.v"
    both.write_text(text + text.replace("module good", "module other"))
    code, out = run(both, capsys)
    assert code == 1
    assert "name the top one" in out
    assert phases.main([str(both), "--lef", *map(str, LEF), "--top", "other"]) == 0


# DATABASE CHECK
# The flow checks the linked database again before routing, and stops there.
@pytest.mark.parametrize("case", ["plain_on_phib", "swapped_on_phi", "phi_open"])
def test_flow_stops_on_wrong_clock_net(tmp_path, case):
    assert shutil.which("openroad"), "openroad is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is needed for this test"
    result = subprocess.run(
        ["openroad", "-no_init", "-threads", "1", "-exit", "flow/block/block.tcl"], cwd=ROOT,
        env=dict(os.environ, BLOCK_NETLIST=str(CASES / f"{case}.v"), BLOCK_TOP=case, BLOCK_OUT=str(tmp_path)),
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 1, result.stdout[-2000:]
    assert "phase check: FAIL" in result.stdout
    assert not list(tmp_path.iterdir())
