"""Early wake edge measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import benches  # noqa: E402
import early_edge_sweep as sweep  # noqa: E402
from macro_measure import MeasureError  # noqa: E402

VDD = 1.08
CASES = Path(__file__).parent / "cases"
LEAD = 28e-9
KEPT, WRITTEN = 0xAAAA, 0x5555


def step(time, when, rising, edge=0.2e-9):
    """A rail-to-rail edge centred on when."""
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(time, [when - edge / 2, when + edge / 2], [start, end])


def early_table(release, word=KEPT, row=0.0, ready=205e-9, enable=1.08):
    """Waveforms of the early-edge bench at LEAD: SLEEP falls, in_ok and READY rise, DOUT holds word."""
    schedule = benches.powerdown_early(LEAD)[1]
    time = np.arange(0, 1.9e-6, 0.05e-9)
    clock = np.zeros_like(time)
    for edge in benches.FIRST_EDGE + benches.PERIOD * np.arange(18):
        clock = np.maximum(clock, np.interp(time, [edge - 0.1e-9, edge + 0.1e-9, edge + 49.9e-9, edge + 50.1e-9],
                                            [0, VDD, VDD, 0], left=0, right=0))
    early = benches.FIRST_EDGE
    data = {"time": time, "v(clk)": clock, "v(sleep)": step(time, schedule["wake"] + 0.1e-9, False),
            "v(in_ok)": step(time, release, True), "v(ready)": step(time, ready, True)}
    data["v(xdut.wwl5)"] = np.where((time > early + 5e-9) & (time < early + 50e-9), row, 0.0)
    data["v(xdut.wwl_en)"] = np.where((time > early + 6e-9) & (time < early + 53e-9), enable, 0.0)
    data["v(xdut.wwl_en)"] += np.where((time > early + 106e-9) & (time < early + 153e-9), 0.9, 0.0)
    for bit in range(16):
        data[f"v(dout{bit})"] = np.full_like(time, VDD if word >> bit & 1 else 0.0)
    return schedule, data


def test_post_figures_known_answer():
    print("the read-back of a finished run gives its four figures")
    figures = sweep.figures_of((CASES / "early_edge_post.log").read_text())
    assert figures["errors"] == 0
    assert figures["wake_ns"] == pytest.approx(225.646)
    assert figures["vddp_start_mv"] == pytest.approx(1.62438)


def test_post_figures_refuse_garbled_and_missing():
    print("a value that is not a number, a missing figure and an error line are refused")
    with pytest.raises(MeasureError):
        sweep.figures_of((CASES / "early_edge_post_garbled.log").read_text())
    with pytest.raises(MeasureError):
        sweep.figures_of("errors = 0\naccess_ns = 9.1\nvddp_start_mv = 1.6\n")
    with pytest.raises(MeasureError):
        sweep.figures_of("macro_measure: error: no rising clock edge near 100.000 ns\n")
    with pytest.raises(MeasureError):
        sweep.figures_of("")


def test_edge_after_release_is_positive():
    print("SLEEP falls at 72.1 ns, in_ok rises at 99.7 ns and the edge comes at 100 ns")
    schedule, data = early_table(99.7e-9)
    facts = sweep.early_edge_facts(schedule, data, LEAD, VDD)
    assert facts["in_ok_ns"] == pytest.approx(27.6, abs=0.01)
    assert facts["edge_ns"] == pytest.approx(27.9, abs=0.01)
    assert facts["edge_to_in_ok_ns"] == pytest.approx(0.3, abs=0.01)


def test_edge_before_release_is_negative():
    print("in_ok rises at 100.4 ns, after the edge")
    schedule, data = early_table(100.4e-9)
    facts = sweep.early_edge_facts(schedule, data, LEAD, VDD)
    assert facts["in_ok_ns"] == pytest.approx(28.3, abs=0.01)
    assert facts["edge_to_in_ok_ns"] == pytest.approx(-0.4, abs=0.01)


def test_word_state_row_and_ready():
    print("word 5 kept, written and torn; the row pulse and READY's edge")
    schedule, data = early_table(99e-9, word=KEPT, row=0.0, ready=205e-9, enable=0.0)
    facts = sweep.early_edge_facts(schedule, data, LEAD, VDD)
    assert (facts["word_state"], facts["word"], facts["ready_edge"]) == ("kept", KEPT, 2)
    assert facts["wwl_peak_v"] == pytest.approx(0.0, abs=1e-6)
    assert facts["wwl_en_peak_v"] == pytest.approx(0.0, abs=1e-6)
    assert facts["wwl_high_ns"] == 0

    print("the enable of the early cycle is judged apart from the next cycle's")
    schedule, data = early_table(99e-9, word=KEPT, row=0.0, ready=205e-9, enable=0.7)
    assert sweep.early_edge_facts(schedule, data, LEAD, VDD)["wwl_en_peak_v"] == pytest.approx(0.7, abs=1e-6)

    schedule, data = early_table(99e-9, word=WRITTEN, row=1.05, ready=104e-9)
    facts = sweep.early_edge_facts(schedule, data, LEAD, VDD)
    assert (facts["word_state"], facts["word"], facts["ready_edge"]) == ("written", WRITTEN, 1)
    assert facts["wwl_peak_v"] == pytest.approx(1.05, abs=1e-6)
    assert facts["wwl_high_ns"] == pytest.approx(45.0, abs=0.1)

    schedule, data = early_table(99e-9, word=0x55AA, row=0.6)
    facts = sweep.early_edge_facts(schedule, data, LEAD, VDD)
    assert facts["word_state"] == "neither"
    assert facts["wwl_peak_v"] == pytest.approx(0.6, abs=1e-6)


def test_missing_or_wrong_waveforms_fail():
    print("no in_ok trace, in_ok high from the start, in_ok that never rises, no SLEEP fall")
    schedule, data = early_table(99e-9)
    del data["v(in_ok)"]
    with pytest.raises(MeasureError):
        sweep.early_edge_facts(schedule, data, LEAD, VDD)

    schedule, data = early_table(99e-9)
    data["v(in_ok)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError):
        sweep.early_edge_facts(schedule, data, LEAD, VDD)

    schedule, data = early_table(99e-9)
    data["v(in_ok)"] = np.full_like(data["time"], 0.3)
    with pytest.raises(MeasureError):
        sweep.early_edge_facts(schedule, data, LEAD, VDD)

    schedule, data = early_table(99e-9)
    data["v(sleep)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError):
        sweep.early_edge_facts(schedule, data, LEAD, VDD)

    schedule, data = early_table(99e-9)
    del schedule["reads"][sweep.EARLY_WORD]["either"]
    with pytest.raises(MeasureError):
        sweep.early_edge_facts(schedule, data, LEAD, VDD)


def test_peak_window_must_lie_in_the_run():
    print("a window past the end of the run is refused")
    _, data = early_table(99e-9)
    with pytest.raises(MeasureError):
        sweep.peak(data, "v(xdut.wwl5)", 1.8e-6, 2.0e-6)
    with pytest.raises(MeasureError):
        sweep.time_above(data, "v(xdut.wwl5)", VDD / 2, 1.8e-6, 2.0e-6)


def test_time_above_counts_each_pulse_once():
    print("pulses of 12 ns and 3 ns with 0.2 ns edges above VDD/2 in a 100 ns window; a pulse cut by the window")
    time = np.arange(0, 200e-9, 0.05e-9)
    volts = np.interp(time, [10e-9, 10.2e-9, 22e-9, 22.2e-9, 40e-9, 40.2e-9, 43e-9, 43.2e-9, 95e-9, 95.2e-9],
                      [0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD])
    data = {"time": time, "v(x)": volts}
    assert sweep.time_above(data, "v(x)", VDD / 2, 0, 100e-9) * 1e9 == pytest.approx(12 + 3 + 4.9, abs=0.01)
    assert sweep.time_above(data, "v(x)", VDD / 2, 15e-9, 41e-9) * 1e9 == pytest.approx(7.1 + 0.9, abs=0.01)
    assert sweep.time_above(data, "v(x)", VDD / 2, 50e-9, 90e-9) == 0


def test_leads_centre_on_the_release():
    print("edge 9.9 ns after SLEEP's crossing at a 10 ns lead, in_ok at 28.34 ns: leads 27.94 to 28.94 ns")
    probe = sweep.Run("sf_cold", 10e-9, VDD, facts={"edge_ns": 9.9, "in_ok_ns": 28.34})
    leads = sweep.sweep_leads(probe)
    assert len(leads) == 11
    assert leads[0] == pytest.approx(27.94e-9, abs=1e-15)
    assert leads[5] == pytest.approx(28.44e-9, abs=1e-15)
    assert leads[-1] == pytest.approx(28.94e-9, abs=1e-15)
    assert np.diff(leads) == pytest.approx(np.full(10, 100e-12), abs=1e-15)


def swept(points):
    """Finished runs at sf_cold from (lead ns, edge from in_ok ns, wwl_en peak V, READY's edge)."""
    return [sweep.Run("sf_cold", lead * 1e-9, VDD, facts={"edge_to_in_ok_ns": edge, "wwl_en_peak_v": enable,
                                                        "ready_edge": ready})
            for lead, edge, enable, ready in points]


def test_more_leads_fills_a_short_grid():
    print("edges from -0.40 to +0.30 ns: one 100 ps step on each side")
    runs = swept([(24.0, -0.4, 1.1, 2), (24.1, -0.3, 1.1, 2), (24.7, 0.3, 1.1, 2)])
    assert sweep.more_leads(runs) == pytest.approx([23.9e-9, 24.8e-9], abs=1e-15)


def test_more_leads_searches_coarsely_until_a_change():
    print("grid reached, control block always starting, sequencer never woken: 500 ps further each way")
    runs = swept([(23.5, -0.6, 1.1, 2), (24.0, -0.1, 1.1, 2), (24.5, 0.5, 1.1, 2)])
    assert sweep.more_leads(runs) == pytest.approx([23.0e-9, 25.0e-9], abs=1e-15)

    print("no coarse step past 4 ns from the crossing")
    runs = swept([(20.4, -3.7, 1.1, 2), (24.0, -0.1, 1.1, 2), (27.8, 3.8, 1.1, 2)])
    assert sweep.more_leads(runs) == []


def test_more_leads_fills_the_first_change_in_100_ps():
    print("control idle at -1.1 ns, sequencer woken at +1.0 ns: 100 ps steps across both gaps")
    runs = swept([(23.0, -1.1, 0.1, 2), (23.5, -0.6, 1.1, 2), (24.0, -0.1, 1.1, 2), (24.5, 0.5, 1.1, 2),
                  (25.0, 1.0, 1.1, 1)])
    expected = [23.4e-9, 23.3e-9, 23.2e-9, 23.1e-9, 24.6e-9, 24.7e-9, 24.8e-9, 24.9e-9]
    assert sweep.more_leads(runs) == pytest.approx(expected, abs=1e-15)

    print("both changes already 100 ps apart: nothing to add")
    runs = swept([(23.0, -1.1, 0.1, 2), (23.1, -1.0, 1.1, 2), (24.0, -0.1, 1.1, 2), (24.5, 0.5, 1.1, 2),
                  (24.6, 0.6, 1.1, 1), (25.1, 1.1, 1.1, 1)])
    assert sweep.more_leads(runs) == []


def test_more_leads_waits_for_failed_runs():
    print("a run without figures stops the extension")
    runs = swept([(24.0, -0.4, 1.1, 2), (24.7, 0.3, 1.1, 2)])
    runs.append(sweep.Run("sf_cold", 24.8e-9, VDD, problem="no CPU time"))
    assert sweep.more_leads(runs) == []


def test_machine_jobs_from_cores_and_memory(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24000000 kB\nMemFree:        1000 kB\n")
    assert sweep.machine_jobs(meminfo, cores=8) == 8
    assert sweep.machine_jobs(meminfo, cores=2) == 2
    meminfo.write_text("MemTotal:       8000000 kB\n")
    assert sweep.machine_jobs(meminfo, cores=8) == 2
    meminfo.write_text("MemTotal:       1000000 kB\n")
    assert sweep.machine_jobs(meminfo, cores=8) == 1


def test_machine_jobs_refuse_missing_or_garbled_meminfo(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.machine_jobs(tmp_path / "none", cores=8)
    garbled = tmp_path / "meminfo"
    garbled.write_text("MemTotal: lots\n")
    with pytest.raises(sweep.SweepError):
        sweep.machine_jobs(garbled, cores=8)
