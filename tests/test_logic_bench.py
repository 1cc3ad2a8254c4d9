import subprocess
import sys
from pathlib import Path

import pytest

import logic_bench

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "logic_bench.py"
RESET_BRANCH = """    if (!rst_n) begin
      pd      <= 1'b1;
      done    <= 1'b0;
      err     <= 1'b0;
      code    <= '0;"""

def run_bench(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work"), *arguments],
                          capture_output=True, text=True)


def rtl_copy(tmp_path, old, new):
    text = (ROOT / "rtl" / "tfc_ctrl.sv").read_text()
    assert old in text
    path = tmp_path / "tfc_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


# PARSING
def test_counts_and_failed_cases():
    text = "PASS a_32k code 9000\nFAILED b_32k code 1: no err\nunknown_outputs = 0\ncases = 2\nfailures = 1\n"
    counts, failed = logic_bench.parse_counts(text)
    assert counts == {"unknown_outputs": 0, "cases": 2, "failures": 1}
    assert failed == ["b_32k"]


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\ncases = 24\n",
    "cases = 24\nfailures = 0\n",
    "unknown_outputs = 0\ncases = 0\nfailures = 0\n",
    "unknown_outputs = 0\ncases = 2\nfailures = 2\nFAILED a_32k code 1: no done\n",
    "unknown_outputs = 0\ncases = 2\nfailures = 0\nfailures = 0\n",
    "unknown_outputs = x\ncases = 2\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts(text)


# RESET TEST
def test_reset_test_passes_the_controller(tmp_path):
    result = run_bench(tmp_path, "--reset-only")
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


@pytest.mark.parametrize("line, unknown", [("      err     <= 1'b0;\n", 1), ("      code    <= '0;", 14)])
def test_reset_test_sees_an_output_left_out_of_reset(tmp_path, line, unknown):
    rtl = rtl_copy(tmp_path, RESET_BRANCH, RESET_BRANCH.replace(line, ""))
    result = run_bench(tmp_path, "--reset-only", "--rtl", str(rtl))
    assert result.returncode == 0, result.stderr
    assert f"unknown_outputs = {unknown}" in result.stdout.splitlines()


# BROKEN INPUTS
def test_missing_model_fails(tmp_path):
    result = run_bench(tmp_path, "--reset-only", "--model", str(tmp_path / "nomodel.sv"))
    assert result.returncode != 0


def test_rtl_that_does_not_build_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "endmodule", "")
    result = run_bench(tmp_path, "--reset-only", "--rtl", str(rtl))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
