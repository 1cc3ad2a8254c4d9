import math
import os
import sys
from pathlib import Path

import numpy as np

# DESIGN EQUATION
BOLTZMANN = 1.380649e-23  # J/K, exact in SI
CHARGE = 1.602176634e-19  # C, exact in SI
PNP_RATIO = 8
CHARGE_GAIN = 1.25  # OSC-CON charges with 0.8 I
RESISTOR_RATIO = 9  # R_C / R0
THRESHOLD_V = 0.5  # alpha * VREF
KELVIN = 273.15

# LOCK AND SETTLING RULES
LOCK_SPAN_S = 20e-6
LOCK_SPREAD = 0.002
LOCK_MIN_PERIODS = 10
WAKE_TOLERANCE = 0.002
SETTLED_PERIODS = 10
SETTLE_TOLERANCE = 0.01
LOOP_TAU_S = 2e-6  # VAF loop, twice the integrator's 1 us
CURRENT_TAU_S = 2e-6  # tail of the PTAT current after release
RESIDUAL_LIMIT = 5e-5
DRIFT_PERIODS = 8  # samples in each drift fit
SETTLED_MIN_PERIODS = 6
DESIGN_TOLERANCE = 0.10
FINAL_SHARE = 0.05  # last part of a trace averaged as its final value
MIN_ROWS = 4


class MeasurementError(Exception):
    pass


def design_ratio(celsius):
    thermal = BOLTZMANN * (np.asarray(celsius, dtype=float) + KELVIN) / CHARGE
    return CHARGE_GAIN * thermal * math.log(PNP_RATIO) * RESISTOR_RATIO / THRESHOLD_V


def design_temperature(ratio):
    volts_per_kelvin = CHARGE_GAIN * BOLTZMANN / CHARGE * math.log(PNP_RATIO) * RESISTOR_RATIO / THRESHOLD_V
    return np.asarray(ratio, dtype=float) / volts_per_kelvin - KELVIN


# READING
def read_wrdata(path, columns, min_rows=MIN_ROWS, end_time=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the first line is not a header that starts with time")
    wanted = ["time", *(name.lower() for name in columns if name.lower() != "time")]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number: {line.strip()[:80]}") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 2
        raise MeasurementError(f"{path}: time does not increase after row {where}")
    if end_time is not None and time[-1] < end_time * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.6g} s, before {end_time:.6g} s")
    return {name: data[:, names.index(name)] for name in wanted}


def read_meta(path, keys, optional=()):
    """Lines 'key = number' of a small file written by a deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if "=" not in line:
            continue
        key, value = (part.strip() for part in line.split("=", 1))
        try:
            found[key.lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}: '{line.strip()}' has no number") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"{path}: no line for {', '.join(missing)}")
    return {key: found[key] for key in (*keys, *optional) if key in found}


def supply_voltage(meta=None):
    """The corner supply from SIGNOFF_VDD, or else from a 'vdd = ' line of meta."""
    text = os.environ.get("SIGNOFF_VDD")
    if text:
        try:
            return float(text)
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if meta is not None and Path(meta).is_file():
        return read_meta(meta, ["vdd"])["vdd"]
    raise MeasurementError("SIGNOFF_VDD is not set" + (f" and {meta} gives no vdd" if meta else ""))


# EDGES AND RATIOS
def edges(time, volts, threshold, rising=True):
    """Crossing times of threshold, linearly interpolated."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    above = volts >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = volts[index], volts[index + 1]
    return time[index] + (threshold - start) / (stop - start) * (time[index + 1] - time[index])


