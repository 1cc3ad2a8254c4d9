"""Split the clock ratio's mismatch by block with a DC deck, at tt and 37 C.

Mismatch is switched off inside a block by a local MC_MM_SWITCH=0 in a copy of
its subcircuit. The ratio is the static part that the blocks set (mirror
currents, target voltages and OTA offsets); capacitors and comparator delays
are not in it.
"""
import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
HEADER = """.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed={seed}
"""
FIGURES = ["offset_ptat_mv", "offset_con_mv", "vr0_mv", "ratio_static", "ratio_servo"]
VARIANTS = {
    "all blocks": [],
    "ptat_gen, R_C and divider": ["vaf_ota"],
    "vaf_ota, R_C and divider": ["ptat_gen"],
    "R_C and divider": ["vaf_ota", "ptat_gen"],
}


def block_copy(name, quiet, folder):
    text = (ROOT / "ip" / f"{name}.spice").read_text()
    if name in quiet:
        text = re.sub(rf"^(\.subckt {name}\b.*)$", r"\1\n.param MC_MM_SWITCH=0", text, count=1, flags=re.M)
    (folder / f"{name}.spice").write_text(text)


def run(folder, seed, mismatch):
    deck = (ROOT / "bench/mismatch_static.spice").read_text().splitlines()
    header = HEADER.format(kit=KIT, seed=seed)
    if not mismatch:
        header = header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    path = folder / f"seed_{seed}.sp"
    path.write_text("\n".join([deck[0], header] + deck[1:]) + "\n")
    out = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)", out.stdout, re.M)
        if out.returncode or not found:
            sys.exit(f"seed {seed} in {folder}: no {name} (ngspice exit {out.returncode})")
        values[name] = float(found.group(1))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--out", default="build/mismatch_static")
    args = parser.parse_args()

    base = ROOT / args.out
    rows = []
    nominal = None
    for label, quiet in VARIANTS.items():
        folder = base / re.sub(r"\W+", "_", label)
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("ptat_gen", "vaf_ota"):
            block_copy(name, quiet, folder)
        if nominal is None:
            nominal = run(folder, 1, mismatch=False)
        samples = [run(folder, seed, mismatch=True) for seed in range(1, args.seeds + 1)]
        ratio = [s["ratio_servo"] / nominal["ratio_servo"] - 1 for s in samples]
        rows.append((label, 100 * statistics.stdev(ratio), 100 * min(ratio), 100 * max(ratio),
                     statistics.stdev(s["offset_ptat_mv"] for s in samples),
                     statistics.stdev(s["offset_con_mv"] for s in samples),
                     100 * statistics.stdev(s["vr0_mv"] for s in samples) / nominal["vr0_mv"]))

    print(f"Static ratio mismatch at tt, 37 C, seeds 1 to {args.seeds}, nominal ratio {nominal['ratio_servo']:.5f}")
    print(f"{'mismatch in':28s} {'sigma %':>8s} {'min %':>7s} {'max %':>7s} {'OTA-P mV':>9s} {'OTA-C mV':>9s} {'V_R0 %':>7s}")
    for label, sigma, low, high, off_p, off_c, vr0 in rows:
        print(f"{label:28s} {sigma:8.3f} {low:+7.2f} {high:+7.2f} {off_p:9.2f} {off_c:9.2f} {vr0:7.3f}")
    total, ptat, ota, res = (row[1] for row in rows)
    print(f"ptat_gen alone (by quadrature): {max(ptat**2 - res**2, 0) ** 0.5:.3f} %")
    print(f"vaf_ota pair alone (by quadrature): {max(ota**2 - res**2, 0) ** 0.5:.3f} %")
    print(f"R_C, divider and bias diodes: {res:.3f} %")


if __name__ == "__main__":
    main()
