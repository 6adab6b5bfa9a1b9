"""Error model sweep: reading the margin runs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import model_sweep as sweep  # noqa: E402


def write_values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},ns,configured" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_values_keys_by_row_and_supply(tmp_path):
    csv_path = tmp_path / "values.csv"
    write_values(csv_path, [("write", "fs_cold vdd=1.0 sample 1", 24.8), ("write", "fs_cold vdd=1.0 sample 2", 27.7),
                            ("write", "fs_cold vdd=1.32 sample 1", 3.0), ("hold_snm", "fs_cold vdd=1.0 sample 1", 300)])
    values = sweep.read_values(csv_path, {"write"})
    assert values == {("write", 1.0): [24.8, 27.7], ("write", 1.32): [3.0]}


def make_runs(folder, figures):
    for name, text in figures.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "post.log").write_text(text)


def test_read_runs_by_supply_and_temperature(tmp_path):
    make_runs(tmp_path, {"sf_cold_temp_0_vdd_1.08_sample_1": "lobe_low_mv = 260\nhold_mv = 255.5\n",
                         "sf_cold_temp_70_vdd_1.08_sample_1": "hold_mv = 300.25\n",
                         "sf_cold_temp_0_vdd_1.08_sample_2": "hold_mv = 270\n"})
    runs = sweep.read_runs(tmp_path, "hold_mv", "post.log")
    assert sorted(runs[1.08, 0.0]) == [255.5, 270]
    assert runs[1.08, 70.0] == [300.25]


def test_read_runs_fails_on_a_missing_or_garbled_figure(tmp_path):
    make_runs(tmp_path / "missing", {"tt_vdd_1.2": "access_ns_typo = 4\n"})
    with pytest.raises(sweep.SweepError):
        sweep.read_runs(tmp_path / "missing", "access_ns", "post.log")
    make_runs(tmp_path / "garbled", {"tt_vdd_1.2": "access_ns = four\n"})
    with pytest.raises(sweep.SweepError):
        sweep.read_runs(tmp_path / "garbled", "access_ns", "post.log")


def test_write_margin_counts_from_the_pulse():
    to_margin = sweep.MARGINS["write"][2]
    assert to_margin(24.8) == pytest.approx(15.2)
    assert to_margin(45.0) == pytest.approx(-5.0)


def test_corner_margins_need_every_sample(tmp_path):
    rows = []
    for vdd in sweep.SUPPLIES:
        for sample in (1, 2):
            for row in ("write", "halfselect_column", "halfselect_row"):
                rows.append((row, f"tt vdd={vdd:g} sample {sample}", 10 + sample))
    write_values(tmp_path / "cells" / "spec" / "values.csv", rows)
    snm = tmp_path / "snm" / "spec" / "snm"
    for vdd in sweep.SUPPLIES:
        pairs = ((0, (300, 400)), (70, (250, 260))) if vdd == 1.0 else ((0, (250, 260)), (70, (300, 400)))
        for temp, values in pairs:
            make_runs(snm, {f"tt_temp_{temp}_vdd_{vdd:g}_sample_{k}": f"hold_mv = {value}\n" for k, value in enumerate(values, 1)})
    margins = sweep.corner_margins(tmp_path, "tt", samples=2)
    assert margins["write", 1.0] == pytest.approx([29, 28])
    # The wide pair (mean 350, sigma 71) fails more often than the narrow one (mean 255, sigma 7.1), at either temperature
    assert sorted(margins["hold_snm", 1.2]) == [300, 400]
    assert sorted(margins["hold_snm", 1.0]) == [300, 400]
    with pytest.raises(sweep.SweepError):
        sweep.corner_margins(tmp_path, "tt", samples=3)
