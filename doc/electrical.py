#!/usr/bin/env python3
"""Datasheet electrical table from a sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

# row, bench, parameter, condition, unit, digits
ROWS = [
    ("quiescent_current", "iq", "Quiescent current", "no load, enabled, test off", "uA", 2),
    ("quiescent_current_slow_hot", "iq", "Quiescent current (stretch)", "slow corner at 85 C", "uA", 2),
    ("line_drop", "line", "Line drop", "2 mA, input 1.8 V to 1.5 V", "mV", 2),
    ("load_regulation", "load", "Load regulation", "10 uA to 2 mA", "mV", 2),
    ("undershoot", "step", "Undershoot", "10 uA to 2 mA in 1 us", "mV", 1),
    ("release_overshoot", "release", "Release overshoot", "2 mA to 10 uA in 1 us", "mV", 1),
    ("release_dip", "release", "Release dip", "after the release overshoot", "mV", 1),
    ("step_recovery", "step", "Step recovery to 2 %", "after the 10 uA to 2 mA edge", "us", 1),
    ("linestep", "linestep", "Output through a line step", "1.5 to 1.8 V in 1 us and back, 2 mA", "V", 3),
    ("supply_rejection", "psr", "Supply rejection", "1 kHz, 2 mA", "dB", 1),
    ("supply_rejection_100k", "psr", "Supply rejection (stretch)", "100 kHz, 2 mA", "dB", 2),
    ("phase_margin", "loop", "Phase margin", "10 uA and 2 mA", "deg", 1),
    ("loop_margin_no_load", "loop", "Phase margin", "no load", "deg", 1),
    ("output_accuracy", "dc", "Output error", "10 uA, mismatch samples, untrimmed", "%", 2),
    ("noload_ripple", "noload", "No-load ripple", "peak to peak, -20, 27 and 85 C", "mV", 2),
    ("release_noload_swing", "release_noload", "Output swing after a release to no load", "peak to peak 400 to 600 us after 2 mA to 0 in 1 us, -20 and 85 C", "mV", 2),
    ("startup_settling", "startup", "Start-up settling to 2 %", "0 and 2 mA, -20 and 85 C", "us", 1),
    ("startup_peak", "startup", "Start-up peak", "0 and 2 mA, -20 and 85 C", "V", 3),
    ("startup_output", "startup", "Settled output after start-up", "0 and 2 mA, -20 and 85 C", "V", 3),
    ("startup_current_settling", "startup", "Start-up settling to 2 %", "10 uA current load from enable, -20 and 85 C", "us", 1),
    ("startup_current_peak", "startup", "Start-up peak", "10 uA current load from enable, -20 and 85 C", "V", 3),
    ("startup_bias", "startup", "Bias branch 20 us after enable", "0 and 2 mA, -20 and 85 C", "nA", 1),
    ("powerup_settling", "powerup", "Power-up settling to 2 %", "en tied to vin, 10 and 200 us ramps, -20 and 85 C", "us", 1),
    ("powerup_peak", "powerup", "Power-up peak", "en tied to vin, 10 and 200 us ramps, -20 and 85 C", "V", 3),
    ("reenable_settling", "reenable", "Re-enable settling to 2 %", "after 3 us low, 0 and 2 mA, -20 and 85 C", "us", 1),
    ("reenable_peak", "reenable", "Re-enable peak", "after 3 us low, 0 and 2 mA, -20 and 85 C", "V", 3),
    ("load_leg_10u", "legs", "Load leg 0 error", "10 uA leg alone", "%", 1),
    ("load_leg_500u", "legs", "Load leg 1 error", "0.5 mA leg alone", "%", 1),
    ("load_leg_1m", "legs", "Load leg 2 error", "1 mA leg alone", "%", 1),
    ("load_leg_1m5", "legs", "Load leg 3 error", "1.5 mA leg alone", "%", 1),
    ("self_test_cycles", "selftest", "Self-test length", "start pin to pass flag", "cycles", 0),
    ("model_agreement", "model", "Model undershoot error", "against the transistors", "%", 1),
    ("model_undershoot", "model", "Model undershoot", "10 uA to 2 mA in 1 us", "mV", 1),
    ("logic_bench", "logic", "Sequencer testbench failures", "every run of the testbench", "count", 0),
    ("logic_reset", "logic", "Unknown outputs after reset", "Icarus, unknown inputs", "count", 0),
    ("logic_setup_slack", "flow", "Sequencer setup slack", "1 MHz, ss_100C_1v40, 5 % derate", "ns", 1),
    ("logic_hold_slack", "flow", "Sequencer hold slack", "ff_n40C_1v95, 5 % derate", "ns", 3),
    ("logic_routing", "flow", "Sequencer routing violations", "after detailed routing", "count", 0),
]

# sources of the benches that simulate no transistors
OWN_SOURCES = {
    "logic": "RTL with the real-number models",
    "flow": "routed sequencer, the flow's own extraction",
}

EXTRACTED_MARK = "ldo_core, extracted by Magic"

MODEL_FIGURES = [
    ("iq_ua", "Quiescent current", "uA", 2),
    ("rdrop_ohm", "Dropout resistance", "Ohm", 2),
    ("bandwidth_mhz", "Loop bandwidth at 2 mA", "MHz", 1),
    ("slew_decades_per_us", "Pass-gate slew", "decades/us", 2),
    ("rejection_db", "Supply rejection at 1 kHz", "dB", 1),
    ("undershoot_mv", "Model undershoot", "mV", 1),
    ("transistor_undershoot_mv", "Transistor undershoot", "mV", 1),
    ("undershoot_error_pct", "Model error", "%", 1),
]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"electrical: {path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                continue
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def source_of(spec, bench):
    """Extracted when every run of the bench simulated the core from its layout."""
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    netlists = sorted((spec / bench).glob("*/cells.spice"))
    if not netlists:
        raise SystemExit(f"electrical: no netlist of bench {bench} in {spec}")
    extracted = [EXTRACTED_MARK in path.read_text() for path in netlists]
    if all(extracted):
        kind = "extracted"
    elif not any(extracted):
        kind = "schematic"
    else:
        raise SystemExit(f"electrical: bench {bench} mixes extracted and schematic runs")
    return f"model, parameters {kind}" if bench == "model" else kind


def cell(value, digits):
    return f"{value:.{digits}f}"


def electrical_table(values, spec, run):
    lines = [
        ".. This table is generated by doc/electrical.py from the values of "
        f"{run}. Do not edit it by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Condition",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
        "     - Min at, max at",
    ]
    for row, bench, parameter, condition, unit, digits in ROWS:
        points = values.get(row)
        if not points:
            raise SystemExit(f"electrical: the run has no value of {row}")
        low = min(points, key=lambda point: point[1])
        high = max(points, key=lambda point: point[1])
        typical = [point for point in points if point[0].split()[0] == "tt"]
        lines += [
            f"   * - {parameter}",
            f"     - {condition}",
            f"     - {cell(low[1], digits)}",
            f"     - {cell(typical[0][1], digits) if typical else 'not run'}",
            f"     - {cell(high[1], digits)}",
            f"     - {unit}",
            f"     - {source_of(spec, bench)}",
            f"     - {low[0]}; {high[0]}",
        ]
    return lines


def model_table(folder, run):
    corners = ["tt", "slow", "fast"]
    figures = {}
    for corner in corners:
        log = folder / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"electrical: {log} is missing")
        text = log.read_text()
        for name, *_ in MODEL_FIGURES:
            found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not found:
                raise SystemExit(f"electrical: {log} has no line {name}")
            figures[(name, corner)] = float(found[-1])
    lines = [
        ".. This table is generated by doc/electrical.py from the model bench of "
        f"{run}. Do not edit it by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
    ] + [f"     - {corner}" for corner in corners]
    for name, label, unit, digits in MODEL_FIGURES:
        lines += [f"   * - {label}", f"     - {unit}"]
        lines += [f"     - {cell(figures[(name, corner)], digits)}" for corner in corners]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/livfold", help="signoff's output folder of the run")
    parser.add_argument("--name", required=True, help="how the documents name the run")
    parser.add_argument("--output", default="doc/electrical.rst")
    parser.add_argument("--model-output", default="doc/model_parameters.rst")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    print(f"electrical: reading {run / 'spec' / 'values.csv'}")
    values = read_values(run / "spec" / "values.csv")
    Path(arguments.output).write_text("\n".join(electrical_table(values, run / "spec", arguments.name)) + "\n")
    print(f"electrical: wrote {arguments.output}")
    Path(arguments.model_output).write_text(
        "\n".join(model_table(run / "spec" / "model", arguments.name)) + "\n")
    print(f"electrical: wrote {arguments.model_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
