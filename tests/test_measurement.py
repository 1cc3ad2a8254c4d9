import math

import numpy as np
import pytest
from conftest import clock_edges, settling_clock_edges, square_points, write_clocks, write_wave

import measurement as m

VDD = 1.8


# DESIGN EQUATION
def test_design_ratio_matches_hand_values():
    assert m.design_ratio(0) == pytest.approx(1.25 * 9 * 0.0235389 * math.log(8) / 0.5, rel=1e-4)
    assert m.design_ratio(0) == pytest.approx(1.1014, abs=1e-3)
    assert m.design_ratio(85) == pytest.approx(1.4443, abs=1e-3)
    assert m.design_ratio(37) == pytest.approx(1.2505, abs=1e-3)


def test_design_temperature_inverts_the_ratio():
    for celsius in (0.0, 20.0, 37.0, 60.0, 85.0):
        assert m.design_temperature(m.design_ratio(celsius)) == pytest.approx(celsius, abs=1e-9)
    assert m.design_temperature(m.design_ratio(37) * 1.01) > 37


# READING
def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(B)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n3e-9 7 8\n")
    wave = m.read_wrdata(path, ["v(b)", "V(A)"])
    assert list(wave["v(b)"]) == [2, 4, 6, 8]
    assert list(wave["v(a)"]) == [1, 3, 5, 7]
    assert list(wave["time"]) == [0, 1e-9, 2e-9, 3e-9]


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 1\n2e-9 1\n3e-9 1\n", "no column"),
    ("time v(a) v(b)\n0 1 1\n1e-9 1 1\n2e-9 1 1\n3e-9 1\n", "fields"),
    ("time v(a) v(b)\n0 1 1\n1e-9 1 x\n2e-9 1 1\n3e-9 1 1\n", "not a number"),
    ("time v(a) v(b)\n0 1 1\n2e-9 1 1\n1e-9 1 1\n3e-9 1 1\n", "does not increase"),
    ("time v(a) v(b)\n0 1 1\n1e-9 1 nan\n2e-9 1 1\n3e-9 1 1\n", "nan"),
    ("time v(a) v(b)\n0 1 1\n", "rows"),
    ("", "empty"),
    ("0 1 1\n1e-9 1 1\n2e-9 1 1\n3e-9 1 1\n", "header"),
])
def test_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(m.MeasurementError, match=message):
        m.read_wrdata(path, ["v(a)", "v(b)"])


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(m.MeasurementError, match="no such file"):
        m.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_refuses_a_run_that_stops_early(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-6 1\n2e-6 1\n3e-6 1\n")
    assert len(m.read_wrdata(path, ["v(a)"], end_time=3e-6)["time"]) == 4
    with pytest.raises(m.MeasurementError, match="before"):
        m.read_wrdata(path, ["v(a)"], end_time=4e-6)


def test_committed_cut_files_fail(cases):
    for name in ("cut_row.txt", "garbled.txt"):
        with pytest.raises(m.MeasurementError):
            m.read_wrdata(cases / name, ["v(clk_ptat)", "v(clk_con)"])


def test_meta_lines(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("i_design = 2e-6\nt_release = 1e-6\n")
    assert m.read_meta(path, ["i_design", "t_release"]) == {"i_design": 2e-6, "t_release": 1e-6}
    with pytest.raises(m.MeasurementError, match="t_ramp_end"):
        m.read_meta(path, ["t_ramp_end"])
    path.write_text("i_design = two\n")
    with pytest.raises(m.MeasurementError, match="no number"):
        m.read_meta(path, ["i_design"])


# EDGES
def test_edges_rising_and_falling_are_exact():
    rises, falls = clock_edges(1e6, 1e-6, 20e-6, phase=0.25, duty=0.3)
    time, volts = square_points(rises, falls, VDD, 20e-6)
    assert np.allclose(m.edges(time, volts, VDD / 2), rises, atol=1e-15, rtol=0)
    assert np.allclose(m.edges(time, volts, VDD / 2, rising=False), falls, atol=1e-15, rtol=0)
    assert not np.allclose(m.edges(time, volts, VDD / 2)[:5], falls[:5])


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 0.6, 1.8, 0.0])
    assert m.edges(time, volts, 0.9) == pytest.approx([1.25])
    assert m.edges(time, volts, 0.9, rising=False) == pytest.approx([2.5])


