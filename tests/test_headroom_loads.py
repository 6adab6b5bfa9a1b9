"""Wire headroom loads on the internal nets of a block"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import headroom_loads  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "headroom_cells.spice").read_text()


def loads_in(text, cell):
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    return sorted(line.split()[1] for line in body.splitlines() if line.startswith("Chead_"))


def test_internal_nets_of_the_block_and_its_children_only():
    text, count = headroom_loads.add_loads(CASE, ["block"], "1.5f")
    assert loads_in(text, "block") == ["half"]
    assert loads_in(text, "leaf") == ["mid"]
    assert loads_in(text, "other") == []
    assert count == 2
    assert "Chead_half half vss 1.5f" in text


def test_each_named_block_takes_its_own_loads():
    text, count = headroom_loads.add_loads(CASE, ["block", "other"], "2f")
    assert loads_in(text, "other") == ["inner"]
    assert count == 3


def test_continued_port_list_keeps_its_ports():
    wrapped = CASE.replace(".subckt block in out vdd vss", ".subckt block in out\n+ vdd vss")
    text, _ = headroom_loads.add_loads(wrapped, ["block"], "1.5f")
    assert loads_in(text, "block") == ["half"]


def test_missing_block_or_ground_fails():
    with pytest.raises(headroom_loads.LoadError):
        headroom_loads.add_loads(CASE, ["nothing"], "1.5f")
    with pytest.raises(headroom_loads.LoadError):
        headroom_loads.add_loads(CASE.replace("in out vdd vss", "in out vdd gnd"), ["block"], "1.5f")


def test_garbled_netlist_fails():
    with pytest.raises(headroom_loads.LoadError):
        headroom_loads.add_loads("+ dangling\n" + CASE, ["block"], "1.5f")
    with pytest.raises(headroom_loads.LoadError):
        headroom_loads.add_loads(CASE.replace(".ends\n\n.subckt other", "\n.subckt other"), ["block"], "1.5f")
    with pytest.raises(headroom_loads.LoadError):
        headroom_loads.add_loads(CASE.replace("Cwire half", "Kwire half"), ["block"], "1.5f")


def test_command_refuses_missing_run_and_bad_value(tmp_path):
    script = ROOT / "scripts" / "headroom_loads.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none", tmp_path / "out", "--cells", "block"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "missing" in missing.stderr
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n.end\n")
    (tmp_path / "cells.spice").write_text(CASE)
    bad = subprocess.run([sys.executable, script, tmp_path, tmp_path / "out", "--cells", "block", "--farad", "lots"],
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "not a capacitance" in bad.stderr
    good = subprocess.run([sys.executable, script, tmp_path, tmp_path / "out", "--cells", "block"],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert loads_in((tmp_path / "out" / "cells.spice").read_text(), "block") == ["half"]
