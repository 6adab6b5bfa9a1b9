# Sequencer bench log parsing

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sequencer_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

from sequencer_bench import BenchError, parse_log  # noqa: E402


def read_case(name):
    print(f"parsing {name}")
    return (CASES / name).read_text()


def test_known_failure_count():
    assert parse_log(read_case("sequencer_tb_three.log"), "sequencer_tb", "failures") == 3


def test_known_unknown_count():
    assert parse_log(read_case("sequencer_reset_twelve.log"), "sequencer_reset_tb", "unknowns") == 12


def test_other_figure_is_missing():
    with pytest.raises(BenchError, match="no sequencer.failures line"):
        parse_log(read_case("sequencer_reset_twelve.log"), "sequencer_tb", "failures")


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no sequencer.failures line"):
        parse_log(read_case("sequencer_tb_missing.log"), "sequencer_tb", "failures")


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_log(read_case("sequencer_tb_garbled.log"), "sequencer_tb", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 sequencer.failures lines"):
        parse_log(read_case("sequencer_tb_twice.log"), "sequencer_tb", "failures")


def test_missing_end_marker_fails():
    with pytest.raises(BenchError, match="end marker"):
        parse_log(read_case("sequencer_tb_no_end.log"), "sequencer_tb", "failures")


def test_end_marker_of_other_bench_fails():
    text = read_case("sequencer_tb_no_end.log") + "sequencer_reset_tb: end\n"
    with pytest.raises(BenchError, match="end marker"):
        parse_log(text, "sequencer_tb", "failures")


def run_script(folder, **env):
    print(f"running {SCRIPT.name} in {folder}")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder / "run")} | env)


def test_script_without_design_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "sequencer_bench:" in done.stderr


def test_script_without_simulator_fails(tmp_path):
    done = run_script(tmp_path, PATH=str(tmp_path))
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "iverilog is not installed" in done.stderr