# RATIOS
@pytest.mark.parametrize("ptat_phase, con_phase", [(0.1, 0.7), (0.7, 0.1)])
def test_window_ratio_from_whole_periods(ptat_phase, con_phase):
    ptat = clock_edges(1.2e6, 1e-6, 60e-6, ptat_phase)[0]
    con = clock_edges(0.8e6, 1e-6, 60e-6, con_phase)[0]
    assert m.window_ratio(ptat, con, 5e-6, 55e-6) == pytest.approx(1.5, rel=1e-12)
    assert m.window_ratio(con, ptat, 5e-6, 55e-6) == pytest.approx(1 / 1.5, rel=1e-12)


def test_window_ratio_needs_two_edges():
    with pytest.raises(m.MeasurementError, match="CLK_CON"):
        m.window_ratio(np.arange(10) * 1e-6, np.array([3e-6]), 0, 10e-6)


@pytest.mark.parametrize("ptat_phase, con_phase", [(0.0, 0.5), (0.5, 0.0)])
def test_period_ratios_of_steady_clocks(ptat_phase, con_phase):
    ptat = clock_edges(1.1e6, 1e-6, 40e-6, ptat_phase)[0]
    con = clock_edges(0.8e6, 1e-6, 40e-6, con_phase)[0]
    middles, ratios = m.period_ratios(ptat, con)
    assert len(ratios) >= 28
    assert np.allclose(ratios, 1.375, rtol=1e-12)
    assert np.all(np.diff(middles) > 0)


def test_locked_ratio_accepts_steady_and_refuses_drift():
    ptat = clock_edges(1.0e6, 1e-6, 40e-6)[0]
    con = clock_edges(0.8e6, 1e-6, 40e-6, 0.3)[0]
    assert m.locked_ratio(ptat, con, 40e-6) == pytest.approx(1.25, rel=1e-12)
    drifting = settling_clock_edges(1.0e6, 0.02, 20e-6, 1e-6, 40e-6)[0]
    with pytest.raises(m.MeasurementError, match="not locked"):
        m.locked_ratio(drifting, con, 40e-6)
    with pytest.raises(m.MeasurementError, match="fewer than"):
        m.locked_ratio(ptat, con[con < 30e-6], 40e-6)


# WAKE
@pytest.mark.parametrize("ptat_phase, con_phase", [(0.0, 0.4), (0.4, 0.0)])
def test_wake_of_an_exponential_lock(ptat_phase, con_phase):
    # The ratio is 5% high at release and decays with 5 us, so it is within 0.2% after 5 us * ln(25).
    release, stop = 2e-6, 100e-6
    ptat = settling_clock_edges(1.2e6, 0.05, 5e-6, release, stop, ptat_phase)[0]
    con = clock_edges(0.8e6, release, stop, con_phase)[0]
    wake = m.wake_time(ptat, con, release, stop)
    assert 5e-6 * math.log(25) - 1e-6 < wake < 5e-6 * math.log(25) + 1.3e-6


def test_wake_of_a_falling_ratio():
    release, stop = 2e-6, 100e-6
    ptat = settling_clock_edges(1.2e6, -0.05, 5e-6, release, stop)[0]
    con = clock_edges(0.8e6, release, stop, 0.2)[0]
    assert m.wake_time(ptat, con, release, stop) == pytest.approx(16.1e-6, abs=1.3e-6)


def test_wake_that_never_settles_is_the_run_length():
    release, stop = 2e-6, 60e-6
    ptat = settling_clock_edges(1.2e6, 0.2, 20e-6, release, stop)[0]
    con = clock_edges(0.8e6, release, stop)[0]
    assert m.wake_time(ptat, con, release, stop) == pytest.approx(stop - release)


def test_wake_of_a_dead_oscillator_fails():
    con = clock_edges(0.8e6, 2e-6, 60e-6)[0]
    with pytest.raises(m.MeasurementError, match="too few"):
        m.wake_time(np.array([]), con, 2e-6, 60e-6)


