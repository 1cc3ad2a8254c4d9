import math

import numpy as np
import pytest
from conftest import clock_edges, run_post, settling_clock_edges, square_points, write_clocks, write_wave

import measurement as m

TEMPERATURES = (0, 20, 37, 60, 85)
CON_HZ = 0.8e6


def steady_clocks(ratio, stop=40e-6, start=0.3e-6, ptat_phase=0.15, con_phase=0.55):
    return (clock_edges(ratio * CON_HZ, start, stop, ptat_phase), clock_edges(CON_HZ, start, stop, con_phase))


def step(time, low, high, at):
    return np.array([0.0, at - 0.5e-9, at + 0.5e-9, time]), np.array([low, low, high, high])


# TRIM
TRIM_STOP = 30e-6


def slow_states(stop, con_step=0.0, tau=2e-6):
    """Settled V_C of both loops and dVBE, with an optional decaying step on OSC-CON's V_C."""
    grid = np.linspace(0, stop, 2001)
    return {"v(xdut.xoscp.vc)": (grid, np.full_like(grid, 0.9)),
            "v(xdut.xoscc.vc)": (grid, 0.91 + con_step * np.exp(-grid / tau)),
            "dvbe": (grid, np.full_like(grid, 0.056))}


def write_trim(folder, bows, stop=TRIM_STOP):
    for celsius, bow in zip(TEMPERATURES, bows):
        write_clocks(folder / f"trim_{celsius}.txt", stop, *steady_clocks(float(m.design_ratio(celsius)) + bow, stop),
                     more=slow_states(stop))
    write_stops(folder, {celsius: stop for celsius in TEMPERATURES})


def write_stops(folder, stops):
    lines = ["carry and need in V"]
    for celsius, stop in stops.items():
        lines += [f"stop_{celsius} = {stop:.6E}", f"carry_ptat_{celsius} = 0", f"need_ptat_{celsius} = 1.0E-03"]
    (folder / "trim_start.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bows", [(0, 0.004, -0.002, 0.001, 0), (0, 0.001, -0.002, -0.004, 0)])
def test_trim_figures(tmp_path, bows):
    write_trim(tmp_path, bows)
    done, values = run_post("post_trim.py", tmp_path)
    assert done.returncode == 0, done.stderr
    slope = (m.design_ratio(85) - m.design_ratio(0)) / 85
    assert values["error_max_c"] == pytest.approx(0.004 / slope, rel=1e-6)
    ratio_37 = m.design_ratio(37) - 0.002
    assert values["untrimmed_error_c"] == pytest.approx(m.design_temperature(ratio_37) - 37, rel=1e-6)
    assert values["untrimmed_error_c"] < -0.1
    assert values["f_ptat_37_mhz"] == pytest.approx(ratio_37 * CON_HZ / 1e6, rel=1e-7)
    assert values["ratio_85"] == pytest.approx(m.design_ratio(85), rel=1e-7)
    assert values["residual_max_pct"] < 1e-6


def test_trim_refuses_a_missing_file(tmp_path):
    write_trim(tmp_path, (0,) * 5)
    (tmp_path / "trim_60.txt").unlink()
    done, values = run_post("post_trim.py", tmp_path)
    assert done.returncode != 0
    assert "trim_60.txt" in done.stderr
    assert "error_max_c" not in values


def test_trim_refuses_a_short_run(tmp_path):
    write_trim(tmp_path, (0,) * 5)
    write_clocks(tmp_path / "trim_20.txt", 20e-6, *steady_clocks(float(m.design_ratio(20)), 20e-6), more=slow_states(20e-6))
    done, _ = run_post("post_trim.py", tmp_path)
    assert done.returncode != 0
    assert "before" in done.stderr


