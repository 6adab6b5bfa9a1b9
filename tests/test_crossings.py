"""Reading back the corner crossings: figures, worst values and runs that did not run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

WRITE = crossings.Bench("write", "crossings/hoiram.toml", 2, ("time_ns",))
HOLD = crossings.Bench("snm", "crossings/hoiram.toml", 3, ("hold_mv",))


def make_run(folder, bench, corner, values, log_values=None, timing="40.0 2.0 11.0"):
    """A run folder as signoff sim leaves it: one folder a sample, signoff's summary and the time file."""
    run = crossings.Run(bench, corner)
    for index, value in enumerate(values):
        sample = run.folder / "spec" / bench.name / f"{corner}_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"{bench.figures[0]} = {value}\nTotal analysis time (seconds) = 1.0\n"
                                        f"{bench.figures[0]} = 999\n")
    shown = log_values if log_values is not None else values[:1]
    run.log.write_text(f"{bench.name} {corner}: {bench.figures[0]}={shown[0]}\n"
                       f"row {bench.name}, met: {shown[0]} (at most 40) at {corner}\n")
    if timing is not None:
        run.timing.write_text(timing + "\n")
    return run


@pytest.fixture
def here(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_parse_figures_reads_numbers_and_stops_at_usage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("write1_ns = 3.25\nnot a figure\nwrite0_ns = 1.5e-1 s\n"
                   "Total elapsed time (seconds) = 4.0\nwrite1_ns = 100\n")
    assert crossings.parse_figures(log) == {"write1_ns": [3.25], "write0_ns": [0.15]}


def test_collect_reads_every_sample(here):
    run = make_run(here, WRITE, "ss_hot", [3.0, 4.5])
    crossings.collect(run)
    assert run.problems == []
    assert run.samples == 2
    assert run.figures == {"time_ns": [3.0, 4.5]}
    assert run.cpu_s == pytest.approx(42.0)
    assert run.wall_s == pytest.approx(11.0)


def test_collect_fails_on_a_garbled_figure(here):
    run = make_run(here, WRITE, "ss_hot", [3.0, "nan-ish"])
    crossings.collect(run)
    assert any("time_ns missing" in problem for problem in run.problems)


def test_collect_fails_without_time_file(here):
    run = make_run(here, WRITE, "ss_hot", [3.0, 4.0], timing=None)
    crossings.collect(run)
    assert run.problems and "missing" in run.problems[0]


def test_collect_fails_on_a_missing_sample(here):
    run = make_run(here, WRITE, "ss_hot", [3.0])
    crossings.collect(run)
    assert any("1 runs, expected 2" in problem for problem in run.problems)


def test_read_timing_fails_on_garbled_times(here):
    run = make_run(here, WRITE, "ss_hot", [3.0, 4.0], timing="Command terminated by signal 9")
    with pytest.raises(crossings.CrossingError):
        crossings.read_timing(run)


def judged(runs, figure):
    return next(verdict for verdict in crossings.judge(runs) if verdict["figure"] == figure)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_greatest_limit_in_both_orders(order):
    runs = [crossings.Run(WRITE, "ss_hot"), crossings.Run(WRITE, "ff_cold")]
    runs[0].figures = {"time_ns": [4.0, 41.0]}
    runs[1].figures = {"time_ns": [20.5, 1.0]}
    verdict = judged([runs[index] for index in order], "time_ns")
    assert verdict["worst"] == 41.0
    assert verdict["where"] == "ss_hot"
    assert not verdict["met"]
    assert verdict["missed_at"] == ["ss_hot"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mean_minus_three_sigma_of_a_least_limit_in_both_orders(order):
    runs = [crossings.Run(HOLD, "sf_hot"), crossings.Run(HOLD, "ff_cold")]
    runs[0].figures = {"hold_mv": [290.0, 300.0, 310.0]}  # mean 300, sigma 10: 270
    runs[1].figures = {"hold_mv": [100.0, 500.0, 900.0]}  # mean 500, sigma 400: -700
    verdict = judged([runs[index] for index in order], "hold_mv")
    assert verdict["worst"] == pytest.approx(-700.0)
    assert verdict["where"] == "ff_cold"
    assert verdict["missed_at"] == ["ff_cold"]


def test_three_sigma_known_answer_met():
    run = crossings.Run(HOLD, "sf_hot")
    run.figures = {"hold_mv": [290.0, 300.0, 310.0]}
    verdict = judged([run], "hold_mv")
    assert verdict["worst"] == pytest.approx(270.0)
    assert verdict["met"]
