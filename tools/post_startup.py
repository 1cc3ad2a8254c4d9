import numpy as np

import measurement as m

FINE_TOLERANCE = 0.001
FINAL_SPAN_S = 4e-6
AVERAGE_S = 1e-6  # about one oscillator period


def final_value(time, values):
    tail = time >= time[-1] - FINAL_SPAN_S
    return float(np.trapezoid(values[tail], time[tail]) / (time[tail][-1] - time[tail][0]))


def running_mean(time, values, start):
    # Each OSC-CON reset kicks IREF_C, vtgt and V_C for a few ns, so peaks are
    # taken on the mean over the last microsecond, which keeps the slow overshoot.
    integral = m.running_integral(time, values)
    keep = time >= start + AVERAGE_S
    if not keep.any():
        raise m.MeasurementError("the trace ends within a microsecond of the release")
    earlier = np.interp(time[keep] - AVERAGE_S, time, integral)
    return time[keep], (integral[keep] - earlier) / AVERAGE_S


def peak_ratio(time, values, start, design=None):
    final = final_value(time, values)
    # A dead loop's current is judged against its design value.
    if design is not None and abs(final - design) > m.DESIGN_TOLERANCE * abs(design):
        final = design
    if final <= 0:
        raise m.MeasurementError(f"final value {final:.4g} is not positive")
    preset = np.interp(start, time, values)
    time, after = running_mean(time, values, start)
    # A node preset above its final value (vtgt) is judged from its first arrival on.
    reached = np.nonzero(after <= final)[0] if preset > final else np.array([0])
    if len(reached) == 0:
        return float(after.max() / final)
    return float(after[reached[0]:].max() / final)


def main():
    folder = m.run_folder()
    meta = m.read_meta(
        folder / "startup_meta.txt",
        ["i_design", "t_release", "t_stop", "t_ramp_end", "t_ramp_stop", "vc_ptat_preset", "vc_con_preset"],
    )
    release = m.read_wrdata(
        folder / "startup_release.txt", ["iptat", "iref_c", "vtgt", "vc_ptat", "vc_con"], end_time=meta["t_stop"]
    )
    ramp = m.read_wrdata(folder / "startup_ramp.txt", ["iptat"], end_time=meta["t_ramp_stop"])

    # SETTLING
    runs = ((release, meta["t_release"]), (ramp, meta["t_ramp_end"]))
    coarse = [m.settling_time(wave["time"], wave["iptat"], start, meta["i_design"]) for wave, start in runs]
    fine = [
        m.settling_time(wave["time"], wave["iptat"], start, meta["i_design"], tolerance=FINE_TOLERANCE)
        for wave, start in runs
    ]
    m.report("settle_release_us", coarse[0] * 1e6)
    m.report("settle_ramp_us", coarse[1] * 1e6)
    m.report("settle_us", max(coarse) * 1e6)
    m.report("settle_fine_us", max(fine) * 1e6)

    # PEAKS
    time = release["time"]
    start = meta["t_release"]
    ipeak_release = peak_ratio(time, release["iptat"], start, meta["i_design"])
    ipeak_ramp = peak_ratio(ramp["time"], ramp["iptat"], ramp["time"][0], meta["i_design"])
    m.report("ipeak_release_ratio", ipeak_release)
    m.report("ipeak_ramp_ratio", ipeak_ramp)
    m.report("ipeak_ratio", max(ipeak_release, ipeak_ramp))
    m.report("iref_c_peak_ratio", peak_ratio(time, release["iref_c"], start))
    m.report("vtgt_peak_ratio", peak_ratio(time, release["vtgt"], start))
    over = []
    for name in ("vc_ptat", "vc_con"):
        _, mean = running_mean(time, release[name], start)
        m.report(f"{name}_over_preset_mv", 1000 * (mean.max() - meta[f"{name}_preset"]))
        over.append(mean.max() / meta[f"{name}_preset"])
    m.report("vc_preset_ratio", max(over))


if __name__ == "__main__":
    m.run_post(main)