# SETTLING
def test_settling_of_a_rising_current():
    time = np.linspace(0, 50e-6, 5001)
    current = np.where(time < 1e-6, 0.0, 2e-6 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    assert m.settling_time(time, current, 1e-6, 2e-6) == pytest.approx(1e-6 * math.log(100), abs=2e-8)


def test_settling_of_a_falling_current():
    time = np.linspace(0, 50e-6, 5001)
    current = 2e-6 * (1 + 0.5 * np.exp(-time / 2e-6))
    assert m.settling_time(time, current, 0.0, 2e-6) == pytest.approx(2e-6 * math.log(50), abs=2e-8)


def test_settling_of_a_dead_loop_is_the_run_length():
    time = np.linspace(0, 50e-6, 501)
    assert m.settling_time(time, np.zeros_like(time), 5e-6, 2e-6) == pytest.approx(45e-6)


def test_settling_far_from_the_design_value_is_the_run_length():
    time = np.linspace(0, 50e-6, 501)
    current = 2.5e-6 * (1 - np.exp(-time / 1e-6))
    assert m.settling_time(time, current, 0.0, 2e-6) == pytest.approx(50e-6)
    assert m.settling_time(time, current, 0.0, 2.4e-6) < 10e-6


def test_settling_of_a_truncated_trace_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    path = write_wave(tmp_path / "trace.txt", 20e-6, {"iptat": (time, 2e-6 * np.ones_like(time))})
    with pytest.raises(m.MeasurementError, match="before"):
        m.read_wrdata(path, ["iptat"], end_time=50e-6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(m.MeasurementError, match="fields"):
        m.read_wrdata(path, ["iptat"])


# TRIM
@pytest.mark.parametrize("bow", [(0.004, -0.002, 0.001), (0.001, -0.002, 0.004)])
def test_two_point_trim_errors(bow):
    temperatures = [0, 20, 37, 60, 85]
    ratios = m.design_ratio(temperatures) + np.array([0, *bow, 0])
    errors = m.two_point_errors(temperatures, ratios)
    slope = (ratios[-1] - ratios[0]) / 85
    assert errors[0] == pytest.approx(0, abs=1e-9)
    assert errors[-1] == pytest.approx(0, abs=1e-9)
    assert errors[1:4] == pytest.approx(np.array(bow) / slope, rel=1e-9)
    assert np.argmax(np.abs(errors)) == (1 if bow[0] > bow[2] else 3)


def test_two_point_trim_needs_both_ends():
    with pytest.raises(m.MeasurementError):
        m.two_point_errors([20, 37, 85], [1.2, 1.25, 1.44])


def test_write_clocks_round_trip(tmp_path):
    ptat = clock_edges(1.0e6, 1e-6, 10e-6, 0.1)
    con = clock_edges(0.8e6, 1e-6, 10e-6, 0.6)
    wave = m.read_wrdata(write_clocks(tmp_path / "w.txt", 10e-6, ptat, con), ["v(clk_ptat)", "v(clk_con)"])
    rises_ptat, rises_con = m.clock_edges(wave, VDD)
    assert np.allclose(rises_ptat, ptat[0], atol=1e-15, rtol=0)
    assert np.allclose(rises_con, con[0], atol=1e-15, rtol=0)


# SETTLING ON THE SLOW STATES
PERIOD = 1e-6
TAU = 2e-6
V_LOCK = 0.8


def sampled(function, stop=40e-6):
    times = np.arange(0.5e-6, stop, PERIOD)
    return times, function(times)


def decay(step, start=0.0):
    return lambda t: V_LOCK + np.where(t >= start, step * np.exp(-(t - start) / TAU), 0.0)


def test_drift_error_of_a_straight_line():
    times, values = sampled(lambda t: V_LOCK + 1e-3 * t / 1e-6)
    errors = m.drift_errors(times, values, TAU, V_LOCK)
    assert errors == pytest.approx(1e-3 / 1e-6 * TAU / V_LOCK, rel=1e-6)
    assert m.drift_errors(times, values, 2 * TAU, V_LOCK) == pytest.approx(2 * errors, rel=1e-6)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_settling_then_settled(step):
    times, values = sampled(decay(step))
    begins, _ = m.settled_from(times, values, TAU, V_LOCK)
    # Drift error |step| exp(-t / tau) / V equals the limit here. The fit over a
    # window of a convex record reads a little steep, so the span starts late.
    expected = TAU * math.log(abs(step) / (V_LOCK * m.RESIDUAL_LIMIT))
    assert expected - PERIOD <= begins <= expected + 3 * PERIOD


def test_settled_then_settling_fails():
    times, values = sampled(lambda t: V_LOCK + np.where(t > 30e-6, 2e-3 * (t - 30e-6) / 1e-6, 0.0))
    with pytest.raises(m.MeasurementError, match="still drifting"):
        m.settled_from(times, values, TAU, V_LOCK)


def test_settled_then_disturbed_starts_after_the_disturbance():
    times, values = sampled(decay(0.02, start=8e-6))
    begins, _ = m.settled_from(times, values, TAU, V_LOCK)
    expected = 8e-6 + TAU * math.log(0.02 / (V_LOCK * m.RESIDUAL_LIMIT))
    assert expected - PERIOD <= begins <= expected + 3 * PERIOD


def test_a_record_that_ends_before_it_settles_fails():
    times, values = sampled(decay(0.1), stop=12e-6)
    with pytest.raises(m.MeasurementError, match="still drifting"):
        m.settled_from(times, values, TAU, V_LOCK)


def test_a_record_shorter_than_one_window_fails():
    times, values = sampled(decay(0.0), stop=5e-6)
    with pytest.raises(m.MeasurementError, match="fewer than one drift window"):
        m.settled_from(times, values, TAU, V_LOCK)


def test_ripple_alone_reads_as_settled():
    times, values = sampled(lambda t: V_LOCK + 2e-5 * np.cos(np.pi * t / PERIOD))
    begins, errors = m.settled_from(times, values, TAU, V_LOCK)
    assert begins == times[0]
    assert errors.max() < m.RESIDUAL_LIMIT


def write_settling(path, ptat_step, con_step, stop=40e-6, ratio=1.25):
    con_hz = 0.8e6
    ptat = clock_edges(ratio * con_hz, 0.3e-6, stop, 0.1)
    con = clock_edges(con_hz, 0.3e-6, stop, 0.6)
    grid = np.linspace(0, stop, 4001)
    more = {"v(vc_ptat)": (grid, decay(ptat_step)(grid)), "v(vc_con)": (grid, decay(con_step)(grid)),
            "dvbe": (grid, np.full_like(grid, 0.056))}
    return write_clocks(path, stop, ptat, con, more=more)


STATES = {"v(vc_ptat)": ("ptat", TAU), "v(vc_con)": ("con", TAU), "dvbe": ("con", TAU)}


@pytest.mark.parametrize("ptat_step, con_step", [(0.1, 0.01), (0.01, 0.1)])
def test_settled_ratio_waits_for_the_slower_loop(tmp_path, ptat_step, con_step):
    path = write_settling(tmp_path / "wave.txt", ptat_step, con_step)
    wave = m.read_wrdata(path, ["v(clk_ptat)", "v(clk_con)", *STATES])
    ratio, start, worst = m.settled_ratio(wave, VDD, STATES)
    slow = max(ptat_step, con_step)
    expected = TAU * math.log(slow / (V_LOCK * m.RESIDUAL_LIMIT))
    assert expected - PERIOD <= start <= expected + 4 * PERIOD
    assert worst < m.RESIDUAL_LIMIT
    assert ratio == pytest.approx(1.25, rel=1e-6)


def test_settled_ratio_refuses_a_short_settled_span(tmp_path):
    path = write_settling(tmp_path / "wave.txt", 0.02, 0.0, stop=20e-6)
    wave = m.read_wrdata(path, ["v(clk_ptat)", "v(clk_con)", *STATES])
    with pytest.raises(m.MeasurementError, match="fewer than"):
        m.settled_ratio(wave, VDD, STATES)


def test_period_mean_ignores_a_kick_on_the_sampling_edge(tmp_path):
    stop, con_hz = 40e-6, 0.8e6
    ptat = clock_edges(1.25 * con_hz, 0.3e-6, stop, 0.1)
    con = clock_edges(con_hz, 0.3e-6, stop, 0.6)
    grid = np.linspace(0, stop, 400001)
    # From 25 us on, a 5 ns kick that grows to 1 mV sits on every OSC-CON rising
    # edge, as when the other clock's swap has drifted onto it.
    nearest = np.min(np.abs(grid[:, None] - con[0][None, :]), axis=1)
    kick = np.where((nearest < 2.5e-9) & (grid > 25e-6), 1e-3 * (grid - 25e-6) / 15e-6, 0.0)
    more = {"v(vc_ptat)": (grid, np.full_like(grid, V_LOCK)), "v(vc_con)": (grid, np.full_like(grid, V_LOCK)),
            "dvbe": (grid, 0.056 + kick)}
    path = write_clocks(tmp_path / "wave.txt", stop, ptat, con, more=more)
    wave = m.read_wrdata(path, ["v(clk_ptat)", "v(clk_con)", *STATES])
    with pytest.raises(m.MeasurementError, match="dvbe"):
        m.settled_ratio(wave, VDD, STATES)
    ratio, start, worst = m.settled_ratio(wave, VDD, dict(STATES, dvbe=("con", TAU, "mean")))
    assert worst < m.RESIDUAL_LIMIT
    assert ratio == pytest.approx(1.25, rel=1e-6)


def test_period_mean_still_sees_a_slow_drift(tmp_path):
    path = write_settling(tmp_path / "wave.txt", 0.0, 0.0)
    wave = m.read_wrdata(path, ["v(clk_ptat)", "v(clk_con)", *STATES])
    wave["dvbe"] = 0.056 * (1 + 0.01 * np.exp(-wave["time"] / TAU) + 2e-3 * wave["time"] / 40e-6)
    with pytest.raises(m.MeasurementError, match="still drifting"):
        m.settled_ratio(wave, VDD, dict(STATES, dvbe=("con", TAU, "mean")))
