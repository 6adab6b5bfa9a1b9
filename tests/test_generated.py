"""Committed netlists and decks match their generators"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = {
    "periphery.py": ("cells", ["hoiram_column_load.spice", "hoiram_rowdec.spice", "hoiram_control.spice", "hoiram.spice",
                              "hoiram1k.spice"]),
    "benches.py": ("benches", ["march.sp", "march.json", "pattern.sp", "pattern.json", "powerdown.sp", "powerdown.json", "coverage.sp", "coverage.json", "powerdown_early.sp", "powerdown_early.json",
                            "model_read.sp", "model_read.json", "hoiram1k_macro.sp", "banks.sp", "banks.json",
                            "banks_sleep.sp", "banks_sleep.json"]),
}


@pytest.mark.parametrize("script", sorted(OUTPUTS))
def test_committed_output_is_current(script, tmp_path):
    folder, files = OUTPUTS[script]
    print(f"running scripts/{script} into a scratch folder")
    subprocess.run([sys.executable, ROOT / "scripts" / script, tmp_path], cwd=ROOT, check=True, capture_output=True)
    for name in files:
        assert (tmp_path / name).read_text() == (ROOT / folder / name).read_text(), f"{folder}/{name} is stale: run make netlists"


def test_bank_block_parts_match_their_netlists():
    """The instances of cells/hoiram1k.spice list each part's ports as its kit-cell netlist does."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import periphery
    cells = set()
    for _, cell, ports in periphery.bank_block_parts():
        cells.add(cell)
        netlist = ROOT / "build" / "bank_block" / f"{cell}.spice"
        assert netlist.is_file(), f"{netlist} is missing: run make bank-block"
        words, header = [], False
        for line in netlist.read_text().splitlines():
            if line.startswith(f".subckt {cell} "):
                words, header = line.split()[2:], True
            elif header and line.startswith("+"):
                words += line.split()[1:]
            else:
                header = False
        assert words == [port for port, _ in ports] + ["vdd", "vss"], f"{cell}: ports differ from {netlist}"
    assert cells == {"hoiram1k_bank_ctrl", "hoiram1k_bank_iso", "hoiram1k_dout_mux"}
