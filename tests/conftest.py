import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

EDGE_S = 1e-9  # transition time of the synthetic clocks


def clock_edges(frequency, start, stop, phase=0.0, duty=0.5):
    """Rising and falling edges of a square wave of constant frequency that starts high at start + phase / frequency."""
    rises = start + (np.arange(0, (stop - start) * frequency + 1) + phase) / frequency
    falls = rises + duty / frequency
    return rises[rises < stop - EDGE_S], falls[falls < stop - EDGE_S]


def settling_clock_edges(final_frequency, excess, tau, start, stop, phase=0.0):
    """Edges of a clock whose frequency is final_frequency * (1 + excess * exp(-(t - start) / tau))."""
    grid = np.linspace(start, stop, 200001)
    elapsed = grid - start
    cycles = final_frequency * (elapsed + excess * tau * (1 - np.exp(-elapsed / tau))) + phase
    rises = np.interp(np.arange(np.ceil(cycles[0]), cycles[-1]), cycles, grid)
    falls = np.interp(np.arange(np.ceil(cycles[0] - 0.5), cycles[-1] - 0.5) + 0.5, cycles, grid)
    return rises[rises < stop - EDGE_S], falls[falls < stop - EDGE_S]


def square_points(rises, falls, high, stop, start_high=False):
    """Breakpoints of a square wave with linear transitions centred on its edges."""
    times, levels = [0.0], [high if start_high else 0.0]
    events = sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls])
    for time, target in events:
        times += [time - EDGE_S / 2, time + EDGE_S / 2]
        levels += [levels[-1], target]
    times.append(stop)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def write_wave(path, stop, signals, extra=None):
    """Write an ngspice wrdata file. signals maps a column name to (times, levels) breakpoints."""
    grid = np.unique(np.concatenate([np.asarray(times) for times, _ in signals.values()] + [[0.0, stop]]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    grid = grid[np.concatenate([[True], np.diff(grid) > 1e-15])]
    columns = {name: np.interp(grid, times, levels) for name, (times, levels) in signals.items()}
    for name, function in (extra or {}).items():
        columns[name] = function(grid)
    names = ["time", *columns]
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in zip(grid, *columns.values()):
            file.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return path


def write_clocks(path, stop, ptat, con, vdd=1.8, more=None):
    """A wrdata file with v(clk_ptat) and v(clk_con) from (rises, falls) pairs."""
    signals = {"v(clk_ptat)": square_points(*ptat, vdd, stop), "v(clk_con)": square_points(*con, vdd, stop)}
    signals.update(more or {})
    return write_wave(path, stop, signals)


def run_post(script, folder, vdd="1.8", **more):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", **more}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(ROOT / "tools" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return done, values


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