def whole_period_frequency(rises, start, stop, name="clock"):
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 2:
        raise MeasurementError(f"{name} has {len(inside)} rising edges between {start:.6g} s and {stop:.6g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_ratio(ptat_rises, con_rises, start, stop):
    """f_ptat / f_con from whole periods of each clock inside the window."""
    return whole_period_frequency(ptat_rises, start, stop, "CLK_PTAT") / whole_period_frequency(con_rises, start, stop, "CLK_CON")


def period_ratios(ptat_rises, con_rises):
    """For each OSC-CON period: its midpoint, and OSC-PTAT's frequency there over OSC-CON's."""
    ptat_rises, con_rises = np.asarray(ptat_rises, dtype=float), np.asarray(con_rises, dtype=float)
    if len(ptat_rises) < 3 or len(con_rises) < 2:
        return np.empty(0), np.empty(0)
    ptat_middles = (ptat_rises[1:] + ptat_rises[:-1]) / 2
    ptat_frequency = 1 / np.diff(ptat_rises)
    con_middles = (con_rises[1:] + con_rises[:-1]) / 2
    con_periods = np.diff(con_rises)
    kept = (con_middles >= ptat_middles[0]) & (con_middles <= ptat_middles[-1])
    middles = con_middles[kept]
    return middles, np.interp(middles, ptat_middles, ptat_frequency) * con_periods[kept]


def locked_ratio(ptat_rises, con_rises, end, span=LOCK_SPAN_S, name="trace"):
    """Ratio over the last span of a run, refused unless the period ratios there hold still."""
    start = end - span
    middles, ratios = period_ratios(ptat_rises, con_rises)
    con_periods = [(a, b) for a, b in zip(con_rises[:-1], con_rises[1:]) if a >= start and b <= end]
    inside = ratios[(middles >= start) & (middles <= end)]
    if len(con_periods) < LOCK_MIN_PERIODS or len(inside) < LOCK_MIN_PERIODS:
        raise MeasurementError(f"{name}: {min(len(con_periods), len(inside))} OSC-CON periods in the last {span * 1e6:g} us, "
                               f"fewer than {LOCK_MIN_PERIODS}")
    spread = (inside.max() - inside.min()) / inside.mean()
    if spread > LOCK_SPREAD:
        raise MeasurementError(f"{name}: not locked, period ratios spread {spread * 100:.3f}% over the last {span * 1e6:g} us")
    return window_ratio(ptat_rises, con_rises, start, end)


# Slow states of a steady-state deck: V_C of each loop at its own clock's rising
# edge, and the voltage across R0 averaged over each OSC-CON period. The voltage
# across R0 carries a kick from every OSC-PTAT swap, and a sample at OSC-CON's
# edge caught it at a phase that beats between the clocks, which read as drift.
SLOW_STATES = {
    "v(xdut.xoscp.vc)": ("ptat", LOOP_TAU_S),
    "v(xdut.xoscc.vc)": ("con", LOOP_TAU_S),
    "dvbe": ("con", CURRENT_TAU_S, "mean"),
}


def clock_edges(wave, vdd, ptat="v(clk_ptat)", con="v(clk_con)"):
    time = wave["time"]
    return edges(time, wave[ptat], vdd / 2), edges(time, wave[con], vdd / 2)


# WAKE AND SETTLING
def wake_time(ptat_rises, con_rises, reference, run_end, tolerance=WAKE_TOLERANCE, settled_periods=SETTLED_PERIODS):
    """Time from reference until the period ratio stays within tolerance of its settled value."""
    ptat_rises, con_rises = np.asarray(ptat_rises), np.asarray(con_rises)
    middles, ratios = period_ratios(ptat_rises[ptat_rises >= reference], con_rises[con_rises >= reference])
    if len(ratios) < settled_periods + 1:
        raise MeasurementError(f"{len(ratios)} period ratios after the reference, too few for a settled value "
                               f"over {settled_periods} periods")
    settled = ratios[-settled_periods:].mean()
    outside = np.nonzero(np.abs(ratios - settled) > tolerance * abs(settled))[0]
    if len(outside) == 0:
        return middles[0] - reference
    if outside[-1] == len(ratios) - 1:
        return run_end - reference
    return middles[outside[-1] + 1] - reference


def period_spread(rises, start, stop, name="clock"):
    """Peak-to-peak spread of the whole periods inside the span, as a share of their mean."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < SETTLED_PERIODS + 1:
        raise MeasurementError(f"{name} has {max(len(inside) - 1, 0)} whole periods between {start:.6g} s and {stop:.6g} s, "
                               f"fewer than {SETTLED_PERIODS}")
    periods = np.diff(inside)
    return (periods.max() - periods.min()) / periods.mean()


def settling_time(time, values, reference, design, tolerance=SETTLE_TOLERANCE, design_tolerance=DESIGN_TOLERANCE):
    """Time from reference until the trace stays within tolerance of its final value.

    The run length is returned when the final value is more than design_tolerance off the
    design value, so that a loop stuck at zero never reads as settled.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if design == 0:
        raise MeasurementError("the design value is zero")
    if reference < time[0] or reference >= time[-1]:
        raise MeasurementError(f"the reference {reference:.6g} s lies outside the trace ({time[0]:.6g} to {time[-1]:.6g} s)")
    run_length = time[-1] - reference
    after = time >= reference
    time, values = time[after], values[after]
    tail = time >= time[-1] - FINAL_SHARE * run_length
    if tail.sum() >= 2:
        final = np.trapezoid(values[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    else:
        final = values[-1]
    if abs(final - design) > design_tolerance * abs(design):
        return run_length
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return run_length
    bound = final + math.copysign(tolerance * abs(final), values[last] - final)
    share = (bound - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last]) - reference


# SETTLING ON THE SLOW STATES
def running_integral(time, values):
    """Trapezoidal integral of a trace from its first point to each point."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))


def period_means(time, values, edges):
    """Mean of a trace over each interval between consecutive edges, placed at the interval's end."""
    time = np.asarray(time, dtype=float)
    integral = running_integral(time, values)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if len(edges) < 2:
        return edges[:0], edges[:0]
    return edges[1:], np.diff(np.interp(edges, time, integral)) / np.diff(edges)


def sample_at(time, values, instants):
    """Values of a trace at the given instants, linearly interpolated."""
    time, instants = np.asarray(time, dtype=float), np.asarray(instants, dtype=float)
    inside = instants[(instants >= time[0]) & (instants <= time[-1])]
    return inside, np.interp(inside, time, np.asarray(values, dtype=float))


def drift_errors(sample_times, values, tau, scale, window=DRIFT_PERIODS):
    """Residual ratio error implied by each window of samples: |slope| * tau / scale.

    A straight line is fitted to each run of window consecutive samples, so that
    the period-to-period ripple of a sampled state does not read as drift.
    """
    sample_times, values = np.asarray(sample_times, dtype=float), np.asarray(values, dtype=float)
    if scale <= 0:
        raise MeasurementError(f"the scale of a settling record is {scale:.6g}, not positive")
    count = len(values) - window + 1
    if count < 1:
        return np.empty(0)
    errors = np.empty(count)
    for start in range(count):
        slope = np.polyfit(sample_times[start:start + window], values[start:start + window], 1)[0]
        errors[start] = abs(slope) * tau / scale
    return errors


def window_middles(count, window=DRIFT_PERIODS):
    return np.arange(count) + window // 2


def settled_from(sample_times, values, tau, scale, limit=RESIDUAL_LIMIT, window=DRIFT_PERIODS, name="record"):
    """First sample time after which every drift window implies an error below limit."""
    sample_times = np.asarray(sample_times, dtype=float)
    errors = drift_errors(sample_times, values, tau, scale, window)
    if len(errors) == 0:
        raise MeasurementError(f"{name}: {len(sample_times)} samples, fewer than one drift window of {window}")
    failing = np.nonzero(errors >= limit)[0]
    if len(failing) == 0:
        return sample_times[0], errors
    if failing[-1] == len(errors) - 1:
        raise MeasurementError(f"{name}: still drifting at the end of the run, "
                               f"implied error {errors[-1] * 100:.4f}% against {limit * 100:g}%")
    # The fit gives the drift at the middle of its window, so the settled span starts there.
    return sample_times[failing[-1] + 1 + window // 2], errors


def whole_periods_between(rises, start, stop):
    """Count of whole periods of a clock that lie inside the span."""
    rises = np.asarray(rises, dtype=float)
    return int(np.count_nonzero((rises[:-1] >= start) & (rises[1:] <= stop)))


def settled_ratio(wave, vdd, states, name="trace", limit=RESIDUAL_LIMIT, min_periods=SETTLED_MIN_PERIODS):
    """Ratio averaged over the span in which every slow state has settled.

    states maps a column to (clock, tau) or (clock, tau, "mean"): the column is
    sampled at the rising edges of that clock ("ptat" or "con"), or averaged over
    each of its periods, and judged against its own mean.
    Returns the ratio, the start of the settled span and the worst implied error in it.
    """
    ptat, con = clock_edges(wave, vdd)
    rises = {"ptat": ptat, "con": con}
    time, end = wave["time"], wave["time"][-1]
    start, worst = time[0], 0.0
    for column, (clock, tau, *how) in states.items():
        sample = period_means if how == ["mean"] else sample_at
        instants, values = sample(time, wave[column], rises[clock])
        scale = abs(float(np.mean(values))) if len(values) else 0.0
        begins, errors = settled_from(instants, values, tau, scale, limit, name=f"{name}, {column}")
        start = max(start, begins)
        kept = errors[instants[window_middles(len(errors))] >= begins]
        worst = max(worst, float(kept.max()) if len(kept) else 0.0)
    periods = whole_periods_between(con, start, end)
    if periods < min_periods:
        raise MeasurementError(f"{name}: settled only {periods} OSC-CON periods before the end, fewer than {min_periods}")
    return window_ratio(ptat, con, start, end), start, worst


# TRIM
def two_point_errors(temperatures, ratios, low=0.0, high=85.0):
    """Errors in C of each point after a linear trim through the points at low and high."""
    temperatures, ratios = np.asarray(temperatures, dtype=float), np.asarray(ratios, dtype=float)
    try:
        low_ratio, high_ratio = (ratios[np.nonzero(temperatures == value)[0][0]] for value in (low, high))
    except IndexError:
        raise MeasurementError(f"the trim needs points at {low:g} and {high:g} C") from None
    if high_ratio == low_ratio:
        raise MeasurementError("the ratio does not change between the trim points")
    trimmed = low + (ratios - low_ratio) * (high - low) / (high_ratio - low_ratio)
    return trimmed - temperatures


# REPORTING
def report(name, value):
    print(f"{name} = {value:.8g}")


def run_post(main):
    """Run a post script's main, turning a failed measurement into a message and exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        raise SystemExit(1) from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is no folder")
    return Path(folder)
