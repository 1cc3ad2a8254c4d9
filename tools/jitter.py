import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measurement as m
from comparator_bench import BenchError, comparators, core_body, latch_load, value
from perf_table import cpu_of

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
RECORD = ROOT / "doc/records/jitter.json"
PAGE = ROOT / "doc/jitter.rst"

# DESIGN POINT
WINDOW_PERIODS = 4096
CON_GAIN = 0.8  # OSC-CON charges with 0.8 I
UNITS_PER_SIDE = 4
R0_LENGTH_UM = 28
MIM_UNIT_UM = 10.2
DELAY_PTAT_S = 63e-9  # effective comparator, latch and reset delays of the trim bench's start
DELAY_CON_S = 76e-9
LOOP_TAU_S = m.LOOP_TAU_S
SIDES = ["a", "b"]

# NOISE SWEEP
START_HZ = 1.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 20
MIN_STAGE_GAIN = 3.0
RESISTOR_TOLERANCE = 0.05


class JitterError(Exception):
    pass


# DECKS
def kit_deck(header):
    return f"""* jitter: R0 unit noise against 4kTR, and one MIM unit's capacitance
.include {header}
.options sparse
IR 0 nr DC 0 AC 1
xr0 nr 0 0 sky130_fd_pr__res_high_po_0p35 l={R0_LENGTH_UM}
IC 0 nc DC 0 AC 1
xcu nc 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_UNIT_UM} l={MIM_UNIT_UM}
RC nc 0 1e12 noisy=0 $ DC path only
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(nr) IR dec 1 1k 100k
setplot previous
wrdata kit_noise.txt onoise_spectrum
ac lin 1 1meg 1meg
let resistance = mag(v(nr))
let capacitance = 1/(2*pi*real(frequency)*mag(v(nc)))
print resistance capacitance
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
"""


def comparator_deck(header, netlist, vdd, subckts, name, common_mode):
    # INP sits on a bench-only DC servo that holds OUT at VDD/2, so every stage
    # is biased in its linear range. The 1 F capacitor opens the servo above
    # a fraction of a hertz, so it does not appear in .noise.
    return f"""* jitter: comparator noise at the ramp crossing
.include {header}
.include {netlist}
{subckts}
.options sparse
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
IB vdd bias 2u
xnb bias bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSSING POINT
VINN innsrc 0 {common_mode:.6f}
RINN innsrc inn 1k noisy=0
Berr err 0 V=0.3*tanh(10*(v(out)-{vdd / 2}))
Rsv err corr 1G noisy=0
Csv corr 0 1
Binp inpb 0 V={common_mode:.6f}-v(corr)
VAC inps inpb DC 0 AC 1
RINP inps inp 1k noisy=0
cinp inp 0 1p

* DUT AND LATCH LOAD
xdut vdd 0 pd pdb bias inp inn out {name}
{latch_load("")}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(out) v(inp) v(inn) v(xdut.o1)
noise v(xdut.o1) VAC dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
"""


