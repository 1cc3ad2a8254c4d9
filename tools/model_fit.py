import math
import re
from pathlib import Path

import numpy as np

from measurement import MeasurementError, edges, running_integral

KELVIN = 273.15
REFERENCE_C = 37.0
DECAY_MIN, DECAY_MAX = 0.2, 0.8
NOISE_SHARE = 2e-5  # period-to-period ripple of a locked clock, as a share of its period
SETTLED_SHARE = 5e-5  # a last change this small bounds the remaining error to about 0.02%
CORRECTION_LIMIT = 2e-3


class LockError(MeasurementError):
    """A clock still far from lock at the end of its run."""


class StoppedError(MeasurementError):
    """A clock that ran no whole period in its block run."""


# CLOCK PERIOD AND DUTY
def clock_periods(time, volts, threshold, name="clock"):
    """Whole periods (rise to rise) and the high-time share of each, in time order."""
    rises = edges(time, volts, threshold, rising=True)
    falls = edges(time, volts, threshold, rising=False)
    if len(rises) < 2:
        raise StoppedError(f"{name} has {len(rises)} rising edges, fewer than one whole period")
    periods, duties = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasurementError(f"{name} has {len(inside)} falling edges in the period from {start:.6g} s")
        periods.append(stop - start)
        duties.append((inside[0] - start) / (stop - start))
    return np.array(periods), np.array(duties)


def settled_period(periods, name="clock", keep=2):
    """Limit of a period sequence that decays geometrically towards lock.

    The decay per period is fitted to the successive changes. When the last change
    is within SETTLED_SHARE, or no change stands out of the ripple of a locked
    clock, the last periods are averaged as they are.
    Returns the limit and its correction over the mean of the last keep periods.
    """
    periods = np.asarray(periods, dtype=float)
    if len(periods) < keep + 2:
        raise MeasurementError(f"{name} has {len(periods)} whole periods, fewer than {keep + 2}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasurementError(f"{name} has a period that is not a positive number")
    last = float(np.mean(periods[-keep:]))
    changes = np.diff(periods)
    noise = NOISE_SHARE * last
    earlier, later = changes[:-1], changes[1:]
    moving = np.abs(earlier) > 4 * noise
    if not np.any(moving) or abs(changes[-1]) < SETTLED_SHARE * last:
        return last, 0.0
    decay = float(np.sum(earlier[moving] * later[moving]) / np.sum(earlier[moving] ** 2))
    if not DECAY_MIN <= decay <= DECAY_MAX:
        raise LockError(f"{name} does not approach lock geometrically (decay {decay:.3f} a period)")
    # The last kept periods still lie on the decay, so their mean is moved to its limit.
    weights = decay ** np.arange(keep)[::-1]
    remaining = changes[-1] * decay / (1 - decay)
    correction = remaining * float(np.mean(1 / weights)) if abs(changes[-1]) > noise else 0.0
    limit = last + correction
    if abs(correction) > CORRECTION_LIMIT * limit:
        raise LockError(f"{name} is {abs(correction) / limit * 100:.3f}% from lock at the end of its run, "
                               f"more than {CORRECTION_LIMIT * 100:g}%")
    return limit, correction


def time_mean(time, values, start, stop):
    """Mean of a trace over a span, weighted by time, since the solver's steps are uneven."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the span {start:.6g} to {stop:.6g} s lies outside the trace")
    integral = running_integral(time, values)
    return float((np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start))


# FITS
def fit_unit_current(temperatures_c, currents, reference_c=REFERENCE_C):
    """I = I_ref T/T_ref (1 + a (T - T_ref) + b (T - T_ref)^2) through three points, T in kelvin."""
    temperatures_c, currents = _points(temperatures_c, currents, "unit current")
    kelvin = temperatures_c + KELVIN
    reference_k = reference_c + KELVIN
    scaled = currents * reference_k / kelvin
    square, linear, constant = np.polyfit(kelvin - reference_k, scaled, 2)
    if constant <= 0:
        raise MeasurementError("the unit current fit is not positive at the reference temperature")
    return {"current": constant, "linear": linear / constant, "square": square / constant}


def unit_current(fit, celsius, reference_c=REFERENCE_C):
    offset = celsius - reference_c
    return fit["current"] * (celsius + KELVIN) / (reference_c + KELVIN) * (1 + fit["linear"] * offset + fit["square"] * offset ** 2)


def fit_copy(temperatures_c, ratios, reference_c=REFERENCE_C):
    """Copy ratio = r + a (t - t_ref) + b (t - t_ref)^2 through three points."""
    temperatures_c, ratios = _points(temperatures_c, ratios, "copy ratio")
    square, linear, constant = np.polyfit(temperatures_c - reference_c, ratios, 2)
    return {"ratio": constant, "linear": linear, "square": square}


def fit_period(currents, periods):
    """Period = Q/I + t0 + s I through three points (I in uA, period in us, Q in pC)."""
    currents, periods = _points(currents, periods, "period")
    if np.any(currents <= 0):
        raise MeasurementError("a charging current is not positive")
    if len(set(np.round(currents, 12))) < 3:
        raise MeasurementError("the period fit needs three different currents")
    matrix = np.column_stack([1 / currents, np.ones_like(currents), currents])
    charge, time, slope = np.linalg.solve(matrix, periods)
    return {"charge": charge, "time": time, "slope": slope}


def period_of(fit, current):
    return fit["charge"] / current + fit["time"] + fit["slope"] * current


def _points(first, second, name):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != (3,) or second.shape != (3,):
        raise MeasurementError(f"the {name} fit takes exactly three points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"a {name} point is not a number")
    return first, second


# CODES
def code_step(temperatures_c, codes):
    """Worst temperature per LSB between neighbouring temperatures of a sweep."""
    temperatures_c, codes = np.asarray(temperatures_c, dtype=float), np.asarray(codes, dtype=float)
    if len(codes) < 2 or len(codes) != len(temperatures_c):
        raise MeasurementError(f"{len(codes)} codes for {len(temperatures_c)} temperatures")
    order = np.argsort(temperatures_c)
    steps = np.diff(codes[order])
    spans = np.diff(temperatures_c[order])
    if np.any(spans <= 0):
        raise MeasurementError("a temperature appears twice in the sweep")
    if np.any(steps <= 0):
        where = temperatures_c[order][1:][steps <= 0][0]
        raise MeasurementError(f"the code does not rise at {where:g} C")
    return float(np.max(spans / steps))


# FILES
def read_points(path, keys):
    """Lines 'name = number' written by the block deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip().strip('"')
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not 'name = number': {line[:80]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is not finite")
        found[match.group(1).lower()] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_conversions(lines, expected):
    """Temperature, code, error flag and time of each 'conversion' line of the model sweep."""
    pattern = re.compile(r"conversion temp_c = (\S+) code = (\d+) err = (\d) time_ns = (\S+)")
    rows = []
    for line in lines:
        match = pattern.search(line)
        if match:
            rows.append((float(match.group(1)), int(match.group(2)), int(match.group(3)), float(match.group(4))))
    if len(rows) != expected:
        raise MeasurementError(f"the model sweep printed {len(rows)} conversions, not {expected}")
    failed = [row[0] for row in rows if row[2]]
    if failed:
        raise MeasurementError(f"the model's conversion ended with err at {', '.join(f'{value:g}' for value in failed)} C")
    return rows
