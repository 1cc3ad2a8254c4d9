import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "tfc_ctrl_bench.sv"
RTL = ROOT / "rtl" / "tfc_ctrl.sv"
MODEL = ROOT / "model" / "tfc_model.sv"
CASES = ROOT / "tests" / "cases"
PARAMS = {
    "NOMINAL_PARAMS": CASES / "logic_nominal.txt",
    "DUTY_LOW_PARAMS": CASES / "logic_duty_low.txt",
    "DUTY_HIGH_PARAMS": CASES / "logic_duty_high.txt",
}
COUNT = re.compile(r"^(failures|cases|unknown_outputs) = (\d+)\s*$")


class BenchError(Exception):
    pass


def parse_counts(text, reset_only=False):
    """Counts the bench printed, with the names of the failed cases."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise BenchError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
    wanted = ["unknown_outputs"] if reset_only else ["unknown_outputs", "cases", "failures"]
    missing = [name for name in wanted if name not in counts]
    if missing:
        raise BenchError("the bench printed no " + ", ".join(missing))
    failed = [line.split()[1] for line in text.splitlines() if line.startswith("FAILED ")]
    if not reset_only:
        if counts["cases"] == 0:
            raise BenchError("the bench ran no case")
        if len(failed) != counts["failures"]:
            raise BenchError(f"failures = {counts['failures']} but {len(failed)} cases named")
    return counts, failed


def run(rtl, model, work, reset_only):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tfc_ctrl_bench.vvp"
    for path in [rtl, model, BENCH, *PARAMS.values()]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # COMPILE
    defines = [f'-D{name}="{path}"' for name, path in PARAMS.items()]
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *defines, str(BENCH), str(rtl), str(model)],
        capture_output=True, text=True)
    (work / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)

    # SIMULATE
    command = ["vvp", "-n", str(image)] + (["+reset_only"] if reset_only else [])
    simulation = subprocess.run(command, capture_output=True, text=True, cwd=work)
    log = simulation.stdout + simulation.stderr
    (work / "vvp.log").write_text(log)
    stopped = [line for line in log.splitlines() if line.startswith(("FATAL", "ERROR", "VVP error"))]
    if simulation.returncode != 0 or stopped:
        raise BenchError(f"vvp exited with {simulation.returncode}:\n{log[-2000:]}")
    return log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--reset-only", action="store_true")
    args = parser.parse_args()
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    try:
        log = run(args.rtl.resolve(), args.model.resolve(), work.resolve(), args.reset_only)
        counts, failed = parse_counts(log, args.reset_only)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("PASS ", "FAILED ", "reset outputs")):
            print(line)
    if failed:
        print("failed cases: " + " ".join(failed))
    for name in ["cases", "failures", "unknown_outputs"]:
        if name in counts:
            print(f"{name} = {counts[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
