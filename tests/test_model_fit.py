import numpy as np
import pytest
from conftest import clock_edges, square_points

import model_fit as fit
from measurement import MeasurementError

VDD = 1.8


# PERIOD AND DUTY
def square(frequency, duty, stop=10e-6):
    rises, falls = clock_edges(frequency, 0.2e-6, stop, duty=duty)
    time, volts = square_points(rises, falls, VDD, stop)
    return time, volts


def test_periods_and_duty_of_a_known_clock():
    time, volts = square(1.25e6, 0.3)
    periods, duties = fit.clock_periods(time, volts, VDD / 2)
    assert np.allclose(periods, 0.8e-6, rtol=1e-9)
    assert np.allclose(duties, 0.3, atol=1e-6)


def test_duty_is_the_high_share_not_the_low_share():
    time, volts = square(1e6, 0.7)
    _, duties = fit.clock_periods(time, volts, VDD / 2)
    assert np.allclose(duties, 0.7, atol=1e-6)


def test_a_clock_without_a_whole_period_fails():
    time = np.array([0.0, 1e-6, 1.001e-6, 2e-6])
    volts = np.array([0.0, 0.0, VDD, VDD])
    with pytest.raises(fit.StoppedError):
        fit.clock_periods(time, volts, VDD / 2)


def test_a_flat_clock_fails():
    with pytest.raises(fit.StoppedError):
        fit.clock_periods(np.linspace(0, 1e-5, 100), np.zeros(100), VDD / 2)


# SETTLED PERIOD
@pytest.mark.parametrize("excess", [0.01, -0.01])
def test_settled_period_reaches_the_limit_of_a_decay(excess):
    limit = 0.95e-6
    periods = limit * (1 + excess * 0.55 ** np.arange(8))
    found, correction = fit.settled_period(periods)
    assert found == pytest.approx(limit, rel=2e-6)
    assert np.sign(correction) == -np.sign(excess)


def test_settled_period_of_a_locked_clock_is_its_mean():
    rng = np.random.default_rng(1)
    periods = 1.2e-6 * (1 + 5e-6 * rng.standard_normal(8))
    found, correction = fit.settled_period(periods)
    assert correction == 0.0
    assert found == pytest.approx(np.mean(periods[-2:]), rel=1e-12)


def test_settled_period_takes_a_small_last_change_as_settled():
    periods = 1e-6 * (1 + np.array([3e-4, -2e-4, 1e-4, 1.5e-4, 1.2e-4, 1.4e-4]))
    found, correction = fit.settled_period(periods)
    assert correction == 0.0
    assert found == pytest.approx(1e-6 * (1 + 1.3e-4), rel=1e-9)


def test_settled_period_refuses_a_clock_far_from_lock():
    periods = 1e-6 * (1 + 0.2 * 0.6 ** np.arange(5))
    with pytest.raises(MeasurementError):
        fit.settled_period(periods)


def test_settled_period_refuses_a_growing_error():
    periods = 1e-6 * (1 + 1e-4 * 1.5 ** np.arange(6))
    with pytest.raises(MeasurementError):
        fit.settled_period(periods)


def test_settled_period_needs_enough_periods():
    with pytest.raises(MeasurementError):
        fit.settled_period([1e-6, 1e-6, 1e-6])


def test_settled_period_refuses_a_garbled_period():
    with pytest.raises(MeasurementError):
        fit.settled_period([1e-6, 1e-6, np.nan, 1e-6, 1e-6])


def test_time_mean_weighs_uneven_steps_by_time():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 1e-6])
    values = np.array([5.0, 5.0, 5.0, 1.0, 1.0])
    assert fit.time_mean(time, values, 0.0, 1e-6) == pytest.approx(1.0, rel=0.02)
    assert np.mean(values) > 2.5


# FITS
def test_unit_current_fit_returns_its_law():
    law = {"current": 1.94, "linear": -4.9e-4, "square": -9e-7}
    temperatures = [37, 0, 85]
    currents = [fit.unit_current(law, celsius) for celsius in temperatures]
    found = fit.fit_unit_current(temperatures, currents)
    for key, value in law.items():
        assert found[key] == pytest.approx(value, rel=1e-6)


def test_unit_current_fit_of_a_pure_ptat_current_has_no_excess():
    currents = [1.94 * (celsius + 273.15) / 310.15 for celsius in (0, 37, 85)]
    found = fit.fit_unit_current([0, 37, 85], currents)
    assert found["current"] == pytest.approx(1.94, rel=1e-9)
    assert abs(found["linear"]) < 1e-12 and abs(found["square"]) < 1e-12


