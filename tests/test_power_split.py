"""Energy of a cycle by block (scripts/power_split.py)"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_split  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 100e-9
NAMES = [f"i(vs_{s})" for s in power_split.SUPPLIES] + [f"i(vp_{s})" for s in power_split.GATED]
NAMES += [f"i(vs_c0_{stage})" for stage in power_split.STAGES] + [f"i(vp_c0_{stage})" for stage in power_split.STAGES]
NAMES += ["i(vs_k_clock_buffer)", "i(vp_k_clock_buffer)", "i(vs_k_well)"]


def table(currents, stop=400e-9):
    """Every source at 0 A but those given, each a function of time."""
    time = np.linspace(0, stop, 4001)
    data = {"time": time, "v(clk)": np.zeros_like(time)}
    for name in NAMES:
        data[name] = currents[name](time) if name in currents else np.zeros_like(time)
    return data


def test_constant_current_gives_its_energy():
    print("1 mA drawn from VDD = 1.2 V for 100 ns is 120 pJ and 1,200 uW")
    edges, reads = [100e-9, 200e-9], {200e-9}
    data = table({"i(vs_seq)": lambda t: np.full_like(t, -1e-3)})
    result = power_split.energies(data, VDD, edges, reads)
    assert result["i(vs_seq)"]["write_pj"] == pytest.approx(120, rel=1e-6)
    assert result["i(vs_seq)"]["read_pj"] == pytest.approx(120, rel=1e-6)
    assert result["i(vs_seq)"]["power_uw"] == pytest.approx(1200, rel=1e-6)


def test_a_pulse_lands_in_its_own_cycle():
    print("a 1 mA, 10 ns pulse 20 ns after the write edge counts in the write alone, in both orders")
    pulse = lambda start: (lambda t: np.where((t >= start) & (t < start + 10e-9), -1e-3, 0.0))  # noqa: E731
    for edges, reads in (([100e-9, 200e-9], {200e-9}), ([100e-9, 200e-9], {100e-9})):
        write = min(set(edges) - reads)
        result = power_split.energies(table({"i(vs_row)": pulse(write + 20e-9)}), VDD, edges, reads)
        assert result["i(vs_row)"]["write_pj"] == pytest.approx(12, rel=0.01)
        assert result["i(vs_row)"]["read_pj"] == pytest.approx(0, abs=1e-6)


def test_the_gated_rail_counts_positive_current_as_drawn():
    print("0.5 mA from the header's side into the row decoder's VDDP is 60 pJ a cycle, and the header's own share is the rest")
    data = table({"i(vp_row)": lambda t: np.full_like(t, 0.5e-3), "i(vs_hdr)": lambda t: np.full_like(t, -0.6e-3)})
    result = power_split.energies(data, VDD, [100e-9, 200e-9], {200e-9})
    assert result["i(vp_row)"]["read_pj"] == pytest.approx(60, rel=1e-6)
    text = power_split.report(result)
    own = next(line for line in text.splitlines() if line.startswith("header's own share"))
    assert float(own.split()[-3]) == pytest.approx(12, rel=1e-3)


def test_a_window_outside_the_run_fails():
    data = table({}, stop=250e-9)
    with pytest.raises(power_split.SplitError):
        power_split.energies(data, VDD, [100e-9, 200e-9], {200e-9})


def test_cycles_without_a_read_fail():
    with pytest.raises(power_split.SplitError):
        power_split.energies(table({}), VDD, [100e-9, 200e-9], set())


def test_a_garbled_or_empty_table_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk) i(vs_seq)\n0 0 0\n1e-9 0.5\n")
    with pytest.raises(power_split.SplitError):
        power_split.read_table(garbled)
    text = tmp_path / "text.txt"
    text.write_text("time v(clk)\n0 nan-ish\n")
    with pytest.raises(power_split.SplitError):
        power_split.read_table(text)
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(clk)\n")
    with pytest.raises(power_split.SplitError):
        power_split.read_table(empty)


def test_a_missing_source_fails_the_report():
    result = power_split.energies(table({}), VDD, [100e-9, 200e-9], {200e-9})
    del result["i(vp_far)"]
    with pytest.raises(power_split.SplitError):
        power_split.report(result)


def control_rails():
    project = (CASES / "power_split_control.spice").read_text()
    return power_split.control_split(project, *power_split.control_sections(project))


def test_the_split_gives_each_block_its_supply():
    deck = (CASES / "power_split_run.sp").read_text()
    _, rails = control_rails()
    subckt, pins = power_split.split_subckt(deck, rails)
    lines = {line.split()[0]: line.split() for line in subckt.splitlines() if line and not line.startswith(("*", "."))}
    assert lines["Xsequencer"][-3:-1] == ["vdd_seq", "vss"]
    assert lines["Xheader"][-4:-1] == ["vdd_hdr", "vddp_hdr", "vss"]
    assert lines["Xrowdec"][-4:-1] == ["vdd_row", "vddp_row", "vss"]
    assert lines["Xcol1"][-4:-1] == ["vdd_col", "vddp_col", "vss"]
    assert lines["Xcol0"][-1] == "hoiram_column_stages"
    assert lines["Xcol0"][-3:-1] == ["vddp_c0_well", "vss"]
    assert lines["Xcol15"][-4:-1] == ["vdd_far", "vddp_far", "vss"]
    assert lines["Cvddp"][1] == "vddp_hdr"
    assert lines["Xcontrol"][-1] == "hoiram_control_sections"
    assert lines["Xcontrol"][-3:-1] == ["vdd_k_well", "vss"]
    split = power_split.split_deck(deck, subckt, pins, 1.8e-6, control=rails)
    assert ".tran 5n 1800.0n 0 5n uic" in split
    assert "Vp_col vddp_hdr vddp_col 0" in split
    assert "Xdut clk a0 dout0 ready vdd_seq vdd_hdr vdd_row vdd_col vdd_far vddp_hdr" in split
    assert "i(vvdd)" not in split
    assert "Vs_k_clock_buffer vdd_k_clock_buffer 0 {vdd}" in split
    assert "Vp_k_latch_enables vddp_hdr vddp_k_latch_enables 0" in split
    assert "i(vp_k_latch_enables)" in split


def test_column_0_splits_by_stage():
    print("each device's drain or source on a rail goes to its stage, PMOS bodies on VDD to the well")
    stages = power_split.column_stages((CASES / "power_split_cells.spice").read_text())
    lines = {line.split()[0]: line.split() for line in stages.splitlines() if line and not line.startswith(("*", "."))}
    assert lines["XMiso_pa"][1:5] == ["din_x", "pre_b", "vdd_s_iso", "vdd_s_well"]
    assert lines["XMfcs1_pr"][1:5] == ["fcs1", "din", "vdd_s_fcs1", "vdd_s_well"]
    assert lines["XMpre"][1:5] == ["rbl", "pre_b", "vddp_s_pre", "vdd_s_well"]
    assert lines["XMsense_n"][1:5] == ["sense", "rbl", "vss", "vss"]
    assert lines["Xcell0"][-3:] == ["vdd_s_cell", "vss", "hoiram_bitcell"]
    first = stages.splitlines()[0].split()
    assert first[1] == "hoiram_column_stages" and first[-1] == "vss" and "vddp_s_out" in first


def test_an_unknown_column_device_fails():
    cells = (CASES / "power_split_cells.spice").read_text()
    with pytest.raises(power_split.SplitError):
        power_split.column_stages(cells.replace("XMsense_n", "XMspare_n"))
    with pytest.raises(power_split.SplitError):
        power_split.column_stages(cells.replace("XMfcs1_pr fcs1 din vdd", "XMfcs1_pr fcs1 vdd vdd"))
    with pytest.raises(power_split.SplitError):
        power_split.column_stages(cells.replace("Cwrbl rbl vss 14.5f", "Cdecap vddp vss 1p"))


def test_the_control_block_splits_by_section():
    print("each section comment names the rails of the devices under it")
    text, rails = control_rails()
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XM")}
    assert lines["XM1"][1:5] == ["clk_b", "clk", "vddp_k_clock_buffer", "vdd_k_well"]
    assert lines["XM3"][1:5] == ["lat_open", "clk_b", "vdd_k_latch_enables", "vdd_k_well"]
    assert lines["XM4"][1:5] == ["lat_open", "clk_b", "vss", "vss"]
    assert rails[-1] == "vdd_k_well" and "vddp_k_latch_enables" in rails


def test_a_control_device_outside_the_sections_fails():
    project = (CASES / "power_split_control.spice").read_text()
    sections, order = power_split.control_sections(project)
    with pytest.raises(power_split.SplitError):
        power_split.control_split(project.replace("XM4 ", "XM9 "), sections, order)
    with pytest.raises(power_split.SplitError):
        power_split.control_sections(project.replace("* clock buffer\n", "").replace("* latch enables, two stages\n", ""))
    with pytest.raises(power_split.SplitError):
        power_split.source_of("vss")


def test_an_unknown_block_or_a_supply_element_fails():
    deck = (CASES / "power_split_run.sp").read_text()
    _, rails = control_rails()
    with pytest.raises(power_split.SplitError):
        power_split.split_subckt(deck.replace("Xrowdec", "Xspare"), rails)
    with pytest.raises(power_split.SplitError):
        power_split.split_subckt(deck.replace("Cwwl0 a0 vss 30f", "Cdecap vdd vss 1p"), rails)
    with pytest.raises(power_split.SplitError):
        power_split.split_subckt(deck)
    with pytest.raises(power_split.SplitError):
        power_split.split_deck(deck.replace(".tran 5n 1960n 0 5n uic\n", ""), *power_split.split_subckt(deck, rails),
                               1e-6, control=rails)
