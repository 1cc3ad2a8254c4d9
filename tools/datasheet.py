import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measurement import MeasurementError, two_point_errors
from run_record import RecordError, number, read_record

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 20, 37, 60, 85)
LIMITS = "signoff/ikawaketherm.limits.toml"
MODEL_ROWS = {"model_agreement", "code_step", "conversion_time"}
LOGIC_VIEWS = {"logic_bench": "RTL", "logic_reset": "RTL", "flow_setup": "routed netlist",
               "flow_hold": "routed netlist", "flow_violations": "routed netlist"}
LOGIC_FIGURES = {"logic_bench": "failures", "logic_reset": "unknown_outputs", "flow_setup": "setup_slack_ns",
                 "flow_hold": "hold_slack_ns", "flow_violations": "violations"}
PORTS = {
    "clk": "chip clock, 32.768 kHz to 50 MHz",
    "rst_n": "asynchronous reset, active low, which also asserts pd",
    "start": "starts a conversion",
    "timeout_cycles": "chip-clock cycles before a conversion is abandoned with err",
    "clk_ptat": "OSC-PTAT clock from the analog macro",
    "clk_con": "OSC-CON clock from the analog macro",
    "pd": "power-down of the analog macro",
    "done": "code is valid",
    "err": "timeout, or a code below half the window count",
    "code": "2·N·f_ptat/f_con",
}


class SheetError(Exception):
    pass


# RECORDS
def read_model(path):
    """Model figures by corner; the one place that knows the model record's layout."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no model record (make model writes it)")
    try:
        corners = {entry["corner"]: entry["figures"] for entry in json.loads(path.read_text())["corners"]}
        found = {corner: {key: number(value, f"{path}: {corner} {key}") for key, value in figures.items()}
                 for corner, figures in corners.items()}
    except (ValueError, KeyError, TypeError, AttributeError, RecordError) as error:
        raise SheetError(f"{path}: not a model record with figures by corner ({error})") from None
    return found


def read_jitter(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no jitter record (make jitter writes it)")
    try:
        record = json.loads(path.read_text())
        rows = {corner: {"code_noise_lsb": record["corners"][corner]["estimate"]["code_noise_lsb"],
                         "code_step_c": record["corners"][corner]["estimate"]["code_step_c"],
                         "ptat_ps": record["corners"][corner]["estimate"]["period_jitter_ps"]["ptat"],
                         "con_ps": record["corners"][corner]["estimate"]["period_jitter_ps"]["con"]}
                for corner in CORNERS}
        commit = record["design_commit"]
    except (ValueError, KeyError, TypeError) as error:
        raise SheetError(f"{path}: not a jitter record ({error})") from None
    for corner, figures in rows.items():
        for key, figure in figures.items():
            number(figure, f"{path}: {corner} {key}")
    return commit, rows


def read_mismatch(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no mismatch record (make mismatch writes it)")
    text = path.read_text()
    commit = re.search(r"on commit (\w+)", text)
    rows = re.findall(r"(?m)^   \* - (\d+)\n     - (\d+)\n     - (\S+)\n     - (\S+)$", text)
    if not commit or not rows:
        raise SheetError(f"{path}: no commit or no sample table")
    errors = [number(row[2], f"{path}: sample {row[0]}") for row in rows]
    return commit.group(1), np.array(errors)


def read_corners(path):
    """Printed figures of each bench at the three corners, on the schematics."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no schematic corner record (tools/corners.py corners writes it)")
    text = path.read_text()
    if "--schematic" not in text:
        raise SheetError(f"{path}: does not say that the corners ran on the schematics")
    found = {}
    for bench, where, figures in re.findall(r"(?m)^  - printed: (\w+) ([^:]+): (.*)$", text):
        corner = re.split(r"[ _]", where)[0]
        if corner not in CORNERS or where not in (corner, f"{corner}_temp_85", f"{corner} temp=85"):
            continue
        if figures.startswith("the ") and "exited" in figures:
            continue  # a run that failed, recorded as such: no figures at that corner
        values = {}
        for pair in figures.split(", "):
            name, _, figure = pair.partition("=")
            if ".." in figure:
                continue  # a value printed more than once, shown as its range
            values[name] = number(figure, f"{path}: {bench} {corner} {name}")
        found[(bench, corner)] = values
    return found


