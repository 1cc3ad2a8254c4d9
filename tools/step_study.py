"""Accuracy and cost of the transient settings on the trim deck at tt and 37 C.

Usage: python tools/step_study.py [build/step_study]

Each setting runs the trim deck's near-lock start for one temperature and is
compared with the reference at a 0.1 ns maximum step. The table goes to
standard output as reStructuredText.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measurement as m  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELSIUS = 37
VDD = 1.8
RUN_US = 16
SPAN_US = (4.0, 16.0)
LIMIT = 2e-4  # 0.02 % of the reference ratio
RUNT_SHARE = 0.25  # a half period shorter than this share of the median is a false edge
PARALLEL = 2

# SETTINGS
# name, maximum step, options line
SETTINGS = [
    ("reference", "0.1n", ""),
    ("trap_0p5", "0.5n", ""),
    ("trap_1", "1n", ""),
    ("trap_2", "2n", ""),
    ("gear_0p5", "0.5n", "method=gear"),
    ("gear_1", "1n", "method=gear"),
    ("trap_1_trtol1", "1n", "trtol=1"),
    ("trap_1_reltol1e-4", "1n", "reltol=1e-4"),
    ("trap_2_trtol1", "2n", "trtol=1"),
]


HEADER = [
    ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
    ".param process_mc_factor=1", ".param mismatch_factor=1",
    *(f".include {PDK}/libs.tech/combined/{name}" for name in (
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
        "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
        "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
        "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice")),
    f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    f".param vdd={VDD} vref=1.2",
    *(f".include {ROOT}/ip/{name}.spice" for name in ("vaf_comp", "osc_core", "vaf_ota")),
]


def deck(step, options):
    text = (ROOT / "bench/trim.spice").read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    body = body.replace(".include ../ip/tfc_analog.spice", "\n".join(HEADER) + f"\n.include {ROOT}/ip/tfc_analog.spice")
    body = body.replace(".include top_fixture.inc", f".include {ROOT}/bench/top_fixture.inc")
    body = body.replace(".include near_lock_point.inc", (ROOT / "bench/near_lock_point.inc").read_text())
    # The probes keep their own step; only the settling run takes the setting and the study's length.
    head, marker, settling = body.partition("* SETTLING RUN")
    settling, count = re.subn(r"(?m)^(\s*)let stop = \$settle_periods\*\$period_con$", rf"\1let stop = {RUN_US}u", settling, count=1)
    settling, found = re.subn(r"(?m)^(\s*)tran 1n \$stop$", rf"\1tran {step} $stop", settling, count=1)
    if not marker or count != 1 or found != 1:
        raise SystemExit("bench/trim.spice: no settling run with its length and 'tran 1n $stop' line")
    body = head + marker + settling
    body = re.sub(r"(?m)^\.options .*\n", "", body)
    body, count = re.subn(r"(?m)^foreach t .*$", f"foreach t {CELSIUS}", body)
    if count != 1:
        raise SystemExit("bench/trim.spice: no single temperature loop")
    body = body.replace("$ROOT", str(ROOT))
    extra = f".options {options}\n" if options else ""
    return f"{lines[0]} (step study)\n{extra}{body}\n"


def run(folder, name, step, options):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    (work / "run.sp").write_text(deck(step, options))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    return work


def false_edges(rises, falls, start, stop):
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[(edges >= start) & (edges <= stop)]
    halves = np.diff(edges)
    if len(halves) < 4:
        return len(edges)
    return int(np.count_nonzero(halves < RUNT_SHARE * np.median(halves)))


def measure(work):
    log = (work / "run.log").read_text(errors="replace")
    cpu = re.search(r"^cpu_s = ([0-9.]+)", log, re.M)
    wave = m.read_wrdata(work / f"trim_{CELSIUS}.txt", ["v(clk_ptat)", "v(clk_con)"], end_time=RUN_US * 1e-6)
    time = wave["time"]
    start, stop = (value * 1e-6 for value in SPAN_US)
    found = {}
    for clock in ("v(clk_ptat)", "v(clk_con)"):
        rises = m.edges(time, wave[clock], VDD / 2)
        falls = m.edges(time, wave[clock], VDD / 2, rising=False)
        found[clock] = (rises, false_edges(rises, falls, start, stop))
    ratio = m.window_ratio(found["v(clk_ptat)"][0], found["v(clk_con)"][0], start, stop)
    return {"ratio": ratio, "cpu": float(cpu.group(1)) if cpu else None,
            "false": sum(count for _, count in found.values())}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/step_study")
    with ThreadPoolExecutor(PARALLEL) as pool:
        works = list(pool.map(lambda setting: run(folder, *setting), SETTINGS))
    results = {}
    for (name, step, options), work in zip(SETTINGS, works):
        try:
            results[name] = measure(work)
        except m.MeasurementError as error:
            results[name] = {"error": str(error)}
    reference = results["reference"].get("ratio")
    if reference is None:
        raise SystemExit(f"the reference run failed: {results['reference']}")

    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Setting\n     - Maximum step\n     - Options\n     - Ratio\n     - Error against the reference\n"
          "     - False edges\n     - CPU for 16 µs")
    for name, step, options in SETTINGS:
        result = results[name]
        if "error" in result:
            print(f"   * - {name}\n     - {step}s\n     - {options or 'default'}\n     - failed: {result['error']}\n"
                  "     -\n     -\n     -")
            continue
        error = (result["ratio"] - reference) / reference
        cpu = f"{result['cpu']:.0f} s" if result["cpu"] is not None else "not printed"
        verdict = "" if name == "reference" else (" (within)" if abs(error) <= LIMIT and result["false"] == 0 else " (outside)")
        print(f"   * - {name}\n     - {step}s\n     - {options or 'default'}\n     - {result['ratio']:.6f}\n"
              f"     - {error * 100:+.4f} %{verdict}\n     - {result['false']}\n     - {cpu}")


if __name__ == "__main__":
    main()