def ota_deck(header, netlist, vdd, vref, current, con, vc_lock):
    """vaf_ota with its target network and comparator load, OUT held at the locked V_C."""
    if con:
        # IREF_C comes from a noiseless source here, so the bench mirror's own
        # noise does not stand in for ptat_gen's
        target = f"BIREF vdd inp I={current:.6e}\n" + "\n".join(
            f"xrc{k} {'inp' if k == 1 else f'c{k - 1}'} {'0' if k == 9 else f'c{k}'} 0 "
            f"sky130_fd_pr__res_high_po_0p35 l={R0_LENGTH_UM}" for k in range(1, 10)) + """
cwtgt inp 0 5f $ estimated wire load"""
    else:
        nodes = ["vref", "d1", "d2", "d3", "d4", "d5", "d6", "inp", "d8", "d9", "d10", "d11", "dcut"]
        target = "\n".join(f"xrd{k} {nodes[k - 1]} {nodes[k]} 0 sky130_fd_pr__res_high_po_0p35 l=130"
                           for k in range(1, 13))
        target += "\nxdcut dcut vdd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58"
    return f"""* jitter: VAF integrator OTA noise at its locked point
.include {header}
.include {netlist}
.options sparse
VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RVREF vref_src vref 50
VPDO pdo 0 0

* BIAS AND TARGET
BIBO vdd ibo I={current:.6e}
xnbo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
{target}

* OTA AND COMPARATOR LOAD
xota vdd 0 pdo ibo inp inn out vaf_ota
xpre out vdd vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwcmp out 0 20f $ estimated wire load, both comparator input gates
cwout out 0 13f $ estimated wire load

* DC SERVO
Berr err 0 V=0.3*tanh(10*(v(out)-{vc_lock:.6f}))
Rsv err corr 1G noisy=0
Csv corr 0 1
Vbase base 0 0.5
Binn innb 0 V=v(base)+v(corr)
VAC inn innb DC 0 AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let target = v(inp)
alter vbase dc = $&target
op
let inn_dc = v(inn)
alter vbase dc = $&inn_dc
op
print v(out) v(inp) v(inn)
noise v(out) VAC dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
"""


# SIMULATION
def simulate(folder, name, text):
    (folder / f"{name}.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env=dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(ROOT)))
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)|singular|timestep too small|no convergence", output):
        raise JitterError(f"ngspice failed in {name}; see {folder / name}.log")
    return output


def printed(output, name):
    match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not match:
        raise JitterError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise JitterError(f"{name} is not a number: {match.group(1)}") from None


def read_columns(path, names):
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if len(lines) < 2:
        raise JitterError(f"{path}: no noise spectrum written")
    header = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        columns = [header.index(name) for name in ["frequency", *names]]
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise JitterError(f"{path}: garbled spectrum")
    return [rows[:, column] for column in columns]


def moved(folder, tag):
    """The spectrum that the last deck wrote, kept under the deck's name."""
    source, target = folder / "noise.txt", folder / f"{tag}_noise.txt"
    if not source.is_file():
        raise JitterError(f"{tag} wrote no noise spectrum")
    source.rename(target)
    return target


def noise_spectra(path):
    frequency, output, referred = read_columns(path, ["onoise_spectrum", "inoise_spectrum"])
    if np.any(referred <= 0) or np.any(output < 0):
        raise JitterError(f"{path}: a noise density is not positive")
    return frequency, output, output / referred


# NOISE ARITHMETIC
def lowpass(frequency, corner):
    return 1.0 / (1.0 + (frequency / corner) ** 2)


def highpass(frequency, corner):
    ratio = (frequency / corner) ** 2
    return ratio / (1.0 + ratio)


def window_average(frequency, window):
    """Power response of a mean over a window of the given length."""
    return np.sinc(frequency * window) ** 2


def integrate(frequency, density_squared):
    """Area under a density sampled on a log grid, trapezoidal in log f."""
    log_f = np.log(frequency)
    values = density_squared * frequency
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(log_f)))


def comparator_rms(frequency, output, gain, loop_corner, delay):
    """Input-referred rms at the crossing, between the VAF loop's corner and the comparator's own speed."""
    reference = float(np.interp(np.log(loop_corner), np.log(frequency), gain))
    if reference < MIN_STAGE_GAIN:
        raise JitterError(f"the first stage gain is {reference:.3g}, so the comparator is not biased at its crossing")
    weight = highpass(frequency, loop_corner) * lowpass(frequency, 1.0 / (2 * math.pi * delay))
    return math.sqrt(integrate(frequency, (output / gain) ** 2 * weight))


def ota_rms(frequency, referred, loop_corner, window=None):
    weight = lowpass(frequency, loop_corner)
    if window is not None:
        weight = weight * window_average(frequency, window)
    return math.sqrt(integrate(frequency, referred ** 2 * weight))


