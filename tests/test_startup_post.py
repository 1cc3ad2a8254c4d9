import numpy as np
import pytest
from conftest import run_post, write_wave

RELEASE = 2e-6
STOP = 22e-6
FINAL = 2e-6
META = (
    "i_design = 2.05e-6\nt_release = 2e-6\nt_stop = 22e-6\nt_ramp_end = 100e-6\nt_ramp_stop = 112e-6\n"
    "vc_ptat_preset = 1.2\nvc_con_preset = 1.2\n"
)


def overshoot(time, final, peak, tau=1e-6):
    after = np.clip(time - RELEASE, 0, None)
    shape = 1 - np.exp(-after / (0.1 * tau)) + (peak - 1) * (np.exp(-after / tau) - np.exp(-after / (0.1 * tau)))
    return np.where(time < RELEASE, 0.0, final * shape)


def write_release(folder, peak=1.3, kick=0.0, columns=("iptat", "iref_c", "vtgt", "vc_ptat", "vc_con")):
    time = np.linspace(0, STOP, 22001)
    landing = np.where(time < RELEASE, 1.2, 0.8 + 0.1 * np.exp(-np.clip(time - RELEASE, 0, None) / 2e-6))
    tap = np.where(time < RELEASE, 1.2, 0.5)
    # A 20 ns kick on vtgt every 1.2 us after 10 us, which the one-microsecond mean must not count.
    tap = tap + kick * ((time > 10e-6) & (np.mod(time, 1.2e-6) < 20e-9))
    signals = {
        "iptat": (time, overshoot(time, FINAL, peak)),
        "iref_c": (time, overshoot(time, 0.45, peak)),
        "vtgt": (time, tap),
        "vc_ptat": (time, landing),
        "vc_con": (time, landing),
    }
    write_wave(folder / "startup_release.txt", STOP, {name: signals[name] for name in columns})


def write_ramp(folder):
    time = np.linspace(0, 112e-6, 4001)
    current = np.where(time < 100e-6, FINAL * time / 100e-6, FINAL)
    write_wave(folder / "startup_ramp.txt", 112e-6, {"iptat": (time, current)})


def test_startup_prints_the_peaks(tmp_path):
    write_release(tmp_path, peak=1.3)
    write_ramp(tmp_path)
    (tmp_path / "startup_meta.txt").write_text(META)
    done, values = run_post("post_startup.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert 1.1 < values["ipeak_release_ratio"] < 1.3
    assert values["ipeak_ratio"] == values["ipeak_release_ratio"]
    assert values["iref_c_peak_ratio"] == pytest.approx(values["ipeak_release_ratio"], rel=1e-3)
    assert values["vtgt_peak_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert values["vc_ptat_over_preset_mv"] < -200
    assert values["settle_release_us"] > values["settle_ramp_us"]
    assert values["settle_fine_us"] > values["settle_us"]


def test_startup_ignores_short_kicks(tmp_path):
    write_release(tmp_path, peak=1.0, kick=0.3)
    write_ramp(tmp_path)
    (tmp_path / "startup_meta.txt").write_text(META)
    done, values = run_post("post_startup.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["vtgt_peak_ratio"] < 1.01


def test_startup_refuses_a_release_without_vtgt(tmp_path):
    write_release(tmp_path, columns=("iptat", "iref_c", "vc_ptat", "vc_con"))
    write_ramp(tmp_path)
    (tmp_path / "startup_meta.txt").write_text(META)
    done, values = run_post("post_startup.py", tmp_path)
    assert done.returncode != 0
    assert "vtgt" in done.stderr
    assert "ipeak_ratio" not in values