def read_crossing_misses(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no crossing record")
    return re.findall(r"(?m)^  - row (\w+), missed[^:]*: (.*)$", path.read_text())


def read_logic(record, folder):
    """Controller figures from the whole run's logic and flow benches, else a logic record, else None."""
    # The run's own benches come first, so that every row of the datasheet names one run
    from_run = {}
    for bench in ("logic", "flow"):
        for figures in record["benches"].get(bench, {}).values():
            from_run.update(figures["figures"])
    if set(LOGIC_FIGURES.values()) <= set(from_run):
        return record["run"], {key: value for key, value in from_run.items() if key != "cpu_s"}
    record = folder / "records" / "logic.json"
    if record.is_file():
        try:
            found = json.loads(record.read_text())
            return str(record), {key: number(value, f"{record}: {key}") for key, value in found.items()
                                              if key != "run" and not isinstance(value, (str, dict, list))}
        except (ValueError, AttributeError, RecordError) as error:
            raise SheetError(f"{record}: unreadable ({error})") from None
    page = folder / "logic.rst"
    if page.is_file():
        figures = {name: number(figure, f"{page}: {name}")
                   for name, figure in re.findall(r"(?m)^\s*-?\s*(\w+) = (\S+)\s*$", page.read_text())}
        return str(page), figures
    return None, {}


def read_diagram(path):
    """The block diagram, kept once in the README's first code block."""
    match = re.search(r"(?s)^```\n(.*?)^```", Path(path).read_text(), re.M)
    if not match:
        raise SheetError(f"{path}: no block diagram")
    return match.group(1).rstrip("\n").splitlines()


def read_ports(path):
    text = Path(path).read_text()
    header = re.search(r"module\s+tfc_ctrl\s*#\s*\((.*?)\)\s*\((.*?)\);", text, re.S)
    if not header:
        raise SheetError(f"{path}: no tfc_ctrl module header")
    ports = re.findall(r"(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", header.group(2))
    parameters = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", header.group(1)))
    guard = re.search(r"localparam\s+int\s+GUARD\s*=\s*(\d+)", text)
    if not ports or "WAIT" not in parameters or "WINDOW" not in parameters or not guard:
        raise SheetError(f"{path}: ports, WAIT, WINDOW or GUARD not found")
    for _, _, name in ports:
        if name not in PORTS:
            raise SheetError(f"port {name} of {path} has no description in tools/datasheet.py")
    return ports, int(parameters["WAIT"]), int(parameters["WINDOW"]), int(guard.group(1))


# FIGURES
def trim_ratios(runs):
    """Ratios at the trim temperatures of every trim run, by run name."""
    found = {}
    for run, content in runs.items():
        figures = content["figures"]
        if all(f"ratio_{celsius}" in figures for celsius in TEMPERATURES):
            found[run] = np.array([figures[f"ratio_{celsius}"] for celsius in TEMPERATURES])
    return found


def trimmed(ratios):
    try:
        return two_point_errors(TEMPERATURES, ratios)
    except MeasurementError as error:
        raise SheetError(str(error)) from None


def code_step(ratios):
    return 85.0 / (2 * 4096 * (ratios[-1] - ratios[0]))


def worst(figures, row):
    """Worst figure of a row over its corners and samples, against its own limit."""
    if not figures:
        return None
    pick = min if "min" in row and "max" not in row else max
    return pick(figures, key=lambda entry: entry["value"])


def view_of(record, bench):
    runs = record["benches"].get(bench, {})
    if any("osc_core" in content.get("extracted", []) for content in runs.values()):
        return "extracted"
    return "schematic" if runs else "none"


def limit_text(row):
    unit = row.get("unit", "")
    unit = "" if unit in ("", "count") else f" {unit}"
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return " and ".join(parts) or "printed"


def signed(value):
    return f"{value:+.3f}" if abs(value) >= 5e-4 else "0.000"


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# PLOTS
def plot_ratio(path, extracted):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, ratios in extracted.items():
        axes.plot(TEMPERATURES, ratios, marker="o", label=corner)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("f_ptat / f_con")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_error(path, extracted, schematic, samples):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, errors in enumerate(samples.values()):
        axes.plot(TEMPERATURES, errors, color="0.75", linewidth=0.8, label="tt samples" if index == 0 else None)
    for corner, errors in extracted.items():
        line, = axes.plot(TEMPERATURES, errors, marker="o", label=f"{corner} extracted")
        if corner in schematic:
            axes.plot(TEMPERATURES, schematic[corner], linestyle="--", color=line.get_color(),
                      label=f"{corner} schematic")
    axes.axhline(1.5, color="k", linewidth=0.6)
    axes.axhline(-1.5, color="k", linewidth=0.6)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Error after trim (°C)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# SECTIONS
def results_section(record, limits, model, logic_source, logic):
    run = record["run"]
    rows = {row["name"]: row for row in record["rows"]}
    lines = []
    for spec in limits["spec"]:
        name = spec["name"]
        label = f"{name} (stretch)" if spec.get("stretch") else name
        bench = spec["figure"].split(".")[0]
        if name in MODEL_ROWS:
            key = spec["figure"].split(".")[1]
            figures = [{"where": corner, "value": values[key]} for corner, values in model.items() if key in values]
            picked = worst(figures, spec)
            figure = f"{picked['value']:.4g}" if picked else "not in the model record"
            lines.append([label, limit_text(spec), figure, picked["where"] if picked else "", "model",
                          "make model"])
            continue
        if name in LOGIC_VIEWS:
            key = LOGIC_FIGURES[name]
            figure = f"{logic[key]:g}" if key in logic else "not recorded"
            lines.append([label, limit_text(spec), figure, "", LOGIC_VIEWS[name], logic_source or ""])
            continue
        picked = worst(rows.get(name, {}).get("figures", []), spec)
        if picked is None:
            lines.append([label, limit_text(spec), "not measured", "", "", run])
            continue
        lines.append([label, limit_text(spec), f"{picked['value']:.4g}", picked["where"], view_of(record, bench), run])
    return table(["Row", "Limit", "Figure", "Worst at", "View", "Run"], lines)


def write_sheet(args):
    doc = ROOT / "doc"
    record = read_record(args.run)
    model = read_model(args.model)
    jitter_commit, jitter = read_jitter(args.jitter)
    mismatch_commit, mismatch = read_mismatch(args.mismatch)
    schematic_figures = read_corners(args.corners)
    crossing_misses = read_crossing_misses(args.crossings)
    ports, wait, window, guard = read_ports(ROOT / "rtl/tfc_ctrl.sv")
    diagram = read_diagram(ROOT / "README.md")
    logic_source, logic = read_logic(record, Path(args.logic))
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    if not (doc / "layout.png").is_file():
        raise SheetError("doc/layout.png is missing")

    run = record["run"]
    trim_runs = trim_ratios(record["benches"].get("trim", {}))
    extracted = {corner: trim_runs[corner] for corner in CORNERS if corner in trim_runs}
    if set(extracted) != set(CORNERS):
        raise SheetError(f"the run record has trim ratios at {', '.join(extracted) or 'no corner'}, not at tt, ss and ff")
    samples = {name: trimmed(ratios) for name, ratios in trim_runs.items() if "sample" in name}
    extracted_errors = {corner: trimmed(ratios) for corner, ratios in extracted.items()}
    schematic_ratios = {}
    for corner in CORNERS:
        figures = schematic_figures.get(("trim", corner), {})
        if all(f"ratio_{celsius}" in figures for celsius in TEMPERATURES):
            schematic_ratios[corner] = np.array([figures[f"ratio_{celsius}"] for celsius in TEMPERATURES])
    schematic_errors = {corner: trimmed(ratios) for corner, ratios in schematic_ratios.items()}
    trim_view = view_of(record, "trim")

    out_folder = Path(args.out)
    plots = out_folder / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    plot_ratio(plots / "ratio.png", extracted)
    plot_error(plots / "trim_error.png", extracted_errors, schematic_errors, samples)

    sources = [Path(args.run), Path(args.model), Path(args.jitter), Path(args.mismatch), Path(args.corners),
               Path(args.crossings), Path("doc/layout.png"), Path("rtl/tfc_ctrl.sv"), Path("README.md")]
    if logic_source and logic_source != record["run"]:
        sources.append(Path(logic_source))
    out = [f"Generated by tools/datasheet.py from {', '.join(str(source) for source in sources)}.", ""]

    # INTRODUCTION
    tt_ratio = extracted["tt"]
    worst_error = max(float(np.max(np.abs(errors))) for errors in extracted_errors.values())
    out += [
        "# ikawaketherm",
        "",
        "ikawaketherm is a temperature-to-frequency converter hard macro on SKY130 for a wearable",
        "body-temperature patch. A PTAT current charges the timing capacitors of two relaxation oscillators",
        "with voltage averaging feedback. OSC-PTAT runs against a fraction of the bench reference, so its",
        "frequency follows temperature, and OSC-CON runs against the same current in a resistor, so it does",
        f"not. The controller counts both edges of OSC-PTAT over {window} OSC-CON periods, and the code is",
        f"2·{window}·f_ptat/f_con. The chip wakes the macro for each reading and holds it powered down in between.",
        "",
        "```",
        *diagram,
        "```",
        "",
        f"In {run} the ratio ran from {tt_ratio[0]:.4f} at 0 °C to {tt_ratio[-1]:.4f} at 85 °C at tt, and the",
        f"error after a two-point trim at 0 and 85 °C was at most {worst_error:.2f} °C at any corner ({trim_view}).",
        f"The verdict of that run was {record['verdict']}.",
        "",
        "## Results",
        "",
        "Each row of the specification is shown with its worst figure. Transistor figures come from",
        "simulation with osc_core extracted from its layout and the other blocks from their schematics",
        "(view 'extracted'). A row without a figure was not measured in that run, and signoff/pending",
        "gives the reason.",
        "",
        *results_section(record, limits, model, logic_source, logic),
        "",
    ]

    # RATIO
    out += ["## Ratio against temperature", "",
            f"The ratio f_ptat/f_con at each corner, from the trim bench of {run} ({trim_view}).", "",
            "![Ratio against temperature](datasheet/ratio.png)", ""]
    out += table(["Temperature (°C)", *CORNERS],
                 [[celsius, *(f"{extracted[corner][index]:.5f}" for corner in CORNERS)]
                  for index, celsius in enumerate(TEMPERATURES)])
    out.append("")

    # TRIMMED ERROR
    heads = ["Temperature (°C)", *(f"{corner} {trim_view}" for corner in CORNERS),
             *(f"{corner} schematic" for corner in schematic_errors)]
    body = []
    for index, celsius in enumerate(TEMPERATURES):
        body.append([celsius, *(signed(extracted_errors[corner][index]) for corner in CORNERS),
                     *(signed(schematic_errors[corner][index]) for corner in schematic_errors)])
    out += ["## Trimmed error", "",
            "The error is the temperature read through a line fitted to the ratios at 0 and 85 °C, less the",
            f"simulated temperature. The {trim_view} columns come from {run}. The schematic columns come",
            "from `make corners` (doc/corners.rst), whose ratios are printed with five digits, about 0.01 °C.", ""]
    if len(schematic_errors) < len(CORNERS):
        missing = [corner for corner in CORNERS if corner not in schematic_errors]
        out += [f"The schematic corner record has no trim ratios at {', '.join(missing)}.", ""]
    out += ["![Trimmed error against temperature](datasheet/trim_error.png)", ""]
    out += table(heads, body)
    out.append("")
    if samples:
        worst_sample = max(float(np.max(np.abs(errors))) for errors in samples.values())
        out += [f"Over the {len(samples)} mismatch samples of {run} at tt, the worst error was",
                f"{worst_sample:.3f} °C ({trim_view}), shown in grey in the plot."]
    out += [f"Over {len(mismatch)} further samples (`make mismatch` on commit {mismatch_commit}, extracted) the worst",
            f"error was {mismatch.max():.3f} °C, the mean {mismatch.mean():.3f} °C and the sigma",
            f"{mismatch.std(ddof=1):.3f} °C.", ""]

    # WAKE-UP AND POWER-DOWN
    for title, row_name, bench, key, unit, text in (
            ("Wake-up", "wake", "wake", "wake_us", "µs",
             "Time from power-down release until the period-by-period ratio stays within 0.2% of its settled value."),
            ("Power-down current", "pd_current", "pdcurrent", "idd_na", "nA",
             "Analog supply current with PD held, at 85 °C, from a transient.")):
        row = next((row for row in record["rows"] if row["name"] == row_name), None)
        body = [[entry["where"], f"{entry['value']:.4g}", view_of(record, bench), run]
                for entry in (row or {}).get("figures", [])]
        body += [[corner, f"{schematic_figures[(bench, corner)][key]:.4g}", "schematic", "make corners"]
                 for corner in CORNERS if key in schematic_figures.get((bench, corner), {})]
        out += [f"## {title}", "", text, ""]
        if not body:
            out += [f"Neither {run} nor the schematic corner record has a {row_name} figure.", ""]
            continue
        out += table(["Corner", f"{title} ({unit})", "View", "Run"], body)
        out.append("")
    leakage = logic.get("leakage_nw")
    out += ["The controller's leakage is " + (f"{leakage:g} nW ({logic_source})." if leakage is not None
                                              else "not recorded."), ""]

    # LAYOUT
    core = record.get("core", {})
    area = next((value for key, value in core.get("figures", {}).items() if key.endswith("area_um2")), None)
    out += ["## Layout of osc_core", "",
            "osc_core contains both timing capacitor arrays, the two comparators, the latch, switches and clock",
            "buffer. The capacitor units are placed common-centroid inside a ring of dummies.", "",
            "![osc_core](layout.png)", "",
            (f"The area of osc_core is {area:,.0f} µm² ({core.get('run', run)})." if area is not None
             else "The run record holds no area of osc_core."), ""]

    # PORTS AND TIMING
    out += ["## Ports and conversion timing", ""]
    out += table(["Port", "Direction", "Width", "Function"],
                 [[f"`{name}`", direction, int(width[1:].split(":")[0]) + 1 if width else 1, PORTS[name]]
                  for direction, width, name in ports])
    total = wait + window + guard
    con_mhz = {}
    for corner in CORNERS:
        figures = record["benches"]["trim"][corner]["figures"]
        if "f_ptat_37_mhz" not in figures:
            raise SheetError(f"the run record has no f_ptat_37_mhz at {corner}")
        con_mhz[corner] = figures["f_ptat_37_mhz"] / figures["ratio_37"]
    out += ["", f"After pd is released the controller waits {wait} OSC-CON periods, counts both edges of OSC-PTAT",
            f"over {window} periods, and reads the counters {guard} periods later, so a conversion takes",
            f"{total} OSC-CON periods plus a few chip-clock cycles. The code is 2·{window}·f_ptat/f_con.", ""]
    out += table(["Corner", "f_con at 37 °C (MHz)", "Conversion (ms)", "View", "Run"],
                 [[corner, f"{con_mhz[corner]:.4f}", f"{total / con_mhz[corner] / 1e3:.2f}", trim_view, run]
                  for corner in CORNERS])
    out.append("")

    # CODE STEP
    out += ["## Code step", "",
            "The model's code step is compared with the transistors' at every corner, because a ramp that",
            "bends differently in the two oscillators changes the slope of the ratio and a model fitted at",
            "one point would not see it (design review, finding R7). The transistor step is",
            "85 °C/(2·4096·(ratio(85 °C) − ratio(0 °C))) from the trim ratios, the mean over the range.",
            "The model's figure is the worst over neighbouring 1 °C conversions, whose codes differ by",
            "about 30, so it also carries one code of quantisation (about 3%) and the ratio's curvature.", ""]
    body = []
    for corner in CORNERS:
        transistor = code_step(extracted[corner])
        modelled = model.get(corner, {}).get("code_step_c")
        apart = f"{(modelled / transistor - 1) * 100:+.2f}" if modelled is not None else "not in the model record"
        body.append([corner, f"{modelled:.5f}" if modelled is not None else "not recorded", f"{transistor:.5f}", apart])
    out += table(["Corner", "Model (°C/LSB)", f"Transistors, {trim_view} (°C/LSB)", "Model against transistors (%)"], body)
    out += ["", f"Model figures come from `make model` (doc/records/model.json), transistor figures from {run}.", ""]

    # JITTER
    out += ["## Jitter", "",
            "These figures are estimates from .noise, because ngspice has no periodic noise analysis and its",
            f"devices are silent in transient (`make jitter` on the design of commit {jitter_commit}, osc_core extracted,",
            "doc/jitter.rst). The charging currents come from noiseless sources, so ptat_gen's mirror noise is left out.",
            ""]
    out += table(["Corner", "OSC-PTAT period jitter, estimate (ps rms)", "OSC-CON period jitter, estimate (ps rms)",
                  "Code noise, estimate (LSB rms)", "Code noise, estimate (°C rms)"],
                 [[corner, f"{jitter[corner]['ptat_ps']:.0f}", f"{jitter[corner]['con_ps']:.0f}",
                   f"{jitter[corner]['code_noise_lsb']:.2f}",
                   f"{jitter[corner]['code_noise_lsb'] * jitter[corner]['code_step_c']:.3f}"] for corner in CORNERS])
    out.append("")

    # CONTROLLER
    out += ["## Controller", ""]
    if logic_source:
        out += table(["Figure", "Value", "Source"], [[name, f"{value:g}", logic_source] for name, value in logic.items()])
    else:
        out += ["The controller's bench, reset test, flow slack, violations and leakage are not recorded yet."]
    out.append("")

    # CROSSINGS
    if crossing_misses:
        out += ["## Crossings", "",
                "At the crossings of the specification's ranges (doc/crossings.rst, extracted) these rows were missed:", ""]
        # A row that the limits set at named corners only is read at a crossing because its bench runs there
        named = {spec["name"]: spec["corners"] for spec in limits["spec"] if "corners" in spec}
        out += [f"- {name}: {text}" + (f" (set at {' and '.join(named[name])} only, read here because its bench runs"
                                       " at this crossing)" if name in named else "")
                for name, text in crossing_misses]
        out.append("")

    (out_folder / "datasheet.md").write_text("\n".join(out))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="doc/records/signoff_run.json")
    parser.add_argument("--model", default="doc/records/model.json")
    parser.add_argument("--jitter", default="doc/records/jitter.json")
    parser.add_argument("--mismatch", default="doc/mismatch.rst")
    parser.add_argument("--corners", default="doc/corners.rst")
    parser.add_argument("--crossings", default="doc/crossings.rst")
    parser.add_argument("--logic", default="doc", help="folder with logic.rst or records/logic.json")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        write_sheet(args)
    except (SheetError, RecordError, OSError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
