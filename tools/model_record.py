import argparse
import datetime
import json
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from results_table import printed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ikawaketherm.toml"
CORNERS = ("tt", "ss", "ff")
TRIM_POINTS = (0, 20, 37, 60, 85)
LIMITS = {"agreement_pct": 0.5, "code_step_c": 0.05, "conversion_ms": 10.0}
PARAMETERS = ["ptat_current_ua", "ptat_excess_linear_per_k", "ptat_excess_square_per_k2",
              "copy_ichg_p", "copy_ichg_c", "copy_iref_c",
              "osc_ptat_charge_pc", "osc_ptat_time_us", "osc_ptat_slope_us_per_ua", "osc_ptat_duty",
              "osc_con_charge_pc", "osc_con_time_us", "osc_con_slope_us_per_ua", "osc_con_duty", "wake_us"]


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def simulate(out, corner, jobs, samples=0, seed=None, skip_transistor=False):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", out]
    if seed is not None:
        command += ["--seed", str(seed)]
    environment = dict(os.environ)
    if skip_transistor:
        environment["MODEL_SKIP_TRANSISTOR"] = "1"
    print(" ".join(command) + ("  (MODEL_SKIP_TRANSISTOR=1)" if skip_transistor else ""), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(done.stdout + done.stderr)
    return ROOT / out / "spec" / "model"


def figures(folder):
    return {name: float(value) for name, value in printed(folder)}


def seed_of(folder):
    log = folder / "command.log"
    match = re.search(r"(?m)^\* seed = (\d+)", log.read_text(errors="replace")) if log.is_file() else None
    return match.group(1) if match else "unknown"


def corner_run(out, corner, jobs):
    folder = simulate(out, corner, jobs) / corner
    found = figures(folder)
    missing = [name for name in [*LIMITS, *PARAMETERS] if name not in found]
    return {"corner": corner, "run": str(folder.relative_to(ROOT)), "figures": found, "missing": missing}


def sample_runs(out, samples, seed, jobs):
    folder = simulate(out, "tt", jobs, samples=samples, seed=seed, skip_transistor=True)
    runs = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    rows = []
    for run in runs:
        found = figures(run)
        errors = {celsius: found.get(f"trim_error_{celsius}_c") for celsius in TRIM_POINTS}
        rows.append({"sample": int(run.name.rsplit("_", 1)[1]), "seed": seed_of(run),
                     "trimmed_error_c": found.get("trim_error_max_c"), "errors_c": errors,
                     "code_step_c": found.get("code_step_c"), "run": str(run.relative_to(ROOT))})
    if len(rows) != samples:
        raise SystemExit(f"model_record: expected {samples} sample folders under {folder}, found {len(rows)}")
    return rows


def number(value, digits=4):
    return "no figure" if value is None else f"{value:.{digits}g}"


def corner_table(run):
    found = run["figures"]
    lines = [f"Corner {run['corner']}", "-" * (7 + len(run["corner"])), "",
             f"Run folder ``{run['run']}``.", ""]
    if run["missing"]:
        lines += [f"Missing figures: {', '.join(run['missing'])}.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value", "     - Limit"]
    for name, limit in LIMITS.items():
        lines += [f"   * - {name}", f"     - {number(found.get(name))}", f"     - at most {limit:g}"]
    for name in PARAMETERS:
        lines += [f"   * - {name}", f"     - {number(found.get(name), 6)}", "     - "]
    for name in ("model_ratio_37", "transistor_ratio_37", "trim_error_max_c", "cpu_blocks_s", "cpu_model_s",
                 "cpu_transistor_s", "cpu_s"):
        lines += [f"   * - {name}", f"     - {number(found.get(name), 6)}", "     - "]
    return lines + [""]


def sample_summary(rows):
    trimmed = [row["trimmed_error_c"] for row in rows if row["trimmed_error_c"] is not None]
    summary = {"samples": len(rows), "failed": [row["sample"] for row in rows if row["trimmed_error_c"] is None]}
    if trimmed:
        summary.update(worst_c=max(trimmed), mean_c=statistics.mean(trimmed),
                       sigma_c=statistics.stdev(trimmed) if len(trimmed) > 1 else 0.0)
    return summary


def sample_table(title, command, rows):
    summary = sample_summary(rows)
    lines = [title, "-" * len(title), "", f"Runs of ``{command}`` with MODEL_SKIP_TRANSISTOR=1.", ""]
    if "worst_c" in summary:
        lines += [f"Trimmed error over {summary['samples'] - len(summary['failed'])} samples: worst "
                  f"{summary['worst_c']:.3f} °C, mean {summary['mean_c']:.3f} °C, sigma {summary['sigma_c']:.3f} °C. "
                  f"Samples without a figure: {len(summary['failed'])}.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Sample", "     - Seed", "     - Worst (°C)"]
    lines += [f"     - {celsius} °C" for celsius in TRIM_POINTS]
    for row in rows:
        lines += [f"   * - {row['sample']}", f"     - {row['seed']}", f"     - {number(row['trimmed_error_c'], 3)}"]
        lines += [f"     - {number(row['errors_c'][celsius], 3)}" for celsius in TRIM_POINTS]
    return lines + [""], summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--table", default="doc/model.rst")
    parser.add_argument("--record", default="doc/records/model.json")
    args = parser.parse_args()

    commit, date = git("rev-parse", "--short", "HEAD"), datetime.date.today().isoformat()
    names = args.corners.split(",")
    with ThreadPoolExecutor(max_workers=min(args.jobs, len(names))) as pool:
        corners = list(pool.map(lambda corner: corner_run(f"{args.out}/{corner}", corner, 1), names))
    ci_rows = sample_runs(f"{args.out}/samples_ci", 8, None, args.jobs)
    more_rows = sample_runs(f"{args.out}/samples_more", 30, 2, args.jobs)

    lines = ["Real-number model", "=================", "",
             f"Generated by ``tools/model_record.py`` (``make model``) on commit {commit}, {date}. Every figure comes "
             "from the model bench (``signoff sim signoff/ikawaketherm.toml model``) with osc_core extracted and the "
             "other blocks from their schematics. The model's parameters come from the block benches of the same run.",
             "",
             "The mismatch samples run the block benches and the model only, so they have no agreement figure. "
             "The mismatch draws of the model's block deck are not those of the trim deck for the same seed, because "
             "the two decks hold different instances. The comparison with the transistor trim runs in the mismatch "
             "record is therefore one of distributions, not of samples.", ""]
    for run in corners:
        lines += corner_table(run)
    ci_lines, ci_summary = sample_table("Mismatch, the 8 samples of CI", "signoff sim ... --samples 8", ci_rows)
    more_lines, more_summary = sample_table("Mismatch, 30 further samples", "signoff sim ... --samples 30 --seed 2",
                                            more_rows)
    lines += ci_lines + more_lines
    (ROOT / args.table).write_text("\n".join(lines) + "\n")

    record = {"generator": "tools/model_record.py", "commit": commit, "date": date,
              "corners": corners, "transistor_run_in_samples": "skipped (MODEL_SKIP_TRANSISTOR=1)",
              "samples_ci": {"summary": ci_summary, "rows": ci_rows},
              "samples_more": {"seed": 2, "summary": more_summary, "rows": more_rows}}
    (ROOT / args.record).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / args.record).write_text(json.dumps(record, indent=1) + "\n")
    print("\n".join(lines))

    failed = [run["corner"] for run in corners if run["missing"]]
    failed += [f"{name} at {run['corner']}" for run in corners for name, limit in LIMITS.items()
               if run["figures"].get(name, limit + 1) > limit]
    if failed or ci_summary["failed"] or more_summary["failed"]:
        sys.exit(f"model_record: not every figure was made or met: {', '.join(failed) or 'a mismatch sample failed'}")


if __name__ == "__main__":
    main()