def test_copy_fit_returns_its_law():
    ratios = [0.8 + 2e-5 * (celsius - 37) + 3e-8 * (celsius - 37) ** 2 for celsius in (0, 37, 85)]
    found = fit.fit_copy([0, 37, 85], ratios)
    assert found["ratio"] == pytest.approx(0.8, rel=1e-9)
    assert found["linear"] == pytest.approx(2e-5, rel=1e-6)
    assert found["square"] == pytest.approx(3e-8, rel=1e-5)


def test_period_fit_returns_its_law():
    law = {"charge": 2.0, "time": 0.05, "slope": -0.01}
    currents = [1.74, 1.94, 2.19]
    periods = [fit.period_of(law, current) for current in currents]
    found = fit.fit_period(currents, periods)
    for key, value in law.items():
        assert found[key] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert fit.period_of(found, 2.0) == pytest.approx(2.0 / 2.0 + 0.05 - 0.02, rel=1e-9)


def test_fits_refuse_a_missing_or_garbled_point():
    with pytest.raises(MeasurementError):
        fit.fit_unit_current([0, 37], [1.7, 1.9])
    with pytest.raises(MeasurementError):
        fit.fit_period([1.7, 1.9, float("nan")], [1.0, 0.9, 0.8])
    with pytest.raises(MeasurementError):
        fit.fit_period([1.7, 1.7, 1.7], [1.0, 1.0, 1.0])


# CODE STEP
def test_code_step_is_the_worst_of_the_neighbours():
    temperatures = [0, 1, 2, 3]
    assert fit.code_step(temperatures, [9000, 9032, 9062, 9095]) == pytest.approx(1 / 30)
    assert fit.code_step(temperatures, [9000, 9030, 9062, 9095]) == pytest.approx(1 / 30)
    assert fit.code_step(temperatures, [9000, 9033, 9065, 9095]) == pytest.approx(1 / 30)


def test_code_step_takes_the_sweep_in_either_order():
    temperatures = [3, 2, 1, 0]
    assert fit.code_step(temperatures, [9095, 9062, 9032, 9000]) == pytest.approx(1 / 30)
    assert fit.code_step(temperatures, [9095, 9065, 9033, 9000]) == pytest.approx(1 / 30)


def test_code_step_fails_on_a_code_that_does_not_rise():
    with pytest.raises(MeasurementError):
        fit.code_step([0, 1, 2], [9000, 9000, 9030])
    with pytest.raises(MeasurementError):
        fit.code_step([0, 1, 2], [9030, 9000, 8970])


def test_code_step_fails_on_missing_codes():
    with pytest.raises(MeasurementError):
        fit.code_step([0, 1, 2], [9000, 9030])
    with pytest.raises(MeasurementError):
        fit.code_step([0, 1, 1], [9000, 9030, 9060])


# FILES
def test_read_points(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text('vdd = 1.8\nunit_37 = 1.9435E-06\n"ichg_p_37 = 1.95e-06"\n')
    found = fit.read_points(path, ["unit_37", "ichg_p_37"])
    assert found["unit_37"] == pytest.approx(1.9435e-6)


def test_read_points_fails_on_a_garbled_or_missing_line(tmp_path, cases):
    with pytest.raises(MeasurementError):
        fit.read_points(cases / "garbled.txt", ["unit_37"])
    path = tmp_path / "points.txt"
    path.write_text("unit_37 = 1.9e-06 1.9e-06\n")
    with pytest.raises(MeasurementError):
        fit.read_points(path, ["unit_37"])
    path.write_text("unit_37 = 1.9e-06\n")
    with pytest.raises(MeasurementError):
        fit.read_points(path, ["unit_37", "unit_0"])
    with pytest.raises(MeasurementError):
        fit.read_points(tmp_path / "none.txt", ["unit_37"])


def test_read_conversions():
    lines = ["conversion temp_c = 0.000 code = 9155 err = 0 time_ns = 5142211.9",
             "other line",
             "conversion temp_c = 1.000 code = 9187 err = 0 time_ns = 5142300.0"]
    rows = fit.read_conversions(lines, 2)
    assert rows[1] == (1.0, 9187, 0, 5142300.0)
    with pytest.raises(MeasurementError):
        fit.read_conversions(lines, 3)
    with pytest.raises(MeasurementError):
        fit.read_conversions([lines[0].replace("err = 0", "err = 1")], 1)
