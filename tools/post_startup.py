import measurement as m


def main():
    folder = m.run_folder()
    meta = m.read_meta(folder / "startup_meta.txt", ["i_design", "t_release", "t_ramp_end"], optional=["t_stop"])
    times = []
    for name, key in (("startup_release.txt", "t_release"), ("startup_ramp.txt", "t_ramp_end")):
        wave = m.read_wrdata(folder / name, ["iptat"], end_time=meta.get("t_stop"))
        times.append(m.settling_time(wave["time"], wave["iptat"], meta[key], meta["i_design"]))
    m.report("settle_release_us", times[0] * 1e6)
    m.report("settle_ramp_us", times[1] * 1e6)
    m.report("settle_us", max(times) * 1e6)


if __name__ == "__main__":
    m.run_post(main)
