"""Committed netlists and decks match their generators"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = {
    "periphery.py": ("cells", ["hoiram_column_load.spice", "hoiram_control.spice", "hoiram.spice",
                              "hoiram1k.spice"]),
    "benches.py": ("benches", ["march.sp", "march.json", "pattern.sp", "pattern.json", "powerdown.sp", "powerdown.json", "coverage.sp", "coverage.json", "powerdown_early.sp", "powerdown_early.json",
                            "model_read.sp", "model_read.json", "hoiram_macro.sp", "hoiram1k_macro.sp", "banks.sp", "banks.json",
                            "banks_sleep.sp", "banks_sleep.json", "rowdec.sp"]),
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


def pulse_fields(line):
    """The name, nodes and PULSE arguments of a clock source line."""
    name, plus, minus, rest = line.split(" ", 3)
    return name, plus, minus, rest[len("PULSE("):-1].split()


def test_a_stopped_clock_is_two_pulse_sources_in_series():
    print("edges at 100, 200 and 300 ns, then from 10,100 ns: a counted PULSE of 3 in series with a free one")
    sys.path.insert(0, str(ROOT / "scripts"))
    import benches
    lines = benches.clock_sources([100e-9, 200e-9, 300e-9, 10100e-9, 10200e-9])
    assert len(lines) == 2
    first, second = pulse_fields(lines[0]), pulse_fields(lines[1])
    assert first[:3] == ("Vclk", "clk_s", "clk_s1") and second[:3] == ("Vclk1", "clk_s1", "0")
    # The rise starts half an edge early, so half swing falls on the edge; high for 50 ns in all
    assert first[3] == ["0", "{vdd}", "99.9n", "200p", "200p", "49.8n", "100n", "3"]
    assert second[3] == ["0", "{vdd}", "10099.9n", "200p", "200p", "49.8n", "100n"]


def test_a_running_clock_is_one_free_pulse():
    sys.path.insert(0, str(ROOT / "scripts"))
    import benches
    lines = benches.clock_sources([50e-9 + 100e-9 * n for n in range(4)])
    assert lines == ["Vclk clk_s 0 PULSE(0 {vdd} 49.9n 200p 200p 49.8n 100n)"]
    assert benches.free_clock(60e-9) == "Vclk clk_s 0 PULSE(0 {vdd} 59.9n 200p 200p 49.8n 100n)"


def test_edges_out_of_order_or_none_fail():
    sys.path.insert(0, str(ROOT / "scripts"))
    import benches
    with pytest.raises(ValueError):
        benches.clock_sources([200e-9, 100e-9])
    with pytest.raises(ValueError):
        benches.clock_sources([])


def test_the_shared_include_is_written_out_once(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import benches
    (tmp_path / benches.MACRO_SHARED).write_text("* shared\nVvdd vdd 0 {vdd}\n")
    deck = f"title\n.include {benches.MACRO_SHARED}\n.end\n"
    assert benches.inline_shared(deck, tmp_path) == "title\n* shared\nVvdd vdd 0 {vdd}\n.end\n"
    with pytest.raises(ValueError):
        benches.inline_shared("title\n.end\n", tmp_path)
    with pytest.raises(ValueError):
        benches.inline_shared(deck + deck, tmp_path)
