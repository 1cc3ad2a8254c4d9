import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measurement as m
import model_decks as decks
import model_fit as fit

ROOT = decks.ROOT
SWEEP = (0.0, 85.0, 1.0)
RANGE_C = SWEEP[1] - SWEEP[0]
TRIM_POINTS = (0, 20, 37, 60, 85)
WINDOW = 4096
SKIP_TRANSISTOR = "MODEL_SKIP_TRANSISTOR"

# Run lengths in periods of the slower clock. The first block point learns the
# start offsets and runs one period longer. The others start within a few mV of lock.
FIRST_PERIODS = 6
BLOCK_PERIODS = 5
TRANSISTOR_SETTLE_PERIODS = 5
RELEASE_S = 1.01e-6
WAKE_TOLERANCE = 0.01


class BenchError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, tag, text):
    (folder / f"{tag}.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{tag}.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=3600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode or errors:
        for line in errors[:5]:
            print(f"* {line.strip()}")
        raise BenchError(f"ngspice failed in {tag}; see {folder / (tag + '.log')}")
    return output


# BLOCK BENCHES
def block_figures(folder, vdd):
    """Unit current, copies and both oscillators' periods at each block temperature."""
    keys = ["r0_37"]
    for celsius in decks.TEMPERATURES:
        keys += [f"{name}_{celsius}" for name in ("unit", "ichg_p", "ichg_c", "iref_c")]
    points = fit.read_points(folder / "block_points.txt", keys)
    found = {}
    for celsius in decks.TEMPERATURES:
        name = f"block_{celsius}.txt"
        wave = m.read_wrdata(folder / name, ["v(clk_p)", "v(clk_c)", "i(vapc)", "i(vacc)", "i(vacr)"])
        row = {"unit": points[f"unit_{celsius}"]}
        for copy in ("ichg_p", "ichg_c", "iref_c"):
            row[f"copy_{copy}"] = points[f"{copy}_{celsius}"] / row["unit"]
        for clock, fed in (("p", ["i(vapc)"]), ("c", ["i(vacc)", "i(vacr)"])):
            label = f"{'OSC-PTAT' if clock == 'p' else 'OSC-CON'} at {celsius} C"
            periods, duties = fit.clock_periods(wave["time"], wave[f"v(clk_{clock})"], vdd / 2, label)
            period, correction = fit.settled_period(periods, label)
            rises = m.edges(wave["time"], wave[f"v(clk_{clock})"], vdd / 2)
            currents = [abs(fit.time_mean(wave["time"], wave[column], rises[-3], rises[-1])) for column in fed]
            row[f"period_{clock}"] = period
            row[f"correction_{clock}"] = correction / period
            row[f"duty_{clock}"] = float(np.mean(duties[-2:]))
            row[f"fed_{clock}"] = currents
        found[celsius] = row

    # The clocks are taken to start once the unit current is within 1% of its final value.
    wave = m.read_wrdata(folder / "release.txt", ["current"])
    design = points["unit_37"] * points["r0_37"]
    wake = m.settling_time(wave["time"], wave["current"], RELEASE_S, design, tolerance=WAKE_TOLERANCE)
    if wake >= wave["time"][-1] - RELEASE_S:
        raise BenchError(f"ptat_gen did not settle within {(wave['time'][-1] - RELEASE_S) * 1e6:.3g} us of its release")
    return found, wake


def model_params(rows, wake):
    """Fitted model parameters from the block figures, in the units of the parameter file."""
    temperatures = list(decks.TEMPERATURES)
    unit = fit.fit_unit_current(temperatures, [rows[t]["unit"] * 1e6 for t in temperatures])
    params = {"reference_c": fit.REFERENCE_C,
              "ptat_current_ua": unit["current"],
              "ptat_excess_linear_per_k": unit["linear"],
              "ptat_excess_square_per_k2": unit["square"]}
    for copy in ("ichg_p", "ichg_c", "iref_c"):
        ratio = fit.fit_copy(temperatures, [rows[t][f"copy_{copy}"] for t in temperatures])
        params[f"copy_{copy}"] = ratio["ratio"]
        params[f"copy_{copy}_linear_per_k"] = ratio["linear"]
        params[f"copy_{copy}_square_per_k2"] = ratio["square"]

    # OSC-CON's period is fitted after scaling by ICHG/IREF, so that the model can
    # apply the copies of ptat_gen in place of the bench mirror's.
    ptat = fit.fit_period([rows[t]["fed_p"][0] * 1e6 for t in temperatures],
                          [rows[t]["period_p"] * 1e6 for t in temperatures])
    con = fit.fit_period([rows[t]["fed_c"][0] * 1e6 for t in temperatures],
                         [rows[t]["period_c"] * 1e6 * rows[t]["fed_c"][0] / rows[t]["fed_c"][1] for t in temperatures])
    for name, law in (("osc_ptat", ptat), ("osc_con", con)):
        params[f"{name}_charge_pc"] = law["charge"]
        params[f"{name}_time_us"] = law["time"]
        params[f"{name}_slope_us_per_ua"] = law["slope"]
    params["osc_ptat_duty"] = float(np.mean([rows[t]["duty_p"] for t in temperatures]))
    params["osc_con_duty"] = float(np.mean([rows[t]["duty_c"] for t in temperatures]))
    params["wake_us"] = wake * 1e6
    return params


def write_params(path, params, corner):
    lines = [f"# Generated by tools/model_bench.py from the block benches at {corner}."]
    lines += [f"{name} = {value:.10g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


# MODEL
def run_model(folder):
    vvp = folder / "model_convert.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "bench/model_convert.sv"),
                            str(ROOT / "model/tfc_model.sv"), str(ROOT / "rtl/tfc_ctrl.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "model_convert.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise BenchError(f"the model sweep failed; see {folder / 'model_convert.log'}")
    first, last, step = SWEEP
    count = int(round((last - first) / step)) + 1
    rows = fit.read_conversions(done.stdout.splitlines(), count)
    with open(folder / "code_curve.csv", "w") as table:
        table.write("temp_c,code,conversion_ms\n")
        for celsius, code, _, time_ns in rows:
            table.write(f"{celsius:g},{code},{time_ns * 1e-6:.6f}\n")
    return rows


# TRANSISTOR RUN
def transistor_deck(header, netlist, offsets, settle_periods):
    """The trim deck at 37 C alone, on the signoff netlist, started from the block offsets."""
    text = (ROOT / "bench/trim.spice").read_text()
    fixture = (ROOT / "bench/top_fixture.inc").read_text()
    point = (ROOT / "bench/near_lock_point.inc").read_text()
    replaced = [
        (".include ../ip/tfc_analog.spice", f".include {header}\n.include {netlist}\n{decks.upper_levels()}"),
        (".include top_fixture.inc", fixture),
        (".include near_lock_point.inc", point),
        ("foreach t 0 20 37 60 85", "foreach t 37"),
        ("set settle_periods = 14", f"set settle_periods = {settle_periods}"),
        ("set settle_min = 14u", f"set settle_min = {settle_periods}u"),
        ("set offset_ptat = 0", f"set offset_ptat = {offsets[0]:.6g}"),
        ("set offset_con = 0", f"set offset_con = {offsets[1]:.6g}"),
        ("shell python3 $ROOT/tools/cpu_time.py", f"shell python3 {ROOT}/tools/cpu_time.py"),
    ]
    for old, new in replaced:
        if text.count(old) != 1:
            raise BenchError(f"bench/trim.spice no longer holds '{old}' once")
        text = text.replace(old, new)
    return text


def transistor_ratio(folder, vdd):
    """Ratio of the settled periods of both clocks, measured as in the block benches."""
    wave = m.read_wrdata(folder / "trim_37.txt", ["v(clk_ptat)", "v(clk_con)"])
    limits, corrections = [], []
    for column, label in (("v(clk_ptat)", "CLK_PTAT"), ("v(clk_con)", "CLK_CON")):
        periods, _ = fit.clock_periods(wave["time"], wave[column], vdd / 2, f"{label} at 37 C")
        limit, correction = fit.settled_period(periods, f"{label} at 37 C")
        limits.append(limit)
        corrections.append(abs(correction) / limit)
    return limits[1] / limits[0], max(corrections)


def blocks(folder, header, netlist, vdd, vref):
    """Block benches, with one more pass when a start misses lock."""
    simulate(folder, "blocks", decks.block_deck(header, netlist, vdd, vref, FIRST_PERIODS, BLOCK_PERIODS))
    try:
        rows, wake = block_figures(folder, vdd)
    except fit.LockError as error:
        # A start far from lock gets one more pass, from the offsets that the first pass measured.
        learned = fit.read_points(folder / "block_points.txt", ["need_p_37", "need_c_37"])
        print(f"* {error}; the block benches run again from the offsets of the first pass")
        simulate(folder, "blocks_again", decks.block_deck(header, netlist, vdd, vref, FIRST_PERIODS, BLOCK_PERIODS,
                                                          offsets=(learned["need_p_37"], learned["need_c_37"])))
        rows, wake = block_figures(folder, vdd)
    return rows, wake


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except (KeyError, ValueError) as error:
        sys.exit(f"model: signoff's environment is incomplete: {error}")
    skip = os.environ.get(SKIP_TRANSISTOR, "") not in ("", "0")
    if os.environ.get("SIGNOFF_SEED"):
        print(f"* seed = {os.environ['SIGNOFF_SEED']}")

    try:
        # BLOCKS
        try:
            rows, wake = blocks(folder, header, netlist, vdd, vref)
        except fit.StoppedError as error:
            # An oscillator that stops at a block temperature leaves the conversions there
            # with no code, so one code covers the whole range from 0 to 85 C.
            print(f"* {error}")
            print("stopped_oscillators = 1")
            print(f"code_step_c = {RANGE_C:g}")
            return
        cpu_blocks = children_cpu()
        for celsius, row in rows.items():
            print(f"unit_{celsius}_ua = {row['unit'] * 1e6:.6g}")
            print(f"period_ptat_{celsius}_us = {row['period_p'] * 1e6:.7g}")
            print(f"period_con_{celsius}_us = {row['period_c'] * 1e6:.7g}")
            print(f"lock_correction_{celsius}_pct = {max(abs(row['correction_p']), abs(row['correction_c'])) * 100:.4g}")
        params = model_params(rows, wake)
        write_params(folder / "model_params.txt", params, corner)
        for name, value in params.items():
            if name != "reference_c":
                print(f"{name} = {value:.8g}")

        # MODEL
        conversions = run_model(folder)
        cpu_model = children_cpu() - cpu_blocks
        temperatures = [row[0] for row in conversions]
        codes = [row[1] for row in conversions]
        step = fit.code_step(temperatures, codes)
        conversion_ms = max(row[3] for row in conversions) * 1e-6
        code_37 = codes[temperatures.index(37.0)]
        model_ratio = code_37 / (2 * WINDOW)
        trimmed = m.two_point_errors(TRIM_POINTS, [codes[temperatures.index(float(t))] for t in TRIM_POINTS])
        for celsius, error in zip(TRIM_POINTS, trimmed):
            print(f"trim_error_{celsius}_c = {error:.5g}")
        print(f"trim_error_max_c = {max(abs(value) for value in trimmed):.5g}")
        print(f"code_0 = {codes[0]}")
        print(f"code_85 = {codes[-1]}")
        print(f"model_ratio_37 = {model_ratio:.7g}")
        print(f"cpu_blocks_s = {cpu_blocks:.1f}")
        print(f"cpu_model_s = {cpu_model:.1f}")
        print(f"code_step_c = {step:.6g}")
        print(f"conversion_ms = {conversion_ms:.6g}")

        # TRANSISTORS
        if skip:
            print(f"* transistor run skipped ({SKIP_TRANSISTOR} is set)")
        else:
            offsets = fit.read_points(folder / "block_points.txt", ["need_p_37", "need_c_37"])
            before = children_cpu()
            simulate(folder, "transistor", transistor_deck(header, netlist, (offsets["need_p_37"], offsets["need_c_37"]),
                                                           TRANSISTOR_SETTLE_PERIODS))
            ratio, correction = transistor_ratio(folder, vdd)
            print(f"transistor_ratio_37 = {ratio:.7g}")
            print(f"transistor_lock_correction_pct = {correction * 100:.4g}")
            print(f"cpu_transistor_s = {children_cpu() - before:.1f}")
            print(f"agreement_pct = {abs(model_ratio - ratio) / ratio * 100:.5g}")
    except (BenchError, m.MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
    finally:
        print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()
