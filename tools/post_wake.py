import measurement as m


def main():
    folder = m.run_folder()
    vdd = m.supply_voltage(folder / "wake_meta.txt")
    wave = m.read_wrdata(folder / "wake.txt", ["v(pd)", "v(clk_ptat)", "v(clk_con)"])
    releases = m.edges(wave["time"], wave["v(pd)"], vdd / 2, rising=False)
    if len(releases) == 0:
        raise m.MeasurementError("wake.txt: PD never falls through VDD/2")
    ptat, con = m.clock_edges(wave, vdd)
    m.report("wake_us", m.wake_time(ptat, con, releases[0], wave["time"][-1]) * 1e6)


if __name__ == "__main__":
    m.run_post(main)
