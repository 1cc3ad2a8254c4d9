import measurement as m

SUPPLIES = {"supply_162.txt": 1.62, "supply_180.txt": 1.8, "supply_198.txt": 1.98}
SLOPE_POINTS = {"supply_t0.txt": 0.0, "supply_t85.txt": 85.0}
SLOPE_VDD = 1.8


def stop_key(name):
    return "stop_" + name.removesuffix(".txt")


def ratio_of(folder, name, vdd, stops):
    wave = m.read_wrdata(folder / name, ["v(clk_ptat)", "v(clk_con)", *m.SLOW_STATES], end_time=stops[stop_key(name)])
    return m.settled_ratio(wave, vdd, m.SLOW_STATES, name=name)[0]


def main():
    folder = m.run_folder()
    stops = m.read_meta(folder / "supply_start.txt", [stop_key(name) for name in (*SUPPLIES, *SLOPE_POINTS)])
    ratios = {name: ratio_of(folder, name, vdd, stops) for name, vdd in SUPPLIES.items()}
    cold, hot = (ratio_of(folder, name, SLOPE_VDD, stops) for name in SLOPE_POINTS)
    slope = (hot - cold) / (SLOPE_POINTS["supply_t85.txt"] - SLOPE_POINTS["supply_t0.txt"])
    if slope == 0:
        raise m.MeasurementError("the ratio does not change between 0 and 85 C")

    for name, ratio in ratios.items():
        m.report(name.removesuffix(".txt").replace("supply", "ratio"), ratio)
    m.report("slope_per_c", slope)
    m.report("shift_c", abs((max(ratios.values()) - min(ratios.values())) / slope))


if __name__ == "__main__":
    m.run_post(main)
