"""Macro read-back measurement"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import macro_measure  # noqa: E402

VDD = 1.2
CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "macro_measure.py"


def ramp(time, start, stop, high_at_start, high_at_end, edge=0.2e-9):
    """A level that moves from one rail to the other over edge, starting at start."""
    begin, end = (VDD if high_at_start else 0.0), (VDD if high_at_end else 0.0)
    return np.interp(time, [start, start + edge], [begin, end]) if start < stop else np.full_like(time, begin)


def table(doutputs, clock_edges, current=-10e-6, sleep_fall=None):
    time = np.linspace(0, 400e-9, 40001)
    clock = np.zeros_like(time)
    for edge in clock_edges:
        clock = np.maximum(clock, np.interp(time, [edge - 0.1e-9, edge + 0.1e-9, edge + 50e-9, edge + 50.2e-9], [0, VDD, VDD, 0], left=0, right=0))
    data = {"time": time, "v(clk)": clock, "i(vvdd)": np.full_like(time, current)}
    data["v(sleep)"] = np.where(time < sleep_fall, VDD, 0.0) if sleep_fall else np.zeros_like(time)
    for bit in range(16):
        data[f"v(dout{bit})"] = doutputs(bit, time)
    return data


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_access_is_the_last_crossing_to_the_right_value():
    print("known access: bit 3 settles 6 ns after the edge, the others 2 ns")

    def dout(bit, time):
        return ramp(time, 100e-9 + (6e-9 if bit == 3 else 2e-9), 1, False, True)

    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF}]}
    figures = macro_measure.measure(schedule, table(dout, [100e-9]), VDD)
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(6.1, abs=0.05)


def test_a_dip_before_the_final_value_counts():
    print("a 1 that dips to 0 and comes back at 9 ns is valid at 9 ns, not at 0")

    def dout(bit, time):
        dip = ramp(time, 101e-9, 1, True, False)
        back = ramp(time, 109e-9, 1, False, True)
        return np.where(time < 105e-9, dip, back)

    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF}]}
    figures = macro_measure.measure(schedule, table(dout, [100e-9]), VDD)
    assert figures["access_ns"] == pytest.approx(9.1, abs=0.05)


def test_worst_read_is_taken_in_either_order():
    for slow_first in (True, False):
        print(f"two reads, the slow one {'first' if slow_first else 'second'}")
        delays = (8e-9, 3e-9) if slow_first else (3e-9, 8e-9)

        def dout(bit, time, delays=delays):
            first = ramp(time, 100e-9 + delays[0], 1, False, True)
            second = ramp(time, 300e-9 + delays[1], 1, True, False)
            return np.where(time < 250e-9, first, second)

        schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF},
                              {"edge": 300e-9, "until": 399e-9, "word": 0x0000}]}
        figures = macro_measure.measure(schedule, table(dout, [100e-9, 300e-9]), VDD)
        assert figures["access_ns"] == pytest.approx(8.1, abs=0.05)


def test_wrong_bits_are_counted():
    print("bits 0 and 9 stay low in a read of 0xFFFF")

    def dout(bit, time):
        return ramp(time, 102e-9, 1, False, bit not in (0, 9))

    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF}]}
    assert macro_measure.measure(schedule, table(dout, [100e-9]), VDD)["errors"] == 2


def test_either_word_is_judged_against_the_nearest():
    print("0x00FF read where 0x00FF or 0xFF00 may stand passes; 0x0F0F fails with 8 wrong bits either way")

    def dout(word):
        return lambda bit, time: ramp(time, 102e-9, 1, False, bool(word >> bit & 1))

    for order in ([0x00FF, 0xFF00], [0xFF00, 0x00FF]):
        schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": order[0], "either": order}]}
        assert macro_measure.measure(schedule, table(dout(0x00FF), [100e-9]), VDD)["errors"] == 0
        assert macro_measure.measure(schedule, table(dout(0x0F0F), [100e-9]), VDD)["errors"] == 8
        assert macro_measure.measure(schedule, table(dout(0x01FF), [100e-9]), VDD)["errors"] == 1


def test_edge_reference_is_the_rising_clock():
    print("a clock that only falls near the read edge is refused")

    def dout(bit, time):
        return ramp(time, 102e-9, 1, False, True)

    schedule = {"reads": [{"edge": 150e-9, "until": 200e-9, "word": 0xFFFF}]}
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure(schedule, table(dout, [100e-9]), VDD)


def test_power_current_and_wake():
    print("10 uA from 1.2 V is 12 uW; wake is sleep fall to the first good read")

    def dout(bit, time):
        return ramp(time, 104e-9, 1, False, True)

    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF}], "power": [0, 400e-9],
                "sleep_current": [{"name": "low", "from": 10e-9, "to": 50e-9, "high": []}], "wake": 60e-9}
    figures = macro_measure.measure(schedule, table(dout, [100e-9], sleep_fall=60e-9), VDD)
    assert figures["power_uw"] == pytest.approx(12.0, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(10.0, rel=0.01)
    assert figures["wake_ns"] == pytest.approx(44.1, abs=0.1)


def test_sleep_current_counts_high_pins_and_takes_the_larger_window():
    print("VDD gives 1 uA throughout; EN gives 3 uA, then sinks 0.5 uA while low")
    data = table(lambda bit, time: np.zeros_like(time), [], current=-1e-6)
    time = data["time"]
    data["i(ven)"] = np.where(time < 200e-9, -3e-6, 0.5e-6)
    data["i(vwe)"] = np.full_like(time, -2e-6)
    high = {"name": "high", "from": 50e-9, "to": 150e-9, "high": ["en"]}
    low = {"name": "low", "from": 250e-9, "to": 350e-9, "high": []}
    for windows in ([high, low], [low, high]):
        figures = macro_measure.measure({"reads": [], "held": [{"time": 10e-9, "word": 0}], "sleep_current": windows}, data, VDD)
        assert figures["idd_ua"] == pytest.approx(4.0, rel=0.01)
        assert figures["idd_high_ua"] == pytest.approx(4.0, rel=0.01)
        assert figures["idd_low_ua"] == pytest.approx(1.0, rel=0.01)
    print("a window naming a source that was not saved is refused")
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure({"reads": [], "held": [{"time": 10e-9, "word": 0}], "sleep_current": [high | {"high": ["a0"]}]}, data, VDD)


def test_rail_must_start_discharged():
    print("VDDP at 50 mV at the wake request passes a 0.1 V bound, at 0.3 V it is refused")
    data = table(lambda bit, time: np.zeros_like(time), [])
    schedule = {"reads": [], "held": [{"time": 10e-9, "word": 0}], "rail_start": [20e-9, 0.1]}
    data["v(xdut.vddp)"] = np.full_like(data["time"], 0.05)
    assert macro_measure.measure(schedule, data, VDD)["vddp_start_mv"] == pytest.approx(50, rel=0.01)
    data["v(xdut.vddp)"] = np.where(data["time"] < 100e-9, 0.3, 0.0)
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure(schedule, data, VDD)


def test_failed_read_gives_a_failing_wake():
    def dout(bit, time):
        return np.zeros_like(time)

    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF}], "wake": 60e-9}
    figures = macro_measure.measure(schedule, table(dout, [100e-9], sleep_fall=60e-9), VDD)
    assert figures["errors"] == 16 and figures["wake_ns"] > 100


def test_held_word_is_checked():
    print("DOUT must hold 0x00FF through power-down")

    def dout(bit, time):
        return np.full_like(time, VDD if bit < 8 else 0.0)

    held = {"reads": [], "held": [{"time": 300e-9, "word": 0x00FF}]}
    assert macro_measure.measure(held, table(dout, []), VDD)["errors"] == 0
    held["held"][0]["word"] = 0x0F0F
    assert macro_measure.measure(held, table(dout, []), VDD)["errors"] == 8


def test_script_reads_files_and_fails_on_bad_input(tmp_path):
    print("the script on a written table, then on a missing and a garbled one")

    def dout(bit, time):
        return ramp(time, 105e-9, 1, False, True)

    waves = tmp_path / "macro.txt"
    write_table(waves, table(dout, [100e-9]))
    schedule = CASES / "macro_one_read.json"
    env = {"SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, SCRIPT, schedule, waves], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    assert "errors = 0" in done.stdout and "access_ns = 5.1" in done.stdout

    missing = subprocess.run([sys.executable, SCRIPT, schedule, tmp_path / "none.txt"], capture_output=True, text=True, env=env)
    assert missing.returncode != 0

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0.1\n1e-9 abc\n")
    broken = subprocess.run([sys.executable, SCRIPT, schedule, garbled], capture_output=True, text=True, env=env)
    assert broken.returncode != 0

    cut = tmp_path / "cut.txt"
    data = table(dout, [100e-9])
    data.pop("v(dout7)")
    write_table(cut, data)
    short = subprocess.run([sys.executable, SCRIPT, schedule, cut], capture_output=True, text=True, env=env)
    assert short.returncode != 0 and "dout7" in short.stderr

    novdd = subprocess.run([sys.executable, SCRIPT, schedule, waves], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert novdd.returncode != 0


def test_output_hold_is_the_earliest_change():
    time = np.linspace(0, 400e-9, 40001)
    table = {"time": time, "v(clk)": np.where((time > 100e-9) & ((time - 100e-9) % 100e-9 < 50e-9), 1.2, 0.0)}
    reads = [{"edge": 200e-9, "until": 300e-9}, {"edge": 300e-9, "until": 400e-9}]
    for bit in range(16):
        # Bit 3 changes 0.8 ns after the second edge, every other bit 2 ns after the first
        change = 300.8e-9 if bit == 3 else 202e-9
        table[f"v(dout{bit})"] = np.where(time > change, 1.2, 0.0)
    assert macro_measure.output_hold(table, reads, 1.2) == pytest.approx(0.8e-9, abs=2e-11)
    assert macro_measure.output_hold(table, reads[::-1], 1.2) == pytest.approx(0.8e-9, abs=2e-11)
    for bit in range(16):
        table[f"v(dout{bit})"] = np.zeros_like(time)
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.output_hold(table, reads, 1.2)


def bank_table(delays, sleep_fall=None):
    """Reads at 100 and 300 ns: the first ends at 0xFFFF after delays[0], the second at 0x0000 after delays[1]."""
    def dout(bit, time):
        first = ramp(time, 100e-9 + delays[0], 1, False, True)
        second = ramp(time, 300e-9 + delays[1], 1, True, False)
        return np.where(time < 250e-9, first, second)

    data = table(dout, [100e-9, 300e-9])
    data["v(sleep3)"] = np.where(data["time"] < sleep_fall, VDD, 0.0) if sleep_fall else np.zeros_like(data["time"])
    return data


def test_first_read_after_a_wake_is_kept_out_of_access():
    for kinds in (("first", "read"), ("read", "first")):
        print(f"reads of kinds {kinds}, 7 ns then 3 ns")
        schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF, "kind": kinds[0]},
                              {"edge": 300e-9, "until": 399e-9, "word": 0x0000, "kind": kinds[1]}]}
        figures = macro_measure.measure(schedule, bank_table((7e-9, 3e-9)), VDD)
        slow, fast = (figures["first_read_ns"], figures["access_ns"]) if kinds[0] == "first" else \
            (figures["access_ns"], figures["first_read_ns"])
        assert slow == pytest.approx(7.1, abs=0.05) and fast == pytest.approx(3.1, abs=0.05)


def test_held_read_fails_on_any_crossing():
    print("a read of a sleeping bank: DOUT must keep 0xFFFF; a word that falls in the cycle counts every bit")
    held = {"edge": 300e-9, "until": 399e-9, "word": 0xFFFF, "kind": "held"}
    data = bank_table((2e-9, 3e-9))
    figures = macro_measure.measure({"reads": [held]}, data, VDD)
    assert figures["errors"] == 16 and "access_ns" not in figures

    def dip(bit, time):
        return np.where((time > 305e-9) & (time < 310e-9) & (bit == 4), 0.0, VDD)

    data = table(dip, [100e-9, 300e-9])
    assert macro_measure.measure({"reads": [held]}, data, VDD)["errors"] == 1
    data = table(lambda bit, time: np.full_like(time, VDD), [100e-9, 300e-9])
    assert macro_measure.measure({"reads": [held]}, data, VDD)["errors"] == 0


def test_output_hold_skips_the_first_read():
    print("the first read's change crosses 2.1 ns after its edge, the second's 5.1 ns")
    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF},
                          {"edge": 300e-9, "until": 399e-9, "word": 0x0000}], "output_hold_from": 1}
    figures = macro_measure.measure(schedule, bank_table((2e-9, 5e-9)), VDD)
    assert figures["t_oh_ns"] == pytest.approx(5.1, abs=0.05)
    schedule["output_hold_from"] = 0
    assert macro_measure.measure(schedule, bank_table((2e-9, 5e-9)), VDD)["t_oh_ns"] == pytest.approx(2.1, abs=0.05)


def test_wake_of_a_named_bank_ends_at_its_read():
    print("SLEEP3 falls at 250 ns; the read at 300 ns completes 4 ns later, so wake is 54 ns")
    schedule = {"reads": [{"edge": 100e-9, "until": 200e-9, "word": 0xFFFF},
                          {"edge": 300e-9, "until": 399e-9, "word": 0x0000, "kind": "first"}],
                "wake": {"pin": "sleep3", "time": 250e-9, "read": 1}}
    figures = macro_measure.measure(schedule, bank_table((2e-9, 4e-9), sleep_fall=250e-9), VDD)
    assert figures["wake_ns"] == pytest.approx(54.1, abs=0.1)
    print("a wake read that is wrong fails the wake")
    schedule["reads"][1]["word"] = 0xFFFF
    assert macro_measure.measure(schedule, bank_table((2e-9, 4e-9), sleep_fall=250e-9), VDD)["wake_ns"] > 1e3
    print("no fall of SLEEP3 at the request is refused")
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure(schedule, bank_table((2e-9, 4e-9)), VDD)


def test_wake_rail_must_start_discharged():
    schedule = {"reads": [{"edge": 300e-9, "until": 399e-9, "word": 0x0000, "kind": "first"}],
                "wake": {"pin": "sleep3", "time": 250e-9, "read": 0, "rail": "v(xdut.xbank3.vddp)", "rail_below": 0.1}}
    data = bank_table((2e-9, 4e-9), sleep_fall=250e-9)
    data["v(xdut.xbank3.vddp)"] = np.where(data["time"] < 260e-9, 0.02, VDD)
    assert macro_measure.measure(schedule, data, VDD)["vddp_start_mv"] == pytest.approx(20, rel=0.01)
    data["v(xdut.xbank3.vddp)"] = np.full_like(data["time"], 0.5)
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure(schedule, data, VDD)
    del data["v(xdut.xbank3.vddp)"]
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure(schedule, data, VDD)


def test_sleep_current_alone_and_the_highest_rail():
    print("no reads: the sleep current and the highest rail at the end, 30 mV")
    data = table(lambda bit, time: np.zeros_like(time), [], current=-0.5e-6)
    data["v(r0)"] = np.full_like(data["time"], 0.01)
    data["v(r1)"] = np.full_like(data["time"], 0.03)
    schedule = {"reads": [], "sleep_current": [{"name": "low", "from": 10e-9, "to": 50e-9, "high": []}]}
    for rails in (["v(r0)", "v(r1)"], ["v(r1)", "v(r0)"]):
        figures = macro_measure.measure(schedule | {"rails": rails}, data, VDD)
        assert figures["idd_ua"] == pytest.approx(0.5, rel=0.01)
        assert figures["rail_mv"] == pytest.approx(30, rel=0.01)
        assert "errors" not in figures
    with pytest.raises(macro_measure.MeasureError):
        macro_measure.measure({"reads": []}, data, VDD)
