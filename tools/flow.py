import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "tfc_ctrl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_CORNER = "ss_100C_1v60"
FAST_CORNER = "ff_n40C_1v95"
HOT_CORNER = "ff_100C_1v95"  # the hottest Liberty of the kit, at its highest supply
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e-?\d+)?)\s*$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_orfs(flow_home, work, cores, targets, log):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    # Yosys's abc can hang on a long TMPDIR, so the flow gets a short one.
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode}; see {log}")


def final_checks(work, pdk_root):
    results = work / "results" / "sky130hd" / DESIGN / "base"
    libraries = pdk_root / LIBERTY
    env = dict(os.environ,
               FINAL_ODB=str(results / "6_final.odb"),
               FINAL_SPEF=str(results / "6_final.spef"),
               SDC_PATH=str(ROOT / "flow" / f"{DESIGN}.sdc"),
               SLOW_LIB=str(libraries / f"sky130_fd_sc_hd__{SLOW_CORNER}.lib"),
               FAST_LIB=str(libraries / f"sky130_fd_sc_hd__{FAST_CORNER}.lib"),
               HOT_LIB=str(libraries / f"sky130_fd_sc_hd__{HOT_CORNER}.lib"))
    for name in ["FINAL_ODB", "FINAL_SPEF", "SLOW_LIB", "FAST_LIB", "HOT_LIB"]:
        read(Path(env[name]))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "final_checks.tcl")],
                            cwd=work, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / "final_checks.log").write_text(text)
    if result.returncode != 0 or "Error" in text:
        raise FlowError(f"final checks failed; see {work / 'final_checks.log'}")
    return text


def parse_checks(text):
    figures = {}
    leakage = None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        power = POWER_TOTAL.match(line.strip())
        if power:
            leakage = float(power.group(3))
    wanted = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
              "antenna_violations", "cells"]
    missing = [name for name in wanted if name not in figures]
    if missing or leakage is None:
        raise FlowError("final checks printed no " + ", ".join(missing + ([] if leakage is not None else ["power"])))
    figures["leakage_nw"] = leakage * 1e9
    return figures


def worst_slacks(figures):
    setup = min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"])
    hold = min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"])
    return setup, hold


def route_violations(work):
    log = read(work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log")
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return int(counts[-1])


def klayout_violations(work):
    database = read(work / "reports" / "sky130hd" / DESIGN / "base" / "6_drc.lyrdb")
    if "<report-database>" not in database:
        raise FlowError("the KLayout DRC report is not a report database")
    return database.count("<item>")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path)
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (args.work or (Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow")).resolve()
    start = time.time()

    try:
        flow_home = environment("FLOW_HOME")
        pdk_root = environment("PDK_ROOT")
        if work.is_relative_to(flow_home.resolve()):
            raise FlowError("the work folder must lie outside $FLOW_HOME")
        for folder in ["logs", "objects", "reports", "results"]:
            shutil.rmtree(work / folder, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)

        run_orfs(flow_home, work, args.cores, ["finish"], work / "flow.log")
        run_orfs(flow_home, work, args.cores, ["drc"], work / "drc.log")
        figures = parse_checks(final_checks(work, pdk_root))
        routed = route_violations(work)
        drawn = klayout_violations(work)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    setup, hold = worst_slacks(figures)
    antenna = int(figures["antenna_violations"])
    for name in ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_drc = {routed}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_drc = {drawn}")
    print(f"violations = {routed + antenna + drawn}")
    print(f"leakage corner: sky130_fd_sc_hd__{HOT_CORNER}")
    print(f"leakage_nw = {figures['leakage_nw']:.1f}")
    print(f"cells = {int(figures['cells'])}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cores = {args.cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
