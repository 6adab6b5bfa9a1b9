"""Bench run-time table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import runtime_table  # noqa: E402

LOG = """No. of Data Rows : 7656
Total analysis time (seconds) = {seconds}
Total DRAM available = 24101.316 MB.
Maximum ngspice program size = {size} MB.
Current ngspice program size =   10.855 MB.
"""


def write_log(folder, bench, point, seconds, size):
    path = folder / "spec" / bench / point / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(LOG.format(seconds=seconds, size=size))


def test_usage_reads_both_figures():
    print("one log with 754.3 s and 2421.2 MB")
    assert runtime_table.usage(LOG.format(seconds=754.3, size=2421.2)) == (754.3, 2421.2)


def test_largest_and_total_in_either_order(tmp_path):
    for order in ((100.0, 400.0), (400.0, 100.0)):
        print(f"two runs of {order[0]} s and {order[1]} s")
        folder = tmp_path / f"{order[0]:g}"
        write_log(folder, "pattern", "tt", order[0], 2000.0)
        write_log(folder, "pattern", "ss_cold", order[1], 2600.0)
        text = runtime_table.table(runtime_table.collect(folder))
        assert "| pattern | 2 | 400 | 500 | 2600 |" in text
        assert "| total | 2 | | 500 | 2600 |" in text


def test_total_adds_benches_and_names_those_without_a_report(tmp_path):
    print("march 300 s and pattern 120 s add to 420 s; snm has no report")
    write_log(tmp_path, "march", "tt", 300.0, 2500.0)
    write_log(tmp_path, "pattern", "tt", 120.0, 2400.0)
    silent = tmp_path / "spec" / "snm" / "tt_sample_1" / "run.log"
    silent.parent.mkdir(parents=True)
    silent.write_text("no usage here\n")
    without = set()
    text = runtime_table.table(runtime_table.collect(tmp_path, without))
    assert "| total | 2 | | 420 | 2500 |" in text
    assert without == {"snm"}


def test_missing_or_garbled_logs_fail(tmp_path):
    print("an empty folder, then a log with no usage report")
    with pytest.raises(runtime_table.TableError):
        runtime_table.collect(tmp_path)
    path = tmp_path / "spec" / "march" / "tt" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("Total analysis time (seconds) = abc\n")
    with pytest.raises(runtime_table.TableError):
        runtime_table.collect(tmp_path)
    with pytest.raises(runtime_table.TableError):
        runtime_table.usage(LOG.format(seconds=1, size=2) * 2)


def test_packing_known_answers_in_either_order():
    for order in ([10.0, 1.0, 1.0], [1.0, 1.0, 10.0]):
        print(f"runs of {order} s on two slots")
        assert runtime_table.packed(order, 2) == 10.0
    assert runtime_table.packed([3.0, 3.0, 3.0, 3.0], 2) == 6.0
    assert runtime_table.packed([3.0, 3.0, 3.0, 3.0], 1) == 12.0
    assert runtime_table.packed([5.0, 4.0, 3.0, 3.0, 3.0], 2) == 10.0


def test_packing_refuses_no_slot():
    with pytest.raises(runtime_table.TableError):
        runtime_table.packed([1.0], 0)


def test_elapsed_reads_each_log_and_fails_without_any(tmp_path):
    for point, seconds in (("tt", 100.5), ("ss_cold", 400.25)):
        path = tmp_path / "spec" / "pattern" / point / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"Total elapsed time (seconds) = {seconds} \nTotal analysis time (seconds) = 1\n")
    assert sorted(runtime_table.elapsed(tmp_path)) == [100.5, 400.25]
    with pytest.raises(runtime_table.TableError):
        runtime_table.elapsed(tmp_path / "none")
