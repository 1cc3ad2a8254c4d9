import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from run_record import RecordError, read_record


def record_of(tmp_path, cases, edit=None):
    run = tmp_path / "run"
    shutil.copytree(cases / "run", run)
    if edit:
        edit(run)
    (tmp_path / "doc").mkdir()
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_record.py"), str(run), "a case run"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = tmp_path / "doc" / "records" / "signoff_run.json"
    return done, json.loads(output.read_text()) if output.is_file() else None


def test_rows_benches_and_cpu(tmp_path, cases):
    done, record = record_of(tmp_path, cases)
    assert done.returncode == 0, done.stderr
    assert record["run"] == "a case run"
    assert record["verdict"] == "OPEN"
    rows = {row["name"]: row for row in record["rows"]}
    assert [entry["where"] for entry in rows["trim_error"]["figures"]] == ["tt", "tt sample 1"]
    assert rows["model_agreement"]["verdict"] == "open"
    assert rows["trim_error_stretch"]["verdict"] == "stretch met"
    trim = record["benches"]["trim"]
    assert trim["tt"]["figures"]["ratio_85"] == 1.44
    assert trim["tt_sample_1"]["figures"]["ratio_0"] == 1.2
    assert trim["tt"]["extracted"] == ["osc_core"]
    assert record["cpu_s"] == {"pdcurrent": 20.5, "trim": 1010.5, "startup (fault dead_startup)": 61.5}
    assert record["faults"][0]["verdict"] == "caught"


def test_missing_report_fails(tmp_path, cases):
    done, record = record_of(tmp_path, cases, lambda run: (run / "report.json").unlink())
    assert done.returncode != 0
    assert "report.json" in done.stderr
    assert record is None


def test_garbled_report_fails(tmp_path, cases):
    done, _ = record_of(tmp_path, cases, lambda run: (run / "report.json").write_text('{"verdict": "OPEN", "chec'))
    assert done.returncode != 0
    assert "not JSON" in done.stderr


def test_garbled_figure_fails(tmp_path, cases):
    def garble(run):
        log = run / "spec" / "trim" / "tt" / "post.log"
        log.write_text(log.read_text().replace("ratio_37 = 1.25", "ratio_37 = 1.2.5"))
    done, _ = record_of(tmp_path, cases, garble)
    assert done.returncode != 0
    assert "ratio_37" in done.stderr


def test_run_without_cpu_time_fails(tmp_path, cases):
    done, _ = record_of(tmp_path, cases, lambda run: (run / "spec" / "trim" / "tt_sample_1" / "run.log").write_text(""))
    assert done.returncode != 0
    assert "trim tt_sample_1" in done.stderr


def test_reader_refuses_missing_and_garbled_records(tmp_path, cases):
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "signoff_run.json")
    record = json.loads((cases / "sheet" / "records" / "signoff_run.json").read_text())
    record["benches"]["trim"]["ss"]["figures"]["ratio_60"] = "1.3x"
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(record))
    with pytest.raises(RecordError, match="trim ss ratio_60"):
        read_record(path)


def test_paths_in_the_report_are_named_from_the_project(tmp_path, cases):
    run = tmp_path / "clone" / "build" / "signoff" / "ikawaketherm"
    shutil.copytree(cases / "run", run)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["faults"]["items"][0]["text"] += f"; see {run}/faults/dead_startup/run.log"
    (run / "report.json").write_text(json.dumps(report))
    (tmp_path / "doc").mkdir()
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_record.py"), str(run), "a case run"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    record = json.loads((tmp_path / "doc" / "records" / "signoff_run.json").read_text())
    assert record["faults"][0]["text"].endswith("; see build/signoff/ikawaketherm/faults/dead_startup/run.log")
    assert str(tmp_path) not in json.dumps(record)


def test_paths_outside_a_build_folder_are_kept(tmp_path, cases):
    def add_path(run):
        report = json.loads((run / "report.json").read_text())
        report["checks"]["faults"]["items"][0]["text"] += f"; see {run}/faults/dead_startup/run.log"
        (run / "report.json").write_text(json.dumps(report))
    done, record = record_of(tmp_path, cases, add_path)
    assert done.returncode == 0, done.stderr
    assert record["faults"][0]["text"].endswith(f"; see {tmp_path / 'run'}/faults/dead_startup/run.log")
