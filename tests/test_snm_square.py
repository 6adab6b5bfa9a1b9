# Largest-square SNM extraction

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "snm_square.py"
sys.path.insert(0, str(ROOT / "scripts"))

import snm_square  # noqa: E402

# The cases are piecewise-linear inverters of gain 20 on a 1 V supply. With
# switching points a (QB against Q) and b (Q against QB), the lobe with Q low
# is (0.5 + 20 a - (b + 0.025)) / 21 and the lobe with Q high is
# (0.5 + 20 b - (a + 0.025)) / 21.
LOW_CASE = {"low": 0.382143, "high": 0.432143}  # a = 0.40, b = 0.45
HIGH_CASE = {"low": 0.434524, "high": 0.334524}  # a = 0.45, b = 0.35
TOLERANCE = 0.001


def run_script(folder):
    print(f"running {SCRIPT.name} on {folder}")
    done = subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name.strip()] = float(number)
    return done.returncode, values


def stage(folder, q_case, qb_case):
    shutil.copy(CASES / q_case, folder / snm_square.Q_SWEEP)
    shutil.copy(CASES / qb_case, folder / snm_square.QB_SWEEP)


def test_known_square_low_lobe_smaller(tmp_path):
    stage(tmp_path, "snm_low_q.txt", "snm_low_qb.txt")
    code, values = run_script(tmp_path)
    assert code == 0
    assert values["lobe_low_mv"] == pytest.approx(LOW_CASE["low"] * 1000, abs=TOLERANCE * 1000)
    assert values["lobe_high_mv"] == pytest.approx(LOW_CASE["high"] * 1000, abs=TOLERANCE * 1000)
    assert values["hold_mv"] == pytest.approx(LOW_CASE["low"] * 1000, abs=TOLERANCE * 1000)


def test_known_square_high_lobe_smaller(tmp_path):
    stage(tmp_path, "snm_high_q.txt", "snm_high_qb.txt")
    code, values = run_script(tmp_path)
    assert code == 0
    assert values["lobe_low_mv"] == pytest.approx(HIGH_CASE["low"] * 1000, abs=TOLERANCE * 1000)
    assert values["lobe_high_mv"] == pytest.approx(HIGH_CASE["high"] * 1000, abs=TOLERANCE * 1000)
    assert values["hold_mv"] == pytest.approx(HIGH_CASE["high"] * 1000, abs=TOLERANCE * 1000)


def test_swapped_files_swap_the_lobes(tmp_path):
    stage(tmp_path, "snm_low_qb.txt", "snm_low_q.txt")
    code, values = run_script(tmp_path)
    assert code == 0
    assert values["lobe_low_mv"] == pytest.approx(LOW_CASE["high"] * 1000, abs=TOLERANCE * 1000)
    assert values["lobe_high_mv"] == pytest.approx(LOW_CASE["low"] * 1000, abs=TOLERANCE * 1000)


def test_monostable_cell_has_no_margin():
    # Inverters of gain 0.6 cross once, so neither lobe opens
    forced = [i / 100 for i in range(101)]
    response = [0.8 - 0.6 * x for x in forced]
    snm, low, high = snm_square.hold_snm(forced, response, forced, response)
    print(f"monostable: low {low:.4f} V, high {high:.4f} V")
    assert snm <= 0.001
    assert low <= 0.001 and high <= 0.001


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "snm_low_q.txt", tmp_path / snm_square.Q_SWEEP)
    code, values = run_script(tmp_path)
    assert code != 0
    assert "hold_mv" not in values


def test_garbled_file_fails(tmp_path):
    stage(tmp_path, "snm_garbled_q.txt", "snm_low_qb.txt")
    code, values = run_script(tmp_path)
    assert code != 0
    assert "hold_mv" not in values


def test_empty_file_fails(tmp_path):
    stage(tmp_path, "snm_low_q.txt", "snm_low_qb.txt")
    (tmp_path / snm_square.QB_SWEEP).write_text("")
    code, values = run_script(tmp_path)
    assert code != 0
    assert "hold_mv" not in values
