# Datasheet plots

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import snm_square  # noqa: E402

PLOTS = ["datasheet_access_vdd.png", "datasheet_failure_vdd.png", "datasheet_butterfly.png", "datasheet_wake.png"]


def snm_run(folder, name, post):
    run = folder / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(post)
    shutil.copy(CASES / "snm_low_q.txt", run / snm_square.Q_SWEEP)
    shutil.copy(CASES / "snm_low_qb.txt", run / snm_square.QB_SWEEP)
    return run


def stage(folder, sweep="datasheet_sweep.csv", macro="datasheet_macro.txt"):
    (folder / "sweep").mkdir()
    shutil.copy(CASES / sweep, folder / "sweep" / datasheet_plots.SWEEP_TABLE)
    snm_run(folder / "snm", "sf_cold_temp_0_vdd_1.08_sample_3", "hold_mv = 380.5\n")
    snm_run(folder / "snm", "ss_cold_temp_70_vdd_1.08_sample_1", "hold_mv = 375.0\n")
    (folder / "powerdown" / "tt").mkdir(parents=True)
    shutil.copy(CASES / macro, folder / "powerdown" / "tt" / datasheet_plots.WAVEFORM)


def run_script(folder):
    words = [sys.executable, str(SCRIPT), "--sweep", str(folder / "sweep"), "--corners", "tt,ss_cold",
             "--snm", str(folder / "snm"), "--powerdown", str(folder / "powerdown"), "--wake-corner", "tt",
             "--schedule", str(CASES / "datasheet_schedule.json"), "--out", str(folder / "out")]
    print(f"running {SCRIPT.name} on {folder}")
    done = subprocess.run(words, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_worst_sample_in_either_order(tmp_path):
    for first, second in ((250.0, 260.0), (260.0, 250.0)):
        print(f"sample 1 at {first} mV, sample 2 at {second} mV")
        folder = tmp_path / f"{first:g}"
        snm_run(folder, "sf_cold_temp_0_vdd_1.08_sample_1", f"lobe_low_mv = 400\nhold_mv = {first}\n")
        snm_run(folder, "sf_cold_temp_0_vdd_1.08_sample_2", f"hold_mv = {second}\nlobe_high_mv = 400\n")
        hold, run, match = datasheet_plots.worst_sample(folder)
        assert hold == 250.0
        assert match["sample"] == ("1" if first < second else "2")
        assert run.name.endswith(f"_sample_{match['sample']}")


def test_worst_sample_named_in_title():
    match = datasheet_plots.RUN.fullmatch("sf_cold_temp_0_vdd_1.08_sample_12")
    print(datasheet_plots.describe_run(match))
    assert datasheet_plots.describe_run(match) == "sf_cold, 0 C, 1.08 V, sample 12"


def test_zero_probabilities_at_the_floor():
    values, count = datasheet_plots.floored([0.0, 1e-40, 1e-30, 2e-5])
    print(f"floored: {values}, {count} raised")
    assert list(values) == [1e-30, 1e-30, 1e-30, 2e-5]
    assert count == 2


def test_sweep_table_sorted_by_supply():
    table = datasheet_plots.read_sweep(CASES / "datasheet_sweep.csv", ["tt", "ss_cold"])
    assert list(table) == ["tt", "ss_cold"]
    assert list(table["tt"]["vdd"]) == [1.08, 1.2, 1.32]
    assert list(table["tt"]["access_ns"]) == [6.5, 4.0, 3.0]
    assert list(table["ss_cold"]["p_bit"]) == [2e-4, 1e-40, 5e-20]


def test_sweep_table_without_a_corner_fails():
    with pytest.raises(datasheet_plots.PlotError, match="ff_hot"):
        datasheet_plots.read_sweep(CASES / "datasheet_sweep.csv", ["tt", "ff_hot"])


def test_sweep_table_without_access_fails():
    with pytest.raises(datasheet_plots.PlotError, match="access_ns"):
        datasheet_plots.read_sweep(CASES / "datasheet_sweep_no_access.csv", ["tt", "ss_cold"])


def test_wake_window_from_the_schedule():
    window = datasheet_plots.wake_window(CASES / "datasheet_macro.txt", CASES / "datasheet_schedule.json")
    assert window["time"][0] == pytest.approx(-20.0)
    assert window["time"][-1] == pytest.approx(240.0)
    assert len(window["time"]) == 27


def test_waveforms_without_vddp_fail():
    with pytest.raises(datasheet_plots.PlotError, match="xdut.vddp"):
        datasheet_plots.wake_window(CASES / "datasheet_macro_no_vddp.txt", CASES / "datasheet_schedule.json")


def test_post_log_without_hold_fails(tmp_path):
    snm_run(tmp_path, "tt_temp_0_vdd_1.08_sample_1", "hold_mv = 301.5\n")
    run = snm_run(tmp_path, "tt_temp_0_vdd_1.08_sample_2", "")
    shutil.copy(CASES / "datasheet_post_no_hold.log", run / "post.log")
    with pytest.raises(datasheet_plots.PlotError, match="no hold_mv"):
        datasheet_plots.worst_sample(tmp_path)


def test_garbled_hold_fails(tmp_path):
    snm_run(tmp_path, "tt_temp_0_vdd_1.08_sample_1", "hold_mv = 3o1.5\n")
    with pytest.raises(datasheet_plots.PlotError, match="not a number"):
        datasheet_plots.worst_sample(tmp_path)


def test_whole_run_writes_four_small_plots(tmp_path):
    stage(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 0
    assert "ss_cold_temp_70_vdd_1.08_sample_1" in done.stdout
    for name in PLOTS:
        path = tmp_path / "out" / name
        assert f"wrote {path}" in done.stdout
        assert path.stat().st_size < 100_000
        assert png_size(path) == (640, 400)


def test_bad_input_writes_no_plot(tmp_path):
    stage(tmp_path, sweep="datasheet_sweep_no_access.csv", macro="datasheet_macro_no_vddp.txt")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "access_ns" in done.stderr and "xdut.vddp" in done.stderr
    assert not (tmp_path / "out").exists()