def estimate(point):
    """Jitter and code noise of one corner from its simulated noise figures."""
    current, capacitance = point["current_a"], point["capacitance_f"]
    loop_corner = 1.0 / (2 * math.pi * LOOP_TAU_S)
    slope = {"ptat": current / capacitance, "con": CON_GAIN * current / capacitance}
    frequency = {name: slope[name] / (4 * point["target_v"][name]) for name in slope}
    ratio = frequency["ptat"] / frequency["con"]
    window = WINDOW_PERIODS / frequency["con"]
    code = 2 * WINDOW_PERIODS * ratio

    result = {"slope_v_per_us": {}, "frequency_mhz": {}, "crossing_jitter_ps": {}, "period_jitter_comparator_ps": {},
              "period_jitter_ota_ps": {}, "period_jitter_ps": {}}
    variance_crossings = {}
    for name in slope:
        crossings = [point["comparator_v"][name][side] / slope[name] for side in SIDES]
        variance_crossings[name] = sum(t ** 2 for t in crossings)
        comparator_period = math.sqrt(variance_crossings[name])
        ota_period = point["ota_v"][name] / point["target_v"][name] / frequency[name]
        result["slope_v_per_us"][name] = slope[name] * 1e-6
        result["frequency_mhz"][name] = frequency[name] * 1e-6
        result["crossing_jitter_ps"][name] = {side: t * 1e12 for side, t in zip(SIDES, crossings)}
        result["period_jitter_comparator_ps"][name] = comparator_period * 1e12
        result["period_jitter_ota_ps"][name] = ota_period * 1e12
        result["period_jitter_ps"][name] = math.hypot(comparator_period, ota_period) * 1e12

    walk = WINDOW_PERIODS * (variance_crossings["con"] + ratio * variance_crossings["ptat"])
    comparator_lsb = 2 * frequency["ptat"] * math.sqrt(walk)
    ota_lsb = code * math.hypot(point["ota_window_v"]["ptat"] / point["target_v"]["ptat"],
                                point["ota_window_v"]["con"] / point["target_v"]["con"])
    result.update({
        "ratio": ratio,
        "code": code,
        "window_us": window * 1e6,
        "code_noise_comparator_lsb": comparator_lsb,
        "code_noise_ota_lsb": ota_lsb,
        "code_noise_lsb": math.hypot(comparator_lsb, ota_lsb),
        "code_step_c": 85.0 / (2 * WINDOW_PERIODS * float(m.design_ratio(85) - m.design_ratio(0))),
    })
    return result


EQUATIONS = [
    "I = (kT/q) ln 8 / R0, with R0 the simulated res_high_po unit (l = 28 um) at the corner",
    "C = 4 C_unit + C_wire(ca), with C_unit the simulated cap_mim_m3_1 unit and C_wire from the extracted osc_core",
    "S = I/C for OSC-PTAT and 0.8 I/C for OSC-CON (ramp slope at the crossing)",
    "f = S/(4 V_tgt), with V_tgt = 0.5 V (OSC-PTAT) or I R_C (OSC-CON) from the OTA deck's operating point",
    "V_C = 2 V_tgt - S t_d, t_d = 63 ns (OSC-PTAT) or 76 ns (OSC-CON), the comparators' common mode",
    "f_L = 1/(2 pi tau), tau = 2 us, the VAF loop's corner",
    "v_cmp^2 = integral of S_in(f) (f/f_L)^2/(1 + (f/f_L)^2)/(1 + (2 pi f t_d)^2) df, S_in the comparator's density at o1 referred to INP",
    "sigma_cross = v_cmp/S for each comparator, sigma_T,cmp = sqrt(sigma_cross,a^2 + sigma_cross,b^2) (two crossings a period)",
    "v_ota^2 = integral of S_in(f)/(1 + (f/f_L)^2) df, S_in the OTA's input-referred density with its target network",
    "sigma_T,ota = (v_ota/V_tgt) T, because the ramp peak is 2 V_tgt",
    "sigma_T = sqrt(sigma_T,cmp^2 + sigma_T,ota^2)",
    "W = 4096/f_con, code = 2 4096 f_ptat/f_con",
    "sigma_code,cmp = 2 f_ptat sqrt(4096 (sigma_T,cmp,con^2 + (f_ptat/f_con) sigma_T,cmp,ptat^2)) LSB, half periods independent",
    "v_ota,W^2 = integral of S_in(f) sinc^2(f W)/(1 + (f/f_L)^2) df, the target noise averaged over the window",
    "sigma_code,ota = code sqrt((v_ota,W,ptat/V_tgt,ptat)^2 + (v_ota,W,con/V_tgt,con)^2) LSB",
    "sigma_code = sqrt(sigma_code,cmp^2 + sigma_code,ota^2) LSB",
    "sigma_code in C = sigma_code 85 C/(2 4096 (ratio(85 C) - ratio(0 C))), the ratio from the design equation",
]


