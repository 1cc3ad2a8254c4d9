import numpy as np

import measurement as m

WAIT = 16
WINDOW = 64
CODE_BITS = 14
COLUMNS = ["v(pd)", "v(clk_ptat)", "v(clk_con)", "v(window)", "v(done)", "v(err)", "v(vdd)", "v(vref_source)",
           "i(vvdd)", "i(vvref)", *(f"v(code{bit})" for bit in range(CODE_BITS))]


def level(volts, vdd, name):
    """A logic level read from a bridge output, refused when it is neither low nor high."""
    if volts < 0.1 * vdd:
        return 0
    if volts > 0.9 * vdd:
        return 1
    raise m.MeasurementError(f"{name} ends at {volts:.3g} V, neither low nor high")


def single(crossings, name, what):
    if len(crossings) != 1:
        raise m.MeasurementError(f"{name} {what} {len(crossings)} times, not once")
    return crossings[0]


def main():
    folder = m.run_folder()
    wave = m.read_wrdata(folder / "convert.txt", COLUMNS)
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    half = vdd / 2

    # SEQUENCE
    if level(wave["v(pd)"][0], vdd, "PD at the start") != 1:
        raise m.MeasurementError("PD is not asserted at the start of the run")
    release = single(m.edges(time, wave["v(pd)"], half, rising=False), "PD", "falls")
    power_down = single(m.edges(time, wave["v(pd)"], half), "PD", "rises")
    opened = single(m.edges(time, wave["v(window)"], half), "the window flag", "rises")
    closed = single(m.edges(time, wave["v(window)"], half, rising=False), "the window flag", "falls")
    finished = single(m.edges(time, wave["v(done)"], half), "done", "rises")
    if not release < opened < closed < min(finished, power_down):
        raise m.MeasurementError("PD release, window, done and PD assertion are out of order")
    done = level(wave["v(done)"][-1], vdd, "done")
    err = level(wave["v(err)"][-1], vdd, "err")
    if level(wave["v(pd)"][-1], vdd, "PD") != 1:
        raise m.MeasurementError("PD is not asserted at the end of the run")
    code = sum(level(wave[f"v(code{bit})"][-1], vdd, f"code[{bit}]") << bit for bit in range(CODE_BITS))

    # WINDOW AGAINST THE CLOCKS
    ptat, con = m.clock_edges(wave, vdd)
    waited = np.count_nonzero((con > release) & (con < opened))
    counted = np.count_nonzero((con > opened) & (con < closed))
    if waited != WAIT or counted != WINDOW:
        raise m.MeasurementError(f"CLK_CON rose {waited} times before the window and {counted} times in it, "
                                 f"not {WAIT} and {WINDOW}")
    ratio = m.window_ratio(ptat, con, opened, closed)

    # POWER OVER THE WINDOW
    inside = (time >= opened) & (time <= closed)
    power = -(wave["v(vdd)"] * wave["i(vvdd)"] + wave["v(vref_source)"] * wave["i(vvref)"])
    average = np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if average <= 0:
        raise m.MeasurementError(f"the macro draws {average:.3g} W from its supplies")

    m.report("code", code)
    m.report("done", done)
    m.report("err", err)
    m.report("ratio", ratio)
    m.report("window_us", (closed - opened) * 1e6)
    if done != 1 or err != 0:
        raise m.MeasurementError(f"the conversion ended with done = {done} and err = {err}")
    m.report("code_error_lsb", abs(code - 2 * WINDOW * ratio))
    m.report("power_uw", average * 1e6)


if __name__ == "__main__":
    m.run_post(main)
