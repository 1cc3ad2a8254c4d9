import json
import subprocess
import sys

from conftest import ROOT


def write_run(folder, cpu_lines):
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    for relative, line in cpu_lines.items():
        run = folder / relative
        run.mkdir(parents=True)
        (run / ("command.log" if "pdcurrent" in relative else "run.log")).write_text(f"some = 1\n{line}\n")


def table(tmp_path, cpu_lines):
    run = tmp_path / "build"
    write_run(run, cpu_lines)
    (tmp_path / "doc").mkdir()
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "perf_table.py"), str(run), "a test run"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = tmp_path / "doc" / "performance_runs.rst"
    return done, output.read_text() if output.is_file() else ""


def test_sums_by_bench_and_corner(tmp_path):
    done, text = table(tmp_path, {
        "spec/trim/tt": "cpu_s = 600.0",
        "spec/trim/tt_sample_1": "cpu_s = 300.0",
        "spec/trim/ss": "cpu_s = 120.0",
        "spec/pdcurrent/ff_temp_85": "cpu_s = 6.0",
        "faults/ota_off_lock/run/spec/ota/tt": "cpu_s = 54.0",
    })
    assert done.returncode == 0, done.stderr
    lines = text.splitlines()
    trim = lines.index("   * - trim")
    assert lines[trim + 1:trim + 6] == ["     - 3", "     -", "     - 120", "     - 900", "     - 17.0"]
    assert "   * - ota (fault ota_off_lock)" in lines
    assert "18.0 core-minutes" in text
    assert "a test run" in text


def test_a_run_without_cpu_time_fails(tmp_path):
    done, text = table(tmp_path, {"spec/trim/tt": "cpu_s = 600.0", "spec/wake/tt": "wake_us = 15"})
    assert done.returncode == 1
    assert "wake tt" in text
