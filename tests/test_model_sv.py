import shutil
import subprocess

import pytest
from conftest import ROOT

import model_fit as fit

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def sweep(folder, params_text, first=37.0, last=37.0):
    (folder / "model_params.txt").write_text(params_text)
    vvp = folder / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmodel_convert.FIRST_C={first}", f"-Pmodel_convert.LAST_C={last}",
                    "-o", str(vvp), str(ROOT / "bench/model_convert.sv"), str(ROOT / "model/tfc_model.sv"),
                    str(ROOT / "rtl/tfc_ctrl.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True, timeout=120)


def example(cases):
    return (cases / "model_params_example.txt").read_text()


def test_code_of_the_example_follows_its_equations(tmp_path, cases):
    done = sweep(tmp_path, example(cases))
    assert done.returncode == 0, done.stdout
    (celsius, code, _, time_ns), = fit.read_conversions(done.stdout.splitlines(), 1)
    # Example values: I = 1.94 uA, T_ptat = 2.0/1.94 + 0.02 us, T_con = 1.25 * 1.008 us
    ratio = (1.25 * 1.008) / (2.0 / 1.94 + 0.02)
    assert abs(code - 2 * 4096 * ratio) <= 2
    conversion = (128 + 4096 + 4) * 1.25 * 1.008e3 + 10e3
    assert time_ns == pytest.approx(conversion, abs=5 * 30517.6)


def test_code_rises_with_temperature(tmp_path, cases):
    done = sweep(tmp_path, example(cases), first=0.0, last=2.0)
    rows = fit.read_conversions(done.stdout.splitlines(), 3)
    codes = [row[1] for row in rows]
    assert codes[0] < codes[1] < codes[2]


def test_missing_key_is_fatal(tmp_path, cases):
    text = "\n".join(line for line in example(cases).splitlines() if not line.startswith("osc_con_duty"))
    done = sweep(tmp_path, text)
    assert "FATAL" in done.stdout + done.stderr
    assert "osc_con_duty" in done.stdout + done.stderr
    assert "conversion" not in done.stdout


def test_garbled_value_is_fatal(tmp_path, cases):
    done = sweep(tmp_path, example(cases).replace("wake_us = 10", "wake_us = ten"))
    assert "FATAL" in done.stdout + done.stderr
    assert "conversion" not in done.stdout


def test_missing_file_is_fatal(tmp_path, cases):
    done = sweep(tmp_path, example(cases))
    (tmp_path / "model_params.txt").unlink()
    done = subprocess.run(["vvp", "-n", str(tmp_path / "sweep.vvp")], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert "FATAL" in done.stdout + done.stderr
    assert "conversion" not in done.stdout
