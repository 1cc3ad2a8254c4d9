import measurement as m

SPREAD_SPAN_S = 18e-6  # last part of the run, at least 10 OSC-CON periods at ss


def main():
    folder = m.run_folder()
    vdd = m.supply_voltage(folder / "wake_meta.txt")
    wave = m.read_wrdata(folder / "wake.txt", ["v(pd)", "v(clk_ptat)", "v(clk_con)"])
    releases = m.edges(wave["time"], wave["v(pd)"], vdd / 2, rising=False)
    if len(releases) == 0:
        raise m.MeasurementError("wake.txt: PD never falls through VDD/2")
    ptat, con = m.clock_edges(wave, vdd)
    end = wave["time"][-1]
    wake = m.wake_time(ptat, con, releases[0], end)
    if releases[0] + wake > end - SPREAD_SPAN_S:
        raise m.MeasurementError(f"wake.txt: wake-up ends {(end - releases[0] - wake) * 1e6:.1f} us before the end of the run, "
                                 f"too late for a settled span of {SPREAD_SPAN_S * 1e6:g} us")
    m.report("wake_us", wake * 1e6)
    m.report("spread_ptat_pct", m.period_spread(ptat, end - SPREAD_SPAN_S, end, "CLK_PTAT") * 100)
    m.report("spread_con_pct", m.period_spread(con, end - SPREAD_SPAN_S, end, "CLK_CON") * 100)


if __name__ == "__main__":
    m.run_post(main)
