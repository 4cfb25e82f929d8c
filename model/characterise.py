#!/usr/bin/env python3
"""Regulator model against the transistors at one corner"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICE_INIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
PARALLEL_RUNS = 2

REJECTION_HZ = 1e3
SLEW_EDGE_S = 110e-6
SLEW_DIP_V = 0.05
SLOPE_SPAN_S = 10e-9
IQ_WINDOW_S = (110e-6, 160e-6)


class CharacterisationError(Exception):
    pass


# Tables written by wrdata

def read_table(path, names):
    """Columns of a wrdata file with a header line, as a dict of lists."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path.name}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CharacterisationError(f"{path.name}: no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise CharacterisationError(f"{path.name}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise CharacterisationError(f"{path.name}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacterisationError(f"{path.name}:{number}: not a row of numbers") from None
        if not all(map(math.isfinite, values)):
            raise CharacterisationError(f"{path.name}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    scale = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise CharacterisationError(f"{path.name}: {header[0]} does not increase")
    return columns


# Parameter extraction

def average_between(times, values, start, stop):
    """Time-weighted mean of a waveform from start to stop."""
    if start >= stop or times[0] > start or times[-1] < stop:
        raise CharacterisationError(f"window {start:g} to {stop:g} s is not inside the run")
    area = 0.0
    for index in range(1, len(times)):
        left = max(times[index - 1], start)
        right = min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def corner_frequency(frequencies, gains):
    """First frequency at which the gain falls 3 dB below its value at the lowest frequency."""
    if len(frequencies) < 2:
        raise CharacterisationError("too few frequencies")
    if gains[0] <= 0:
        raise CharacterisationError("no gain at the lowest frequency")
    level = gains[0] / math.sqrt(2.0)
    for index in range(1, len(frequencies)):
        if gains[index] < level <= gains[index - 1]:
            share = (gains[index - 1] - level) / (gains[index - 1] - gains[index])
            low = math.log10(frequencies[index - 1])
            high = math.log10(frequencies[index])
            return 10.0 ** (low + share * (high - low))
    raise CharacterisationError("the gain never falls 3 dB within the sweep")


def attenuation_db(frequencies, ratios, frequency):
    """Output over input in dB below unity at one frequency, interpolated in log frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise CharacterisationError(f"{frequency:g} Hz is outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low = math.log10(frequencies[index - 1])
            high = math.log10(frequencies[index])
            share = (math.log10(frequency) - low) / (high - low) if high > low else 0.0
            ratio = ratios[index - 1] + share * (ratios[index] - ratios[index - 1])
            if ratio <= 0:
                raise CharacterisationError("no output at the rejection frequency")
            return -20.0 * math.log10(ratio)
    raise CharacterisationError(f"{frequency:g} Hz is outside the sweep")


def steepest_rise(times, values, start, stop, span):
    """Largest rate of rise over any interval of at least span seconds within the window."""
    points = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(points) < 2 or points[-1][0] - points[0][0] < span:
        raise CharacterisationError("too few samples in the slew window")
    best = None
    later = 0
    for index, (time, value) in enumerate(points):
        later = max(later, index + 1)
        while later < len(points) and points[later][0] - time < span:
            later += 1
        if later >= len(points):
            break
        rate = (points[later][1] - value) / (points[later][0] - time)
        best = rate if best is None else max(best, rate)
    if best is None or best <= 0:
        raise CharacterisationError("the waveform never rises in the slew window")
    return best


def interpolate(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise CharacterisationError(f"{time:g} s is after the run")


def rate_at_dip(times, vout, currents, edge, dip, span):
    """The current's relative rate of rise when the output first falls dip volts below its level before edge."""
    if times[0] > edge - 0.5e-6 or times[-1] <= edge:
        raise CharacterisationError("the run does not cover the half microsecond before the edge and the edge")
    level = average_between(times, vout, edge - 0.5e-6, edge) - dip
    crossing = None
    for index in range(1, len(times)):
        if times[index] > edge and vout[index] <= level < vout[index - 1]:
            share = (vout[index - 1] - level) / (vout[index - 1] - vout[index])
            crossing = times[index - 1] + share * (times[index] - times[index - 1])
            break
    if crossing is None:
        raise CharacterisationError(f"the output never falls {1000 * dip:g} mV after the edge")
    early = interpolate(times, currents, crossing - span / 2)
    late = interpolate(times, currents, crossing + span / 2)
    if early <= 0 or late <= 0:
        raise CharacterisationError("the current is not positive at the dip")
    return math.log(late / early) / span


def dropout_resistance(vin, vout, current):
    """Input to output drop over the pass current, with the pass device fully on."""
    if current <= 0:
        raise CharacterisationError("no pass current in dropout")
    if vout >= vin:
        raise CharacterisationError("the output is not below the input in dropout")
    return (vin - vout) / current


def error_pct(model, transistors):
    """Magnitude of the model's error as a share of the transistors' figure."""
    if transistors <= 0:
        raise CharacterisationError("the transistor figure is not positive")
    return 100.0 * abs(model - transistors) / transistors


# Runs

def figure(text, name):
    """The last value printed as 'name = number'."""
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not matches:
        raise CharacterisationError(f"no line '{name} = number' was printed")
    try:
        value = float(matches[-1])
    except ValueError:
        raise CharacterisationError(f"'{name}' is not a number: {matches[-1]}") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"'{name}' is not finite")
    return value


def deck_body(path):
    """A bench deck without its title line and its own includes."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if not line.lower().startswith(".include"))


def compose(title, body, header, netlist):
    kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'livfold.spice'}",
        f".include {kit}",
        body,
    ]
    text = "\n".join(lines) + "\n"
    return text if re.search(r"^\.end\s*$", text, re.MULTILINE) else text + ".end\n"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise CharacterisationError(f"{name}: ngspice failed ({detail}); see {name}.log")
    print(f"model: {name} done", flush=True)
    return log


def run_model(folder, parameters):
    build = folder / "model_step.vvp"
    defines = [f"-Pstep_tb.{name}={value:.6g}" for name, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(build), *defines,
                       str(ROOT / "model" / "step_tb.sv"), str(ROOT / "model" / "livfold_model.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterisationError(f"the model does not compile: {result.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    (folder / "model_step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterisationError("the model step did not run; see model_step.log")
    return figure(result.stdout, "undershoot_mv")


def characterise(folder, header, netlist):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacterisationError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for table in ("bandwidth.txt", "rejection.txt", "dropout.txt", "slew.txt"):
        (folder / table).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    decks = {
        "step": compose("Livfold load step undershoot", deck_body(ROOT / "benches" / "step.sp"), header, netlist),
        "slew": compose("Livfold pass-gate slew", deck_body(ROOT / "model" / "decks" / "slew.sp"), header, netlist),
        "iq": compose("Livfold quiescent current", deck_body(ROOT / "benches" / "iq.sp"), header, netlist),
        "small_signal": compose("Livfold model parameters", deck_body(ROOT / "model" / "decks" / "small_signal.sp"),
                                header, netlist),
    }
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}

    # quiescent current, as the iq bench prints it
    iq_a = figure(logs["iq"], "iq_ua") * 1e-6

    # dropout
    dropout = read_table(folder / "dropout.txt", ["drop_vin", "drop_vout", "drop_current"])
    rdrop = dropout_resistance(dropout["drop_vin"][-1], dropout["drop_vout"][-1], dropout["drop_current"][-1])

    # loop bandwidth at 2 mA
    tracking = read_table(folder / "bandwidth.txt", ["frequency", "tracking"])
    bandwidth = corner_frequency(tracking["frequency"], tracking["tracking"])

    # supply rejection at 1 kHz
    rejection = read_table(folder / "rejection.txt", ["frequency", "ratio"])
    rejection_db = attenuation_db(rejection["frequency"], rejection["ratio"], REJECTION_HZ)

    # pass gate's slew, as the pass current's relative rate once the output has dipped 50 mV
    # Every corner's dip passes 50 mV well before its lowest point, where the rate still grows with the dip.
    slew = read_table(folder / "slew.txt", ["time", "v(vout)", "pass_current"])
    slew_rate = rate_at_dip(slew["time"], slew["v(vout)"], slew["pass_current"], SLEW_EDGE_S, SLEW_DIP_V,
                            SLOPE_SPAN_S)
    if slew_rate <= 0:
        raise CharacterisationError(f"the pass current falls at the {1000 * SLEW_DIP_V:g} mV dip")

    parameters = {
        "IQ_A": iq_a,
        "RDROP_OHM": rdrop,
        "BANDWIDTH_HZ": bandwidth,
        "SLEW_PER_S": slew_rate,
        "REJECTION_DB": rejection_db,
    }
    model_mv = run_model(folder, parameters)
    transistor_mv = figure(logs["step"], "undershoot_mv")

    return {
        "iq_ua": iq_a * 1e6,
        "rdrop_ohm": rdrop,
        "bandwidth_mhz": bandwidth * 1e-6,
        "slew_decades_per_us": slew_rate / math.log(10.0) * 1e-6,
        "rejection_db": rejection_db,
        "undershoot_mv": model_mv,
        "transistor_undershoot_mv": transistor_mv,
        "undershoot_error_pct": error_pct(model_mv, transistor_mv),
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
        if "PDK_ROOT" not in os.environ:
            raise CharacterisationError("PDK_ROOT is not set")
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except CharacterisationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        figures = characterise(folder, header, netlist)
    except CharacterisationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
