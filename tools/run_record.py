import argparse
import csv
import json
import math
import re
from pathlib import Path

from perf_table import cpu_of
from results_table import FAULT_VERDICTS, VERDICTS, project_paths

OUTPUT = Path("doc/records/signoff_run.json")
USAGE = "python tools/run_record.py BUILD_FOLDER \"RUN NAME\" [--core CORE_FOLDER]"
LOOSE_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S.*)$")
FIGURE_FILES = ("post.log", "command.log", "run.log")


class RecordError(Exception):
    pass


# READING A RUN
def number(text, where):
    try:
        found = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(found):
        raise RecordError(f"{where}: '{text}' is not a finite number")
    return found


def bench_figures(folder):
    """Figures that one run folder printed, in the log that signoff judges; a garbled figure line fails."""
    for name in FIGURE_FILES:
        log = folder / name
        if not log.is_file():
            continue
        lines = [LOOSE_FIGURE.match(line.strip()) for line in log.read_text(errors="replace").splitlines()]
        lines = [match for match in lines if match]
        if not lines:
            continue
        figures = {}
        for match in lines:
            figures[match.group(1)] = number(match.group(2), f"{log}: {match.group(1)}")
        return figures
    return {}


def extracted_cells(folder):
    """Cells that signoff simulated from their extracted layout in one run folder."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        return []
    return re.findall(r"(?m)^\* (\S+), extracted by Magic$", cells.read_text(errors="replace"))


def bench_runs(spec):
    """(bench, run, folder) of every run under a spec folder, samples included."""
    if not spec.is_dir():
        raise RecordError(f"{spec}: no such folder")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run.name, run


def row_values(spec):
    """Each row's figure at each corner and sample, from signoff's values.csv."""
    table = spec / "values.csv"
    if not table.is_file():
        raise RecordError(f"{table}: no such file")
    values = {}
    with table.open() as file:
        reader = csv.DictReader(file)
        needed = {"row", "where", "value"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise RecordError(f"{table}: needs the columns {', '.join(sorted(needed))}")
        for line in reader:
            entry = {"where": line["where"], "value": number(line["value"], f"{table}: {line['row']} at {line['where']}")}
            for key in ("unit", "netlist"):
                if line.get(key):
                    entry[key] = line[key]
            values.setdefault(line["row"], []).append(entry)
    return values


def items(report, check):
    try:
        found = report["checks"][check]["items"]
    except (KeyError, TypeError):
        raise RecordError(f"the report has no items for check {check}") from None
    if not isinstance(found, list):
        raise RecordError(f"the items of check {check} are not a list")
    for item in found:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= set(item):
            raise RecordError(f"an item of check {check} lacks its name, status or text")
    return found


def read_report(folder):
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise RecordError(f"{report_path}: no such file")
    try:
        report = json.loads(project_paths(report_path.read_text(), folder))
    except ValueError as error:
        raise RecordError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise RecordError(f"{report_path}: no verdict")
    return report


def core_part(folder, run_name):
    """Verdict, check results and figures (area, wiring) of the drawn core's own run."""
    report = read_report(folder)
    figures = {}
    for name, figure in report.get("figures", {}).items():
        figures[name] = number(figure.get("value") if isinstance(figure, dict) else figure, f"{folder}: {name}")
    checks = {}
    for check, content in report.get("checks", {}).items():
        checks[check] = {"status": content.get("status"),
                         "items": [{key: item.get(key) for key in ("name", "status", "text")}
                                   for item in content.get("items", [])]}
    return {"run": run_name, "report": report.get("name", folder.name), "verdict": report["verdict"],
            "checks": checks, "figures": figures}


def collect(folder, run_name, core=None):
    report = read_report(folder)

    spec = folder / "spec"
    values = row_values(spec)
    rows = []
    for item in items(report, "spec"):
        rows.append({"name": item["name"], "status": item["status"],
                     "verdict": "open" if "pending" in item else VERDICTS.get(item["status"], item["status"]),
                     "text": item["text"], "figures": values.get(item["name"], [])})

    # Stretch rows gate nothing and appear only among the notes and values
    notes = report["checks"]["spec"].get("notes", [])
    judged = {row["name"] for row in rows}
    for name, figures in values.items():
        if name in judged:
            continue
        note = next((note for note in notes if note.startswith(f"stretch row {name},")), "")
        verdict = "stretch met" if ", met" in note else "stretch missed" if ", missed" in note else "printed"
        rows.append({"name": name, "status": "stretch", "verdict": verdict, "text": note, "figures": figures})
    faults = []
    if "faults" in report.get("checks", {}):
        for item in items(report, "faults"):
            faults.append({"name": item["name"], "status": item["status"],
                           "verdict": FAULT_VERDICTS.get(item["status"], item["status"]), "text": item["text"]})

    benches, missing_cpu = {}, []
    for bench, run, path in bench_runs(spec):
        cpu = cpu_of(path)
        if cpu is None:
            missing_cpu.append(f"{bench} {run}")
        benches.setdefault(bench, {})[run] = {"figures": bench_figures(path), "cpu_s": cpu,
                                              "extracted": extracted_cells(path)}
    if not benches:
        raise RecordError(f"{spec}: no bench runs")
    if missing_cpu:
        raise RecordError(f"runs that printed no cpu_s: {', '.join(missing_cpu)}")
    cpu = {bench: round(sum(run["cpu_s"] for run in runs.values()), 1) for bench, runs in benches.items()}

    # Planted faults rerun their rows in a copy of the project
    fault_folder = folder / "faults"
    if fault_folder.is_dir():
        for fault in sorted(path for path in fault_folder.iterdir() if path.is_dir()):
            inner = fault / "run" / "spec"
            if not inner.is_dir():
                continue
            for bench, run, path in bench_runs(inner):
                seconds = cpu_of(path)
                if seconds is None:
                    raise RecordError(f"fault {fault.name}: {bench} {run} printed no cpu_s")
                key = f"{bench} (fault {fault.name})"
                cpu[key] = round(cpu.get(key, 0.0) + seconds, 1)

    record = {"generator": "tools/run_record.py", "run": run_name, "report": report.get("name", folder.name),
              "verdict": report["verdict"], "notes": notes, "rows": rows, "faults": faults, "benches": benches,
              "cpu_s": cpu}
    if core is not None:
        record["core"] = core_part(core, run_name)
    return record


# READING A RECORD
def read_record(path):
    """A record written by this script, checked for its parts and for numbers in every figure."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    for key in ("run", "verdict", "rows", "benches", "cpu_s"):
        if not isinstance(record, dict) or key not in record:
            raise RecordError(f"{path}: no '{key}'")
    for row in record["rows"]:
        for entry in row.get("figures", []):
            number(entry.get("value"), f"{path}: row {row.get('name')} at {entry.get('where')}")
    for bench, runs in record["benches"].items():
        for run, found in runs.items():
            for name, figure in found.get("figures", {}).items():
                number(figure, f"{path}: {bench} {run} {name}")
    for name, figure in record.get("core", {}).get("figures", {}).items():
        number(figure, f"{path}: core {name}")
    return record


def main():
    parser = argparse.ArgumentParser(usage=USAGE)
    parser.add_argument("folder", type=Path)
    parser.add_argument("name")
    parser.add_argument("--core", type=Path, help="the drawn core's run folder, build/signoff/osc_core")
    args = parser.parse_args()
    try:
        record = collect(args.folder, args.name, args.core)
    except RecordError as error:
        raise SystemExit(f"run_record: {error}") from None
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
