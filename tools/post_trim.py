import numpy as np

import measurement as m

TEMPERATURES = (0, 20, 37, 60, 85)
RUN_S = 40e-6


def main():
    folder = m.run_folder()
    vdd = m.supply_voltage()
    ratios, frequencies = {}, {}
    for celsius in TEMPERATURES:
        name = f"trim_{celsius}.txt"
        wave = m.read_wrdata(folder / name, ["v(clk_ptat)", "v(clk_con)"], end_time=RUN_S)
        ptat, con = m.clock_edges(wave, vdd)
        end = wave["time"][-1]
        ratios[celsius] = m.locked_ratio(ptat, con, end, name=name)
        frequencies[celsius] = m.whole_period_frequency(ptat, end - m.LOCK_SPAN_S, end, f"CLK_PTAT in {name}")

    errors = m.two_point_errors(TEMPERATURES, [ratios[celsius] for celsius in TEMPERATURES])
    inner = [abs(error) for celsius, error in zip(TEMPERATURES, errors) if celsius not in (0, 85)]

    for celsius in TEMPERATURES:
        m.report(f"ratio_{celsius}", ratios[celsius])
    m.report("error_max_c", max(inner))
    m.report("untrimmed_error_c", float(m.design_temperature(ratios[37])) - 37)
    m.report("f_ptat_37_mhz", frequencies[37] / 1e6)


if __name__ == "__main__":
    m.run_post(main)
