"""Error model equations and block reductions"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "scripts")]

import hoiram_model as model  # noqa: E402
import model_bench  # noqa: E402


# Access equation

def test_bitline_time_hand_case():
    # 30 fF discharged by 0.9 V with 30 uA read and 0.3 uA leakage: 27 fC / 29.7 uA
    assert model.bitline_time(30e-15, 0.9, 30e-6, 0.3e-6) == pytest.approx(0.909091e-9, rel=1e-5)


def test_bitline_time_rejects_leakage_above_read():
    with pytest.raises(model.ModelError):
        model.bitline_time(30e-15, 0.9, 0.3e-6, 30e-6)
    with pytest.raises(model.ModelError):
        model.bitline_time(-30e-15, 0.9, 30e-6, 0.3e-6)
    with pytest.raises(model.ModelError):
        model.bitline_time(30e-15, float("nan"), 30e-6, 0.3e-6)


def test_access_is_the_sum_of_its_parts():
    assert model.access_time(9.58e-9, 0.757e-9, 2.065e-9) == pytest.approx(12.402e-9)
    with pytest.raises(model.ModelError):
        model.access_time(9.58e-9, -0.757e-9, 2.065e-9)


def test_error_is_relative_to_the_transistors():
    assert model.error_pct(12.4, 14.67) == pytest.approx(15.474, abs=1e-3)
    assert model.error_pct(14.67, 12.4) == pytest.approx(18.306, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.error_pct(12.4, 0)


# Failure probability

@pytest.mark.parametrize("x, expected", [(0, 0.5), (1, 0.8413447461), (-3, 0.0013498980316), (1.96, 0.9750021049)])
def test_phi_known_points(x, expected):
    assert model.phi(x) == pytest.approx(expected, rel=1e-8)


def test_margin_failure():
    assert model.margin_failure(300, 100) == pytest.approx(0.0013498980, rel=1e-6)
    assert model.margin_failure(-100, 100) == pytest.approx(0.8413447461, rel=1e-8)
    with pytest.raises(model.ModelError):
        model.margin_failure(300, 0)


def test_margin_statistics():
    mu, sigma = model.margin_statistics([1, 2, 3, 4])
    assert (mu, sigma) == pytest.approx((2.5, 1.2909944))
    with pytest.raises(model.ModelError):
        model.margin_statistics([1])
    with pytest.raises(model.ModelError):
        model.margin_statistics([1, float("nan")])


def test_bit_and_macro_failure():
    assert model.bit_failure([0.1, 0.2]) == pytest.approx(0.28)
    assert model.bit_failure([1e-20, 2e-20]) == pytest.approx(3e-20)
    assert model.bit_failure([1.0, 0.2]) == 1.0
    assert model.macro_failure(1e-6) == pytest.approx(2.559673e-4, rel=1e-6)
    assert model.macro_failure(1e-6, bits=1) == pytest.approx(1e-6)
    with pytest.raises(model.ModelError):
        model.bit_failure([])
    with pytest.raises(model.ModelError):
        model.bit_failure([1.5])


def test_worst_in_both_orders():
    assert model.worst([12.98, 7.46]) == 12.98
    assert model.worst([7.46, 12.98]) == 12.98
    assert model.worst([255.8, 411.3], larger_is_worse=False) == 255.8
    assert model.worst([411.3, 255.8], larger_is_worse=False) == 255.8
    with pytest.raises(model.ModelError):
        model.worst([])


# Block reductions

def test_crossing_edges():
    time = np.linspace(0, 2e-9, 201)
    rising = np.clip(time / 1e-9, 0, 1) * 1.2
    assert model.crossing(time, rising, 0.6, 0, "rise") == pytest.approx(0.5e-9)
    assert model.crossing(time, 1.2 - rising, 0.6, 0, "fall") == pytest.approx(0.5e-9)
    with pytest.raises(model.ModelError):
        model.crossing(time, rising, 0.6, 0, "fall")


def test_pin_capacitance_of_a_linear_capacitor():
    # 10 fF charged from 0 to 1.2 V in 1 ns draws 12 uA for that nanosecond
    time = np.linspace(0, 3e-9, 301)
    volts = np.clip((time - 1e-9) / 1e-9, 0, 1) * 1.2
    current = np.where((time > 1e-9) & (time < 2e-9), -12e-6, 0.0)
    assert model.pin_capacitance(time, volts, current, 0.5e-9, 2.5e-9) == pytest.approx(10e-15, rel=0.02)
    with pytest.raises(model.ModelError):
        model.pin_capacitance(time, volts, current, 2.2e-9, 2.5e-9)


def test_trip_voltage_either_sweep_direction():
    v_in = np.linspace(0, 1.2, 241)
    v_out = 1.2 / (1 + np.exp((v_in - 0.4) / 0.02))
    assert model.trip_voltage(v_in, v_out, 1.2) == pytest.approx(0.4, abs=1e-3)
    assert model.trip_voltage(v_in[::-1], v_out[::-1], 1.2) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.trip_voltage(v_in, np.zeros_like(v_in), 1.2)


def test_effective_current():
    v = np.linspace(0, 1.2, 121)
    assert model.effective_current(v, np.full_like(v, 20e-6), 0.3, 1.2) == pytest.approx(20e-6)
    # I = k V: the time is (C / k) ln(high / low), so I_eff = k (high - low) / ln(high / low)
    k = 50e-6
    assert model.effective_current(v, k * v, 0.3, 1.2) == pytest.approx(k * 0.9 / math.log(4), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.effective_current(v, k * v, 0.3, 1.5)
    with pytest.raises(model.ModelError):
        model.effective_current(v, -k * v, 0.3, 1.2)


def test_separate_ramps():
    c, dc = 25e-15, 1e-6
    fast, slow = -0.5e9, -0.1e9
    capacitance, leak = model.separate_ramps([dc - c * fast], [dc - c * slow], fast, slow)
    assert capacitance[0] == pytest.approx(c) and leak[0] == pytest.approx(dc)
    with pytest.raises(model.ModelError):
        model.separate_ramps([dc - c * fast], [dc - c * slow], slow, fast)


def synthetic_probe(vdd=1.2, c=25e-15, keeper=1e-6, k_read=40e-6, v_trip=0.3):
    """Probe waveforms of the bitline deck for a line of known capacitance, keeper current and read current."""
    time = np.arange(0, 44e-9, 5e-12)
    volts = np.full_like(time, vdd)
    current = np.full_like(time, keeper)
    for name, start, length, wordline in model_bench.RAMPS:
        slope = -(1 - model_bench.RAMP_LOW) * vdd / length
        inside = (time >= start) & (time <= start + length)
        volts[inside] = vdd + slope * (time[inside] - start)
        read = k_read * volts[inside] / vdd if wordline else 0
        current[inside] = keeper - read - c * slope
    sense = vdd / (1 + np.exp((volts - v_trip) / 0.01))
    return {"time": time, "v(rbl)": volts, "i(vprobe)": current, "v(xcol.sense)": sense}


def test_bitline_known_line():
    vdd, c, keeper, k_read, v_trip = 1.2, 25e-15, 1e-6, 40e-6, 0.3
    line = model_bench.bitline(synthetic_probe(vdd, c, keeper, k_read, v_trip), vdd)
    assert line["c_rbl"] == pytest.approx(c, rel=0.01)
    assert line["v_trip"] == pytest.approx(v_trip, abs=2e-3)
    assert line["i_leak"] == pytest.approx(keeper, rel=0.01)
    # Discharge by k V / vdd - keeper from vdd to the trip point
    v = np.linspace(v_trip, vdd, 2001)
    expected = c * np.trapezoid(1 / (k_read * v / vdd - keeper), v)
    found = model.bitline_time(line["c_rbl"], line["dv_trip"], line["i_read"], line["i_leak"])
    assert found == pytest.approx(expected, rel=0.02)


def test_bitline_without_a_sense_trip_fails():
    table = synthetic_probe()
    table["v(xcol.sense)"] = np.zeros_like(table["time"])
    with pytest.raises(model.ModelError):
        model_bench.bitline(table, 1.2)


def test_missing_block_waveforms_fail(tmp_path):
    with pytest.raises(model_bench.macro_measure.MeasureError):
        model_bench.macro_measure.load(tmp_path / "bitline.txt")
    garbled = tmp_path / "column.txt"
    garbled.write_text("time v(dout)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(model_bench.macro_measure.MeasureError):
        model_bench.macro_measure.load(garbled)


def test_output_time_needs_both_traces():
    time = np.linspace(0, 40e-9, 4001)
    table = {"time": time, "v(xcol.rbl)": np.where(time > 14e-9, 0.1, 1.2), "v(dout)": np.where(time > 15e-9, 1.2, 0.0)}
    assert model_bench.output_time(table, 0.3, 1.2) == pytest.approx(1e-9, abs=2e-11)
    del table["v(dout)"]
    with pytest.raises(model_bench.macro_measure.MeasureError):
        model_bench.output_time(table, 0.3, 1.2)
