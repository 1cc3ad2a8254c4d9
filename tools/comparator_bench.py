import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMON_MODES_MV = [500, 550, 700, 850, 1000, 1150]
SIDES = {"a": "ca", "b": "cb"}
PORTS = ["VDD", "VSS", "PD", "PDB", "IB"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BenchError(Exception):
    pass


def value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", word)
    if not match:
        raise BenchError(f"cannot read the capacitance '{word}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def core_body(netlist):
    match = re.search(r"(?ims)^\.subckt\s+osc_core\b(.*?)^\.ends", netlist)
    if not match:
        raise BenchError("the netlist holds no osc_core")
    lines = match.group(1).splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def drawn_comparator(body, side):
    """Comparator of one side as drawn: its devices and every capacitor on its own nets.

    Inner nets carry the prefix xcmp<side>_. The output net (qa or qb) is kept with
    its whole wiring. A capacitor to any other net of osc_core is tied to VSS.
    """
    prefix = f"xcmp{side}_"
    ports = {name: name for name in PORTS}
    ports.update({SIDES[side]: "INP", "VC": "INN", f"q{side}": "OUT"})

    def inner(net):
        return net.startswith(prefix)

    def local(net):
        if inner(net):
            return net[len(prefix):]
        return ports.get(net, "VSS")

    devices, capacitors, wiring = [], [], 0.0
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x" and len(words) > 5 and any(inner(net) for net in words[1:5]):
            for net in words[1:5]:
                if not inner(net) and net not in ports:
                    raise BenchError(f"device {words[0]} of comparator {side} reaches {net}")
            devices.append(" ".join([words[0]] + [local(net) for net in words[1:5]] + words[5:]))
        elif kind == "c" and len(words) >= 4:
            ends = words[1:3]
            if not any(inner(net) or net == f"q{side}" for net in ends):
                continue
            farad = value(words[3])
            if local(ends[0]) == local(ends[1]):
                continue
            capacitors.append(f"{words[0]} {local(ends[0])} {local(ends[1])} {farad:.6g}")
            wiring += farad
    schematic = (ROOT / "ip/vaf_comp.spice").read_text()
    needed = len(re.findall(r"(?im)^x", schematic))
    if len(devices) < needed:
        raise BenchError(f"comparator {side} has {len(devices)} devices, fewer than the {needed} of vaf_comp")
    subckt = [f".subckt comp_{side} VDD VSS PD PDB IB INP INN OUT"] + devices + capacitors + [f".ends comp_{side}"]
    return "\n".join(subckt), len(devices), wiring


def comparators(netlist):
    """The two comparators as subcircuits, from the extracted core or, on the schematic, vaf_comp bare."""
    if re.search(r"(?im)^\.subckt\s+vaf_comp\b", netlist):
        print("* osc_core schematic: vaf_comp without wiring")
        return {side: ("", "vaf_comp") for side in SIDES}
    body = core_body(netlist)
    found = {}
    for side in SIDES:
        text, count, wiring = drawn_comparator(body, side)
        print(f"* comparator {side}: {count} devices, {wiring * 1e15:.1f} fF of wiring capacitance")
        print(f"wire_{side}_ff = {wiring * 1e15:.2f}")
        found[side] = (text, f"comp_{side}")
    return found


def latch_load(side):
    # Same devices as the input inverter and NAND of the osc_core latch
    return f"""xlip{side} san{side} out{side} vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin{side} san{side} out{side} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpa{side} latch{side} san{side} vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpb{side} latch{side} vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlna{side} latch{side} san{side} lx{side} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnb{side} lx{side} vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"""


def deck(header, netlist, vdd, found):
    subckts = "\n".join(text for text, _ in found.values() if text)
    duts = []
    for side, (_, name) in found.items():
        duts.append(f"""RINN{side} innsrc inn{side} 1k
RINP{side} inpsrc inp{side} 1k
cinp{side} inp{side} 0 1p
xdut{side} vdd 0 pd pdb bias inp{side} inn{side} out{side} {name}
{latch_load(side)}""")
    labels = " ".join(str(mv) for mv in COMMON_MODES_MV)
    measures = []
    for side in found:
        measures.append(f"""  let tin = -1
  let tout = -2
  meas tran tin when v(inp{side})=$&cm rise=1
  meas tran tout when v(out{side})=$&half rise=1
  meas tran vbefore find v(out{side}) at=90n
  if vbefore > 0.1*v(vdd)[0]
    echo "error: comparator {side} OUT is not low before the ramp at VCM = $&cm V"
  else
    if tin < 0 | tout <= tin
      echo "error: comparator {side} OUT does not rise after the INP crossing at VCM = $&cm V"
    else
      let delay = (tout - tin)*1e9
      echo "delay_{side}_cm$label$unit = $&delay"
    end
  end""")
    measured = "\n".join(measures)
    return f"""* comparator delay of the drawn comparators against input common mode
.include {header}
.include {netlist}
{subckts}
.param vcm=0.85

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
IB vdd bias 2u
xnb bias bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INP ramps at 2.4 V/us from 0.2 V below VCM to 0.2 V above it
VINN innsrc 0 {{vcm}}
VINP inpsrc 0 PWL(0 {{vcm-0.2}} 100n {{vcm-0.2}} 266.67n {{vcm+0.2}})
{chr(10).join(duts)}

.save v(vdd) {" ".join(f"v(inp{side}) v(out{side})" for side in found)}
.tran 0.2n 300n

.control
set num_threads=1
set unit = _ns
foreach label {labels}
  let cm = $label/1000
  alterparam vcm = $&cm
  reset
  run
  let half = v(vdd)[0]/2
{measured}
end
.endc
.end
"""


def simulate(folder, text):
    (folder / "comparator.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", "comparator.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / "comparator.log").write_text(output)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)", output):
        for line in output.splitlines():
            if line.lower().startswith("error"):
                print(f"* {line}")
        raise BenchError(f"ngspice failed; see {folder / 'comparator.log'}")
    return {name: float(number) for name, number in
            re.findall(r"(?m)^(delay_[ab]_cm\d+_ns)\s*=\s*(\S+)", output)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"comparator: signoff's environment is incomplete: {error}")

    try:
        found = comparators(Path(netlist).read_text())
        delays = simulate(folder, deck(header, netlist, vdd, found))
    except (BenchError, OSError) as error:
        sys.exit(f"comparator: {error}")

    missing = []
    worst = 0.0
    for mv in COMMON_MODES_MV:
        names = [f"delay_{side}_cm{mv}_ns" for side in found]
        if not all(name in delays for name in names):
            missing.append(mv)
            continue
        delay = max(delays[name] for name in names)
        print(f"delay_cm{mv}_ns = {delay:.4f}")
        worst = max(worst, delay)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    if missing:
        sys.exit(f"comparator: no delay at common modes of {', '.join(str(mv) for mv in missing)} mV")
    print(f"delay_ns = {worst:.4f}")


if __name__ == "__main__":
    main()
