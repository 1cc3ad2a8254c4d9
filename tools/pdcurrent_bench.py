import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UPPER_LEVELS = ["ip/osc_ptat.spice", "ip/osc_con.spice", "ip/tfc_analog.spice"]
RUN_US = 20
SPREAD_V = 0.05


class BenchError(Exception):
    pass


def upper_levels():
    """The levels above the leaf cells, without their includes, since the netlist holds the leaves."""
    text = []
    for name in UPPER_LEVELS:
        lines = (ROOT / name).read_text().splitlines()
        text += [line for line in lines if not re.match(r"\s*\.inc", line, re.I)]
    return "\n".join(text)


def deck(header, netlist, vdd, vref, initial):
    ic = "\n".join(f".ic v({node})={vdd}" for node in initial)
    # The all-low run starts from zero with uic. The all-high run lets the
    # operating point hold every node at VDD through .ic instead, because uic
    # at VDD puts 1.8 V across the PNP junctions at once and stops the solver.
    start = "" if initial else " uic"
    return f"""* pdcurrent {'all high' if initial else 'all low'}
.include {header}
.include {netlist}
{upper_levels()}
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref_src 0 {vref}
RVREF vref_src vref 50
VPDIN pd_in 0 {vdd}
XPDDRV pd_in 0 0 vddl vddl pd sky130_fd_sc_hd__buf_2
XLDP clk_ptat 0 0 vddl vddl clk_ptat_buf sky130_fd_sc_hd__buf_1
XLDC clk_con 0 0 vddl vddl clk_con_buf sky130_fd_sc_hd__buf_1
XDUT vdd 0 vref pd clk_ptat clk_con tfc_analog
{ic}
.tran 10n {RUN_US}u{start}
.control
set num_threads=1
set filetype=ascii
run
meas tran idd avg i(vdd) from={RUN_US / 2}u to={RUN_US}u
meas tran iref avg i(vref) from={RUN_US / 2}u to={RUN_US}u
write state.raw
.endc
.end
"""


def read_raw(path):
    """Names and last values of an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        body = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ngspice ASCII raw file ({error})")
    values = [word for line in lines[body:] for word in line.split()]
    per_point = count + 1
    if points < 1 or len(values) != points * per_point:
        raise BenchError(f"{path}: {len(values)} values for {points} points of {count} variables")
    last = values[-per_point:]
    try:
        return dict(zip(names, (float(word) for word in last[1:])))
    except ValueError as error:
        raise BenchError(f"{path}: {error}")


def inner_nodes(state):
    return sorted(name[2:-1] for name in state if re.fullmatch(r"v\(xdut\.[^#()]+\)", name))


def differing(low, high, spread=SPREAD_V):
    """Inner nodes whose final voltages differ by more than the spread between the two starts."""
    nodes = inner_nodes(low)
    if nodes != inner_nodes(high):
        raise BenchError("the two runs saved different nodes")
    if not nodes:
        raise BenchError("no inner node of the macro was saved")
    return [node for node in nodes if abs(low[f"v({node})"] - high[f"v({node})"]) > spread]


def simulate(folder, text, tag):
    (folder / f"{tag}.spice").write_text(text)
    log = folder / f"{tag}.log"
    done = subprocess.run(["ngspice", "-b", f"{tag}.spice"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|fatal", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed in {tag}; see {log}")
    found = dict(re.findall(r"(?m)^(idd|iref)\s*=\s*(\S+)", done.stdout))
    if set(found) != {"idd", "iref"}:
        raise BenchError(f"{tag}: the current measures found nothing; see {log}")
    (folder / "state.raw").rename(folder / f"{tag}.raw")
    return {name: float(value) for name, value in found.items()}, read_raw(folder / f"{tag}.raw")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        sys.exit(f"pdcurrent: signoff's environment is incomplete: {error}")
    # PD must define every node: the same end state from all-low and all-high starts
    try:
        low_current, low = simulate(folder, deck(header, netlist, vdd, vref, []), "all_low")
        high_current, high = simulate(folder, deck(header, netlist, vdd, vref, inner_nodes(low)), "all_high")
        apart = differing(low, high)
    except BenchError as error:
        sys.exit(f"pdcurrent: {error}")
    for node in apart:
        print(f"* undefined in power-down: {node} ({low[f'v({node})']:.3f} V against {high[f'v({node})']:.3f} V)")
    print(f"idd_na = {max(abs(low_current['idd']), abs(high_current['idd'])) * 1e9:.4g}")
    print(f"iref_na = {max(abs(low_current['iref']), abs(high_current['iref'])) * 1e9:.4g}")
    print(f"inner_nodes = {len(inner_nodes(low))}")
    print(f"undefined_nodes = {len(apart)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