# BENCH
def wire_capacitance(netlist, node="ca"):
    """Capacitance from the extracted core's wiring on one timing node; zero on the schematic."""
    if re.search(r"(?im)^\.subckt\s+vaf_comp\b", netlist):
        return 0.0
    total = 0.0
    for line in core_body(netlist):
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c" and node in words[1:3] and words[1] != words[2]:
            total += value(words[3])
    return total


def run_bench(folder, header, netlist_path, vdd, vref, celsius):
    netlist = Path(netlist_path).read_text()
    output = simulate(folder, "kit", kit_deck(header))
    resistance, unit = printed(output, "resistance"), printed(output, "capacitance")
    frequency, density = read_columns(folder / "kit_noise.txt", ["onoise_spectrum"])
    kelvin = celsius + m.KELVIN
    thermal = math.sqrt(4 * m.BOLTZMANN * kelvin * resistance)
    resistor_ratio = float(np.mean(density)) / thermal
    if abs(resistor_ratio - 1) > RESISTOR_TOLERANCE:
        raise JitterError(f"res_high_po noise is {resistor_ratio:.3f} of 4kTR, so .noise leaves it out")

    current = m.BOLTZMANN * kelvin / m.CHARGE * math.log(m.PNP_RATIO) / resistance
    capacitance = UNITS_PER_SIDE * unit + wire_capacitance(netlist)

    point = {"current_a": current, "capacitance_f": capacitance, "target_v": {}, "vc_v": {}, "comparator_v": {},
             "ota_v": {}, "ota_window_v": {}, "resistor_noise_ratio": resistor_ratio, "r0_ohm": resistance,
             "mim_unit_f": unit}
    loop_corner = 1.0 / (2 * math.pi * LOOP_TAU_S)
    found = comparators(netlist)
    subckts = "\n".join(text for text, _ in found.values() if text)
    slopes = {"ptat": current / capacitance, "con": CON_GAIN * current / capacitance}
    delays = {"ptat": DELAY_PTAT_S, "con": DELAY_CON_S}

    spectra = {}
    for name in ("ptat", "con"):
        guess = 0.5 if name == "ptat" else current * m.RESISTOR_RATIO * resistance
        locked = 2 * guess - slopes[name] * delays[name]
        output = simulate(folder, f"ota_{name}",
                          ota_deck(header, netlist_path, vdd, vref, current, name == "con", locked))
        if abs(printed(output, "v(out)") - locked) > 0.02:
            raise JitterError(f"the {name} OTA is not held at its locked V_C of {locked:.3f} V")
        target = printed(output, "v(inp)")
        point["target_v"][name] = target
        point["vc_v"][name] = 2 * target - slopes[name] * delays[name]
        spectra[name] = noise_spectra(moved(folder, f"ota_{name}"))
        frequency, output_density, gain = spectra[name]
        point["ota_v"][name] = ota_rms(frequency, output_density / gain, loop_corner)

        point["comparator_v"][name] = {}
        for side, (_, cell) in found.items():
            tag = f"comparator_{name}_{side}"
            output = simulate(folder, tag, comparator_deck(header, netlist_path, vdd, subckts, cell, point["vc_v"][name]))
            if abs(printed(output, "v(out)") - vdd / 2) > 0.05 * vdd:
                raise JitterError(f"comparator {side} is not held at its crossing for OSC-{name.upper()}")
            frequency, output_density, gain = noise_spectra(moved(folder, tag))
            point["comparator_v"][name][side] = comparator_rms(frequency, output_density, gain, loop_corner,
                                                                 delays[name])

    window = WINDOW_PERIODS / (slopes["con"] / (4 * point["target_v"]["con"]))
    for name, (frequency, output_density, gain) in spectra.items():
        point["ota_window_v"][name] = ota_rms(frequency, output_density / gain, loop_corner, window)
    return point


def bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"jitter: signoff's environment is incomplete: {error}")
    try:
        point = run_bench(folder, header, netlist, vdd, vref, celsius)
        result = estimate(point)
    except (JitterError, BenchError, OSError) as error:
        sys.exit(f"jitter: {error}")
    (folder / "jitter.json").write_text(json.dumps({"point": point, "estimate": result}, indent=1))

    print(f"resistor_noise_ratio = {point['resistor_noise_ratio']:.4f}")
    for name in ("ptat", "con"):
        for side in SIDES:
            print(f"comparator_{name}_{side}_uv = {point['comparator_v'][name][side] * 1e6:.4g}")
        print(f"ota_{name}_uv = {point['ota_v'][name] * 1e6:.4g}")
        print(f"period_jitter_{name}_ps = {result['period_jitter_ps'][name]:.4g}")
    print(f"code_noise_lsb = {result['code_noise_lsb']:.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


# RECORD
def corner_result(folder, corner):
    path = folder / corner / "spec" / "jitter" / corner / "jitter.json"
    if not path.is_file():
        raise JitterError(f"{path}: no jitter run at {corner}")
    try:
        found = json.loads(path.read_text())
        result = {"point": found["point"], "estimate": found["estimate"]}
    except (ValueError, KeyError, TypeError) as error:
        raise JitterError(f"{path}: unreadable ({error})") from None
    result["cpu_s"] = cpu_of(path.parent)
    if result["cpu_s"] is None:
        raise JitterError(f"{path.parent}: no cpu_s printed")
    return result


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    return match.group(1) if match else "unknown"


def design_commit():
    """Last commit that changed a circuit or the drawn core."""
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", "ip", "layout"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise JitterError("git gives no commit for ip/ and layout/")
    return done.stdout.strip()


def page(record):
    rows = []
    for corner in CORNERS:
        estimate = record["corners"][corner]["estimate"]
        point = record["corners"][corner]["point"]
        celsius = estimate["code_noise_lsb"] * estimate["code_step_c"]
        rows.append([corner,
                     f"{point['comparator_v']['ptat']['a'] * 1e6:.0f} / {point['comparator_v']['ptat']['b'] * 1e6:.0f}",
                     f"{point['ota_v']['ptat'] * 1e6:.1f} / {point['ota_v']['con'] * 1e6:.1f}",
                     f"{estimate['period_jitter_ps']['ptat']:.0f}",
                     f"{estimate['period_jitter_ps']['con']:.0f}",
                     f"{estimate['code_noise_comparator_lsb']:.3f}",
                     f"{estimate['code_noise_ota_lsb']:.3f}",
                     f"{estimate['code_noise_lsb']:.3f}",
                     f"{celsius:.4f}"])
    heads = ["Corner", "Comparator A / B at OSC-PTAT (µV rms)", "OTA, OSC-PTAT / OSC-CON (µV rms)",
             "OSC-PTAT period jitter, estimate (ps rms)", "OSC-CON period jitter, estimate (ps rms)",
             "Code noise from comparators, estimate (LSB rms)", "Code noise from OTAs, estimate (LSB rms)",
             "Code noise, estimate (LSB rms)", "Code noise, estimate (°C rms)"]
    table = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        table.append(f"   * - {row[0]}")
        table += [f"     - {cell}" for cell in row[1:]]
    ratios = ", ".join(f"{record['corners'][c]['point']['resistor_noise_ratio']:.3f} at {c}" for c in CORNERS)
    lines = [
        "Jitter estimate",
        "===============",
        "",
        f"Generated by ``tools/jitter.py`` (``make jitter``) from ``signoff sim`` runs of the jitter bench at tt, ss",
        f"and ff on the design of commit {record['design_commit']}, with osc_core extracted and vaf_ota from its",
        "schematic. The record is doc/records/jitter.json.",
        "",
        "Every figure here is an estimate from ``.noise``. ngspice has no periodic noise analysis and its",
        "devices are silent in transient, so we take the small-signal noise of each block at the operating",
        "point where it matters and turn it into timing by hand.",
        "",
        "- Each comparator is biased at the ramp's crossing (V_C = 2 V_tgt - S t_d) by a bench-only DC servo",
        "  on INP that holds OUT at VDD/2, with its drawn wiring and the latch input as its load. Its noise is",
        "  taken at o1 and referred to INP. It counts from the VAF loop's corner (80 kHz) upwards, because",
        "  the loop removes slower comparator errors in the same way as it removes delay, and is cut by one",
        "  pole at 1/(2 pi t_d) for the comparator's own speed.",
        "- The integrator OTA is held at its locked V_C by the ota bench's servo, with its own target network",
        "  (the VREF divider or the R_C chain), so the target resistors' noise is included. Its input-referred",
        "  noise is low-passed by the loop, so its share of the period jitter is a slow wander rather than",
        "  a change from one period to the next.",
        "- Noise is integrated from 1 Hz to 1 GHz. Slower noise is left out.",
        "- The comparator term treats every half period as independent and leaves out the loop's correction",
        "  of accumulated phase, so it is an upper estimate.",
        "- The bias currents come from noiseless bench sources at the design current, so the noise of",
        "  ptat_gen's mirror is not in these figures.",
        "",
        "The integrators' flicker noise, averaged over the counting window, sets the code noise. The",
        "comparators add little, because the VAF loop takes out their slow noise and each crossing's fast",
        "noise is divided by a steep ramp.",
        "",
        "We checked that res_high_po makes noise in ``.noise``. The R0 unit alone, in a deck of its own,",
        f"reads {ratios} of sqrt(4kTR).",
        "",
        *table,
        "",
        "Steps",
        "-----",
        "",
        *(f"- {equation}" for equation in record["equations"]),
        "",
    ]
    return "\n".join(lines)


def write_record(folder):
    record = {"generator": "tools/jitter.py", "design_commit": design_commit(), "ngspice": ngspice_version(),
              "label": "estimate from .noise", "view": "extracted osc_core, schematic vaf_ota",
              "window_periods": WINDOW_PERIODS, "loop_tau_s": LOOP_TAU_S, "equations": EQUATIONS,
              "corners": {corner: corner_result(folder, corner) for corner in CORNERS}}
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps(record, indent=1) + "\n")
    PAGE.write_text(page(record))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["bench", "record"])
    parser.add_argument("folder", nargs="?", default="build/jitter")
    args = parser.parse_args()
    if args.mode == "bench":
        bench()
        return
    try:
        write_record(Path(args.folder))
    except JitterError as error:
        sys.exit(f"jitter: {error}")


if __name__ == "__main__":
    main()
