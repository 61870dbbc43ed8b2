# ============================================================================
# results.py   results table of a sign-off run, for the datasheet
# ============================================================================
"""Writes the table of every row of signoff/adc.toml with its limit, worst
figure, worst corner, view and verdict, from the run folder of `signoff
run signoff/adc.toml` (its report.json and spec/values.csv)."""

import argparse
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Which netlist each row's figure comes from. The comparator is its
# extraction wherever it is simulated.
VIEWS = {
    "model_sndr":      "model, parameters from transistor runs",
    "model_agreement": "model and transistors",
    "logic_bench":     "model on ideal parameters and RTL in Icarus",
    "logic_reset":     "RTL in Icarus",
    "flow_violations": "routed layout",
    "flow_setup_slow": "routed layout",
    "flow_setup_fast": "routed layout",
    "flow_hold_slow":  "routed layout",
    "flow_hold_fast":  "routed layout",
    "logic_rail_margin":   "schematic, logic on kit cells",
    "logic_rail_droop":    "schematic, logic on kit cells",
    "logic_wake_sequence": "schematic, logic on kit cells",
}
# Rows of commands that no corner bears on, and where each one is judged
PLACES = {
    "logic_bench":     "no corner",
    "logic_reset":     "no corner",
    "flow_violations": "routed block",
    "flow_setup_slow": "slow Liberty",
    "flow_setup_fast": "fast Liberty",
    "flow_hold_slow":  "slow Liberty",
    "flow_hold_fast":  "fast Liberty",
}
COMPARATOR_ROWS = {"comparator_delay", "comparator_offset", "comparator_noise",
                   "comparator_hysteresis"}
SAMPLER_ROWS = {"sampler_device_v", "sampler_device_soa", "sampler_bulk_soa",
                "sampler_junction_v"}
VERDICTS = {"pass": "met", "fail": "missed", "stretch": "met (stretch)"}


class RunMissing(Exception):
    """The run folder lacks a file or a row that the table needs."""


def rows_of(config):
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def drawn_cells(config):
    """The cells that carry a layout key, which every bench simulates as
    their extraction."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    return [cell["name"] for cell in data.get("cell", []) if "layout" in cell]


def view_of(name, drawn):
    if name in VIEWS:
        return VIEWS[name]
    if name in COMPARATOR_ROWS:
        return "extracted" if "comparator" in drawn else "schematic"
    if name in SAMPLER_ROWS:
        return "sampler extracted" if "sampler" in drawn else "schematic"
    if not drawn:
        return "schematic"
    return ", ".join(drawn) + " extracted, other blocks schematic"


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1e-2:
        return f"{value:.3g}"
    return f"{value:.2g}"


def table(run):
    report_path = os.path.join(run, "report.json")
    values_path = os.path.join(run, "spec", "values.csv")
    for path in (report_path, values_path):
        if not os.path.isfile(path):
            raise RunMissing(path)
    with open(report_path) as handle:
        items = {item["name"]: item for item in json.load(handle)["checks"]["spec"]["items"]}
    values = {}
    with open(values_path) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))

    drawn = drawn_cells("signoff/adc.toml")
    lines = []
    for row in rows_of("signoff/adc.toml"):
        name = row["name"]
        unit = row.get("unit", "")
        if name not in values:
            raise RunMissing(f"no figure of row {name} in {values_path}")
        found = values[name]
        if "min" in row:
            where, worst = min(found, key=lambda pair: pair[1])
            limit = f"at least {number(row['min'])} {unit}".strip()
        else:
            where, worst = max(found, key=lambda pair: pair[1])
            limit = f"at most {number(row['max'])} {unit}".strip()
        span = ""
        if len(found) > 1:
            low = min(value for _, value in found)
            high = max(value for _, value in found)
            span = f" ({number(low)} to {number(high)})"
        if row.get("stretch"):
            met = worst >= row["min"] if "min" in row else worst <= row["max"]
            verdict = "met (stretch)" if met else "missed (stretch)"
        else:
            if name not in items:
                raise RunMissing(f"no verdict of row {name} in {report_path}")
            verdict = VERDICTS.get(items[name]["status"], items[name]["status"])
        lines.append((row.get("about", name), limit, f"{number(worst)} {unit}".strip() + span,
                      PLACES.get(name, where), view_of(name, drawn), verdict))
    return lines


def write_rst(lines, run_name, handle):
    handle.write(".. Generated by doc/results.py from the run folder of signoff/adc.toml;\n"
                 ".. do not edit by hand.\n\n")
    handle.write(f"The table below gives every row of the sign-off configuration, from {run_name}.\n\n")
    handle.write(".. list-table::\n   :header-rows: 1\n   :widths: 34 12 18 14 14 8\n\n")
    handle.write("   * - Row\n     - Limit\n     - Result\n     - Worst at\n     - View\n     - Status\n")
    for line in lines:
        first, *rest = [cell.replace("|", "\\|") for cell in line]
        handle.write(f"   * - {first}\n")
        for cell in rest:
            handle.write(f"     - {cell}\n")


def write_markdown(lines, run_name, handle):
    handle.write(f"<!-- written by doc/results.py from {run_name} -->\n")
    handle.write("| Row | Limit | Result | Worst at | View | Status |\n")
    handle.write("| --- | --- | --- | --- | --- | --- |\n")
    for line in lines:
        handle.write("| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff/adc.toml, e.g. build/signoff/adc")
    parser.add_argument("--name", required=True, help="the run, as the table names it")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "results_table.rst"))
    parser.add_argument("--markdown", action="store_true",
                        help="print the table in Markdown instead, for the README")
    options = parser.parse_args(arguments)
    try:
        lines = table(options.run)
    except RunMissing as problem:
        print(f"results: {problem}", file=sys.stderr)
        return 1
    if options.markdown:
        write_markdown(lines, options.name, sys.stdout)
        return 0
    with open(options.out, "w") as handle:
        write_rst(lines, options.name, handle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