def test_trim_takes_each_point_to_its_own_stop(tmp_path):
    stops = {0: 28e-6, 20: 18e-6, 37: 18e-6, 60: 17e-6, 85: 17e-6}
    for celsius, stop in stops.items():
        write_clocks(tmp_path / f"trim_{celsius}.txt", stop, *steady_clocks(float(m.design_ratio(celsius)), stop),
                     more=slow_states(stop))
    write_stops(tmp_path, stops)
    done, values = run_post("post_trim.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["settled_periods_min"] == pytest.approx(int((17e-6 - 0.3e-6) * CON_HZ) - 1, abs=1)
    stops[60] = 19e-6
    write_stops(tmp_path, stops)
    done, _ = run_post("post_trim.py", tmp_path)
    assert done.returncode != 0
    assert "trim_60.txt" in done.stderr and "before" in done.stderr


def test_trim_refuses_a_missing_stop(tmp_path):
    write_trim(tmp_path, (0,) * 5)
    text = (tmp_path / "trim_start.txt").read_text()
    (tmp_path / "trim_start.txt").write_text(text.replace("stop_85", "start_85"))
    done, _ = run_post("post_trim.py", tmp_path)
    assert done.returncode != 0
    assert "stop_85" in done.stderr


def test_trim_waits_for_a_settling_loop(tmp_path):
    write_trim(tmp_path, (0,) * 5)
    write_clocks(tmp_path / "trim_37.txt", TRIM_STOP, *steady_clocks(float(m.design_ratio(37)), TRIM_STOP),
                 more=slow_states(TRIM_STOP, con_step=0.002))
    done, values = run_post("post_trim.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["settled_max_us"] == pytest.approx(2 * math.log(0.002 / (0.91 * m.RESIDUAL_LIMIT)), abs=4)
    assert values["settled_max_us"] > 6


def test_trim_refuses_an_unsettled_run(tmp_path):
    write_trim(tmp_path, (0,) * 5)
    write_clocks(tmp_path / "trim_37.txt", TRIM_STOP, *steady_clocks(float(m.design_ratio(37)), TRIM_STOP),
                 more=slow_states(TRIM_STOP, con_step=0.3, tau=5e-6))
    done, _ = run_post("post_trim.py", tmp_path)
    assert done.returncode != 0
    assert "still drifting" in done.stderr


def test_trim_refuses_a_garbled_file(tmp_path, cases):
    write_trim(tmp_path, (0,) * 5)
    (tmp_path / "trim_0.txt").write_text((cases / "garbled.txt").read_text())
    done, _ = run_post("post_trim.py", tmp_path)
    assert done.returncode != 0


def test_trim_refuses_without_a_supply(tmp_path):
    write_trim(tmp_path, (0,) * 5)
    done, _ = run_post("post_trim.py", tmp_path, vdd=None)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr


# SUPPLY
SUPPLY_POINTS = ("supply_162", "supply_198", "supply_180", "supply_t0", "supply_t85")


def write_supply_stops(folder, stop=TRIM_STOP, short=None):
    lines = [f"stop_{name} = {stop:.6E}" for name in SUPPLY_POINTS if name != short]
    (folder / "supply_start.txt").write_text("start offsets in V\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("offsets", [(-0.001, 0.0, 0.0005), (0.0005, 0.0, -0.001)])
def test_supply_shift(tmp_path, offsets):
    for name, offset in zip(("supply_162.txt", "supply_180.txt", "supply_198.txt"), offsets):
        write_clocks(tmp_path / name, TRIM_STOP, *steady_clocks(float(m.design_ratio(37)) + offset, TRIM_STOP),
                     more=slow_states(TRIM_STOP))
    write_clocks(tmp_path / "supply_t0.txt", TRIM_STOP, *steady_clocks(float(m.design_ratio(0)), TRIM_STOP), more=slow_states(TRIM_STOP))
    write_clocks(tmp_path / "supply_t85.txt", TRIM_STOP, *steady_clocks(float(m.design_ratio(85)), TRIM_STOP), more=slow_states(TRIM_STOP))
    write_supply_stops(tmp_path)
    done, values = run_post("post_supply.py", tmp_path)
    assert done.returncode == 0, done.stderr
    slope = (m.design_ratio(85) - m.design_ratio(0)) / 85
    assert values["shift_c"] == pytest.approx(0.0015 / slope, rel=1e-6)
    assert values["shift_c"] > 0


def test_supply_refuses_a_missing_slope_point(tmp_path):
    for name in ("supply_162.txt", "supply_180.txt", "supply_198.txt", "supply_t0.txt"):
        write_clocks(tmp_path / name, TRIM_STOP, *steady_clocks(1.25, TRIM_STOP), more=slow_states(TRIM_STOP))
    write_supply_stops(tmp_path)
    done, _ = run_post("post_supply.py", tmp_path)
    assert done.returncode != 0
    assert "supply_t85.txt" in done.stderr


def test_supply_refuses_a_point_cut_before_its_stop(tmp_path):
    for name in SUPPLY_POINTS:
        write_clocks(tmp_path / f"{name}.txt", TRIM_STOP, *steady_clocks(1.25, TRIM_STOP), more=slow_states(TRIM_STOP))
    write_supply_stops(tmp_path, stop=TRIM_STOP + 2e-6)
    done, _ = run_post("post_supply.py", tmp_path)
    assert done.returncode != 0
    assert "before" in done.stderr
    write_supply_stops(tmp_path, short="supply_t0")
    done, _ = run_post("post_supply.py", tmp_path)
    assert done.returncode != 0
    assert "stop_supply_t0" in done.stderr


# WAKE
def write_wake(folder, ptat_phase, con_phase, release=2e-6, stop=100e-6, excess=0.05):
    ptat = settling_clock_edges(1.2e6, excess, 5e-6, release + 0.2e-6, stop, ptat_phase)
    con = clock_edges(CON_HZ, release + 0.2e-6, stop, con_phase)
    write_clocks(folder / "wake.txt", stop, ptat, con, more={"v(pd)": step(stop, 1.8, 0.0, release)})


@pytest.mark.parametrize("ptat_phase, con_phase", [(0.0, 0.4), (0.4, 0.0)])
def test_wake(tmp_path, ptat_phase, con_phase):
    write_wake(tmp_path, ptat_phase, con_phase)
    done, values = run_post("post_wake.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["wake_us"] == pytest.approx(0.2 + 5 * math.log(25), abs=1.3)


def jittered_edges(frequency, share, start, stop):
    """Rises and falls of a clock whose periods alternate between (1 - share) and (1 + share) times the mean."""
    periods = np.resize([(1 - share) / frequency, (1 + share) / frequency], int((stop - start) * frequency) + 2)
    rises = start + np.concatenate([[0.0], np.cumsum(periods)])
    rises = rises[rises < stop - 2e-9]
    return rises, rises + 0.5 / frequency


@pytest.mark.parametrize("ptat_share, con_share", [(0.0002, 0.0004), (0.0004, 0.0002)])
def test_wake_spreads(tmp_path, ptat_share, con_share):
    ptat = jittered_edges(1.0e6, ptat_share, 2.2e-6, 60e-6)
    con = jittered_edges(CON_HZ, con_share, 2.2e-6, 60e-6)
    write_clocks(tmp_path / "wake.txt", 60e-6, ptat, con, more={"v(pd)": step(60e-6, 1.8, 0.0, 2e-6)})
    done, values = run_post("post_wake.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["spread_ptat_pct"] == pytest.approx(2 * ptat_share * 100, rel=0.02)
    assert values["spread_con_pct"] == pytest.approx(2 * con_share * 100, rel=0.02)


def test_wake_refuses_a_run_too_short_for_the_spread(tmp_path):
    write_wake(tmp_path, 0.0, 0.4, stop=30e-6)
    done, _ = run_post("post_wake.py", tmp_path)
    assert done.returncode != 0
    assert "too late" in done.stderr


def test_wake_takes_the_supply_from_its_meta_file(tmp_path):
    write_wake(tmp_path, 0.0, 0.4)
    done, _ = run_post("post_wake.py", tmp_path, vdd=None)
    assert done.returncode != 0
    (tmp_path / "wake_meta.txt").write_text("vdd = 1.8\n")
    done, values = run_post("post_wake.py", tmp_path, vdd=None)
    assert done.returncode == 0, done.stderr
    assert values["wake_us"] == pytest.approx(16.3, abs=1.3)


def test_wake_refuses_a_run_without_release(tmp_path):
    ptat = clock_edges(1.2e6, 2e-6, 60e-6)
    con = clock_edges(CON_HZ, 2e-6, 60e-6)
    write_clocks(tmp_path / "wake.txt", 60e-6, ptat, con, more={"v(pd)": step(60e-6, 1.8, 1.8, 1e-6)})
    done, _ = run_post("post_wake.py", tmp_path)
    assert done.returncode != 0
    assert "PD never falls" in done.stderr


def test_wake_refuses_a_missing_column(tmp_path):
    write_clocks(tmp_path / "wake.txt", 60e-6, *steady_clocks(1.25, 60e-6))
    done, _ = run_post("post_wake.py", tmp_path)
    assert done.returncode != 0
    assert "v(pd)" in done.stderr


# STARTUP
PRESETS = "vc_ptat_preset = 1.2\nvc_con_preset = 1.2\n"


def write_current(path, stop, start, tau, final=2e-6):
    time = np.linspace(0, stop, 4001)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return write_wave(path, stop, {"iptat": (time, current)})


def write_release(path, stop, start, tau, final=2e-6):
    time = np.linspace(0, stop, 4001)
    rise = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    landing = np.where(time < start, 1.2, 0.8)
    return write_wave(path, stop, {
        "iptat": (time, final * rise),
        "iref_c": (time, 0.45 * rise),
        "vtgt": (time, np.where(time < start, 1.2, 0.5)),
        "vc_ptat": (time, landing),
        "vc_con": (time, landing),
    })


def meta(design=2e-6):
    return (f"i_design = {design}\nt_release = 1e-6\nt_stop = 40e-6\nt_ramp_end = 100e-6\n"
            f"t_ramp_stop = 140e-6\n{PRESETS}")


@pytest.mark.parametrize("release_tau, ramp_tau", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_startup_takes_the_worse_settling(tmp_path, release_tau, ramp_tau):
    write_release(tmp_path / "startup_release.txt", 40e-6, 1e-6, release_tau)
    write_current(tmp_path / "startup_ramp.txt", 140e-6, 100e-6, ramp_tau)
    (tmp_path / "startup_meta.txt").write_text(meta(2.05e-6))
    done, values = run_post("post_startup.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["settle_us"] == pytest.approx(math.log(100), abs=0.05)
    assert min(values["settle_release_us"], values["settle_ramp_us"]) == pytest.approx(0.5 * math.log(100), abs=0.05)


def test_startup_of_a_dead_loop_is_the_run_length(tmp_path):
    write_release(tmp_path / "startup_release.txt", 40e-6, 1e-6, 1e-6)
    time = np.linspace(0, 140e-6, 1401)
    write_wave(tmp_path / "startup_ramp.txt", 140e-6, {"iptat": (time, np.zeros_like(time))})
    (tmp_path / "startup_meta.txt").write_text(meta())
    done, values = run_post("post_startup.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["settle_us"] == pytest.approx(40.0)


def test_startup_refuses_a_truncated_trace(tmp_path):
    write_release(tmp_path / "startup_release.txt", 40e-6, 1e-6, 1e-6)
    write_current(tmp_path / "startup_ramp.txt", 104e-6, 100e-6, 1e-6)
    (tmp_path / "startup_meta.txt").write_text(meta())
    done, _ = run_post("post_startup.py", tmp_path)
    assert done.returncode != 0
    assert "before" in done.stderr


def test_startup_refuses_an_incomplete_meta_file(tmp_path):
    write_release(tmp_path / "startup_release.txt", 40e-6, 1e-6, 1e-6)
    write_current(tmp_path / "startup_ramp.txt", 140e-6, 100e-6, 1e-6)
    (tmp_path / "startup_meta.txt").write_text("i_design = 2e-6\nt_release = 1e-6\n")
    done, _ = run_post("post_startup.py", tmp_path)
    assert done.returncode != 0
    assert "t_stop" in done.stderr


# CONVERT
def write_convert(folder, code, ratio=1.5, swap=False, err=0, stop=110e-6):
    release, finish = 1.1e-6, 104e-6
    con = clock_edges(CON_HZ, 1.5e-6, finish)
    ptat = clock_edges(ratio * CON_HZ, 1.4e-6, finish, 0.3)
    opened, closed = con[0][15] + 3e-9, con[0][79] + 3e-9
    signals = {
        "v(pd)": (np.array([0, release, release + 1e-9, finish + 1e-9, finish + 2e-9, stop]), np.array([1.8, 1.8, 0, 0, 1.8, 1.8])),
        "v(clk_ptat)": square_points(*(con if swap else ptat), 1.8, stop),
        "v(clk_con)": square_points(*(ptat if swap else con), 1.8, stop),
        "v(window)": (np.array([0, opened, opened + 1e-9, closed, closed + 1e-9, stop]), np.array([0, 0, 1.8, 1.8, 0, 0])),
        "v(done)": step(stop, 0.0, 1.8, finish),
        "v(err)": step(stop, 0.0, 1.8 * err, finish),
        "v(vdd)": (np.array([0, stop]), np.array([1.8, 1.8])),
        "v(vref_source)": (np.array([0, stop]), np.array([1.2, 1.2])),
        "i(vvdd)": (np.array([0, stop]), np.array([-50e-6, -50e-6])),
        "i(vvref)": (np.array([0, stop]), np.array([-1e-6, -1e-6])),
    }
    for bit in range(14):
        signals[f"v(code{bit})"] = step(stop, 0.0, 1.8 * (code >> bit & 1), finish)
    write_wave(folder / "convert.txt", stop, signals)


@pytest.mark.parametrize("code, error", [(192, 0.0), (193, 1.0), (191, 1.0), (96, 96.0)])
def test_convert_figures(tmp_path, code, error):
    write_convert(tmp_path, code)
    done, values = run_post("post_convert.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["code"] == code
    assert values["code_error_lsb"] == pytest.approx(error, abs=1e-6)
    assert values["power_uw"] == pytest.approx(91.2, rel=1e-7)
    assert values["ratio"] == pytest.approx(1.5, rel=1e-7)


def test_convert_refuses_swapped_clocks(tmp_path):
    write_convert(tmp_path, 192, swap=True)
    done, _ = run_post("post_convert.py", tmp_path)
    assert done.returncode != 0
    assert "CLK_CON rose" in done.stderr


def test_convert_refuses_an_error_flag(tmp_path):
    write_convert(tmp_path, 192, err=1)
    done, values = run_post("post_convert.py", tmp_path)
    assert done.returncode != 0
    assert "code_error_lsb" not in values


def test_convert_refuses_a_run_that_stops_before_done(tmp_path):
    write_convert(tmp_path, 192)
    lines = (tmp_path / "convert.txt").read_text().splitlines()
    cut = next(n for n, line in enumerate(lines[1:], 1) if float(line.split()[0]) > 102e-6)
    (tmp_path / "convert.txt").write_text("\n".join(lines[:cut]) + "\n")
    done, _ = run_post("post_convert.py", tmp_path)
    assert done.returncode != 0
