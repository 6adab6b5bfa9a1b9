"""Committed netlists and decks match their generators"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = {
    "periphery.py": ("cells", ["hoiram_column_load.spice", "hoiram_rowdec.spice", "hoiram_control.spice", "hoiram.spice"]),
    "benches.py": ("benches", ["march.sp", "march.json", "pattern.sp", "pattern.json", "powerdown.sp", "powerdown.json", "coverage.sp", "coverage.json", "powerdown_early.sp", "powerdown_early.json"]),
}


@pytest.mark.parametrize("script", sorted(OUTPUTS))
def test_committed_output_is_current(script, tmp_path):
    folder, files = OUTPUTS[script]
    print(f"running scripts/{script} into a scratch folder")
    subprocess.run([sys.executable, ROOT / "scripts" / script, tmp_path], cwd=ROOT, check=True, capture_output=True)
    for name in files:
        assert (tmp_path / name).read_text() == (ROOT / folder / name).read_text(), f"{folder}/{name} is stale: run make netlists"
