import measurement as m

TEMPERATURES = (0, 20, 37, 60, 85)


def main():
    folder = m.run_folder()
    vdd = m.supply_voltage()
    stops = m.read_meta(folder / "trim_start.txt", [f"stop_{celsius}" for celsius in TEMPERATURES])
    ratios, frequencies, starts, residuals, spans = {}, {}, {}, {}, {}
    for celsius in TEMPERATURES:
        name = f"trim_{celsius}.txt"
        wave = m.read_wrdata(folder / name, ["v(clk_ptat)", "v(clk_con)", *m.SLOW_STATES], end_time=stops[f"stop_{celsius}"])
        ratios[celsius], starts[celsius], residuals[celsius] = m.settled_ratio(wave, vdd, m.SLOW_STATES, name=name)
        ptat, con = m.clock_edges(wave, vdd)
        end = wave["time"][-1]
        frequencies[celsius] = m.whole_period_frequency(ptat, starts[celsius], end, f"CLK_PTAT in {name}")
        spans[celsius] = m.whole_periods_between(con, starts[celsius], end)

    errors = m.two_point_errors(TEMPERATURES, [ratios[celsius] for celsius in TEMPERATURES])
    inner = [abs(error) for celsius, error in zip(TEMPERATURES, errors) if celsius not in (0, 85)]

    for celsius in TEMPERATURES:
        m.report(f"ratio_{celsius}", ratios[celsius])
    m.report("settled_max_us", max(starts.values()) * 1e6)
    m.report("settled_periods_min", min(spans.values()))
    m.report("residual_max_pct", max(residuals.values()) * 100)
    m.report("error_max_c", max(inner))
    m.report("untrimmed_error_c", float(m.design_temperature(ratios[37])) - 37)
    m.report("f_ptat_37_mhz", frequencies[37] / 1e6)


if __name__ == "__main__":
    m.run_post(main)
