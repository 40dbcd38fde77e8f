# ------------------------------------------------------------------------------
# measure.py    threshold crossings, slews and charge from vectors
# ------------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


# ==============================================================================
# Crossings
# ==============================================================================
def crossing(time, voltage, level, rising, start, end, what):
    """First crossing of level in the given sense within [start, end]."""
    time, voltage = vectors(time, voltage, what)
    above = voltage >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for k in edges:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = voltage[k], voltage[k + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t < start:
            continue
        if t > end:
            break
        return float(t)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"{what}: no {sense} crossing of {level:.4g} V "
                       f"between {start * 1e9:.4f} ns and {end * 1e9:.4f} ns")


def vectors(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"{what}: vectors of unequal length or fewer than two points")
    return time, values


# the simulator's stop time is printed to 12 digits
END_ALLOWANCE = 1e-15


def settled(time, voltage, target, tolerance, at, what):
    """The signal must sit within tolerance of target at time at."""
    time, voltage = vectors(time, voltage, what)
    if not time[0] <= at <= time[-1] + END_ALLOWANCE:
        raise MeasureError(f"{what}: the run ends at {time[-1] * 1e9:.4f} ns, "
                           f"before {at * 1e9:.4f} ns")
    value = float(np.interp(at, time, voltage))
    if abs(value - target) > tolerance:
        raise MeasureError(f"{what}: {value:.4g} V at {at * 1e9:.4f} ns, "
                           f"not within {tolerance:.3g} V of {target:.4g} V")
    return value


# ==============================================================================
# Edges
# ==============================================================================
def edge(time, input_v, output_v, vdd, thresholds, input_rising, output_rising,
         start, end, what):
    """Delay and transition of one output edge caused by one input edge."""
    level_in = (thresholds.input_rise if input_rising else thresholds.input_fall) * vdd
    if output_rising:
        level_out = thresholds.output_rise * vdd
        lower = thresholds.slew_lower_rise * vdd
        upper = thresholds.slew_upper_rise * vdd
    else:
        level_out = thresholds.output_fall * vdd
        lower = thresholds.slew_lower_fall * vdd
        upper = thresholds.slew_upper_fall * vdd
    # the output may move before the input's threshold on a slow ramp, so its
    # crossings are searched from the start of the window
    t_in = crossing(time, input_v, level_in, input_rising, start, end, f"{what} input")
    t_out = crossing(time, output_v, level_out, output_rising, start, end, f"{what} output")
    if output_rising:
        t_first = crossing(time, output_v, lower, True, start, end, f"{what} output")
        t_last = crossing(time, output_v, upper, True, t_first, end, f"{what} output")
    else:
        t_first = crossing(time, output_v, upper, False, start, end, f"{what} output")
        t_last = crossing(time, output_v, lower, False, t_first, end, f"{what} output")
    return t_out - t_in, (t_last - t_first) / thresholds.slew_derate


# ==============================================================================
# Charge
# ==============================================================================
def charge(time, current, start, end, what):
    """Charge delivered into the circuit by a source over [start, end].

    ngspice gives a voltage source's current flowing into its positive node
    from the circuit, so the charge delivered is the negated integral.
    """
    time, current = vectors(time, current, what)
    if end > time[-1] >= end - END_ALLOWANCE:
        end = time[-1]
    if time[0] > start or time[-1] < end or end <= start:
        raise MeasureError(f"{what}: the run does not cover {start * 1e9:.4f} "
                           f"to {end * 1e9:.4f} ns")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.interp(t, time, current)
    return -float(np.trapezoid(i, t))
