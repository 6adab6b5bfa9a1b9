# Hoiram error model

import math

import numpy as np

WORDS = 16
BITS = 16
MACRO_BITS = WORDS * BITS


class ModelError(Exception):
    pass


# Read access

def bitline_time(c_rbl, dv_trip, i_read, i_leak):
    """t_bitline = C_RBL * dV_trip / (I_read - I_leak), in s, from F, V and A."""
    for name, value in (("C_RBL", c_rbl), ("dV_trip", dv_trip), ("I_read", i_read), ("I_leak", i_leak)):
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
    if c_rbl <= 0 or dv_trip <= 0:
        raise ModelError(f"C_RBL = {c_rbl:g} F and dV_trip = {dv_trip:g} V must be positive")
    if i_read <= i_leak:
        raise ModelError(f"the read current {i_read:g} A does not exceed the leakage {i_leak:g} A")
    return c_rbl * dv_trip / (i_read - i_leak)


def access_time(t_wordline, t_bitline, t_output):
    """t_access = t_wordline + t_bitline + t_output, in s."""
    for name, value in (("t_wordline", t_wordline), ("t_bitline", t_bitline), ("t_output", t_output)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value:g} s is not a positive time")
    return t_wordline + t_bitline + t_output


def error_pct(predicted, simulated):
    """|model - transistors| / transistors, in %."""
    if not simulated > 0:
        raise ModelError(f"the transistor figure {simulated:g} is not positive")
    return abs(predicted - simulated) / simulated * 100


# Failure probability of a Gaussian margin

def phi(x):
    """Standard normal cumulative distribution."""
    return 0.5 * math.erfc(-x / math.sqrt(2))


def margin_failure(mu, sigma):
    """P(margin < 0) = Phi(-mu / sigma) for a margin of mean mu and deviation sigma."""
    if not (math.isfinite(mu) and math.isfinite(sigma)) or sigma <= 0:
        raise ModelError(f"a margin needs a finite mean and a positive sigma, not {mu:g} and {sigma:g}")
    return phi(-mu / sigma)


def margin_statistics(values):
    """(mu, sigma) of a margin's samples, sigma with n - 1."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ModelError(f"a margin needs two or more finite samples, not {values}")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def bit_failure(probabilities):
    """P_bit = 1 - prod(1 - P_i) over a cell's margins, each failure taken as independent. Summed as logarithms,
    so that probabilities far below 1e-16 keep their size."""
    if not probabilities:
        raise ModelError("no margin to combine")
    survive = 0.0
    for p in probabilities:
        if not 0 <= p <= 1:
            raise ModelError(f"{p} is not a probability")
        survive += math.log1p(-p) if p < 1 else -math.inf
    return max(0.0, -math.expm1(survive))


def macro_failure(p_bit, bits=MACRO_BITS):
    """P_macro = 1 - (1 - P_bit)^N for N bits."""
    if not 0 <= p_bit <= 1:
        raise ModelError(f"{p_bit} is not a probability")
    if p_bit == 1:
        return 1.0
    return max(0.0, -math.expm1(bits * math.log1p(-p_bit)))


def worst(values, larger_is_worse=True):
    """The worst of a corner's or a read's figures."""
    values = list(values)
    if not values:
        raise ModelError("nothing to pick the worst of")
    return max(values) if larger_is_worse else min(values)


# Block results

def crossing(time, volts, level, start, direction):
    """First time after start where volts crosses level in direction 'rise' or 'fall', interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    for k in range(len(time) - 1):
        if time[k + 1] < start:
            continue
        a, b = volts[k] - level, volts[k + 1] - level
        if direction == "rise" and a < 0 <= b or direction == "fall" and a > 0 >= b:
            when = time[k] + (time[k + 1] - time[k]) * a / (a - b)
            if when >= start:
                return float(when)
    raise ModelError(f"no {direction} through {level:.3f} V after {start * 1e9:.3f} ns")


def pin_capacitance(time, volts, current, start, stop):
    """Charge over swing of a pin driven by a source: C = |integral of i dt| / |dV| over [start, stop]."""
    time, volts, current = (np.asarray(x, float) for x in (time, volts, current))
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ModelError(f"too few points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    swing = np.interp(stop, time, volts) - np.interp(start, time, volts)
    if abs(swing) < 0.1:
        raise ModelError(f"the pin swings only {swing:.3f} V")
    points = np.concatenate(([start], time[inside], [stop]))
    charge = np.trapezoid(np.interp(points, time, current), points)
    return abs(charge / swing)


def trip_voltage(v_in, v_out, vdd):
    """Input at which a stage's output crosses vdd/2, from a DC sweep in either direction."""
    v_in, v_out = np.asarray(v_in, float), np.asarray(v_out, float)
    order = np.argsort(v_in)
    v_in, v_out = v_in[order], v_out[order]
    above = v_out > vdd / 2
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if len(turns) != 1:
        raise ModelError(f"the output crosses vdd/2 {len(turns)} times in the sweep, not once")
    k = turns[0]
    return float(v_in[k] + (vdd / 2 - v_out[k]) * (v_in[k + 1] - v_in[k]) / (v_out[k + 1] - v_out[k]))


def effective_current(v_rbl, current, low, high):
    """The steady current that moves a capacitor from high to low in the same time as current(V):
    I_eff = (high - low) / integral of dV / I(V) over [low, high]."""
    v_rbl, current = np.asarray(v_rbl, float), np.asarray(current, float)
    order = np.argsort(v_rbl)
    v_rbl, current = v_rbl[order], current[order]
    if not v_rbl[0] <= low < high <= v_rbl[-1] + 1e-9:
        raise ModelError(f"the sweep from {v_rbl[0]:.3f} to {v_rbl[-1]:.3f} V does not cover {low:.3f} to {high:.3f} V")
    points = np.linspace(low, high, 201)
    values = np.interp(points, v_rbl, current)
    if np.any(values <= 0):
        raise ModelError("the discharge current is not positive over the whole swing")
    return (high - low) / np.trapezoid(1 / values, points)


def separate_ramps(i_fast, i_slow, slope_fast, slope_slow):
    """Capacitance and DC current of a line at each voltage, from the probe currents of two falling ramps:
    i = I_dc(V) + C(V) * (-dV/dt), currents out of the line into the probe."""
    if not slope_fast < slope_slow < 0:
        raise ModelError(f"the ramps must fall, the first faster: {slope_fast:g} and {slope_slow:g} V/s")
    i_fast, i_slow = np.asarray(i_fast, float), np.asarray(i_slow, float)
    capacitance = (i_fast - i_slow) / (slope_slow - slope_fast)
    if np.any(capacitance <= 0):
        raise ModelError("the faster ramp does not draw more current at every voltage")
    return capacitance, i_slow + capacitance * slope_slow
