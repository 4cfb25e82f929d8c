#!/usr/bin/env python3
# Datasheet plots from bench runs

import io
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
except ImportError as missing:
    sys.exit(f"plots: {missing}; install matplotlib with build/venv/bin/pip install matplotlib")

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/livfold.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"

# Run two simulations at a time, because the machine is shared
CORES = 2
MAX_BYTES = 100_000

# Load edges of the step and release benches (both ramp over 1 us)
STEP_EDGE = 150e-6
RELEASE_EDGE = 150e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})")
TITLE_LINE = re.compile(rf"^\* run at (\S+), ({NUMBER}) V, ({NUMBER}) C")
SUMMARY_LINE = re.compile(r"^\S.*?: [A-Za-z_]\w*=[^,\s]+(, [A-Za-z_]\w*=[^,\s]+)*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

plt.rcParams.update({
    "font.size": 9,
    "axes.titlesize": 10,
    "legend.fontsize": 8,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "lines.linewidth": 1.2,
})
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


class PlotError(Exception):
    pass


def say(text):
    sys.stdout.write(f"plots: {text}\n")
    sys.stdout.flush()


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_figures(path):
    if not path.is_file():
        raise PlotError(f"missing log {path.relative_to(ROOT)}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def printed(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise PlotError(f"{where}: the bench printed no {name}")
    return figures[name]


# Run folders

class Run:
    def __init__(self, folder, corner, spice_dir):
        self.folder = folder
        self.corner = corner
        self.spice_dir = spice_dir
        deck = folder / "run.sp"
        if not deck.is_file():
            raise PlotError(f"missing deck {deck.relative_to(ROOT)}")
        lines = deck.read_text().splitlines()
        match = TITLE_LINE.match(lines[0]) if lines else None
        if not match:
            raise PlotError(f"{deck.relative_to(ROOT)}: no conditions in the title line")
        self.process = match.group(1)
        self.vdd = float(match.group(2))
        self.temp = float(match.group(3))

        # Read the parameters that signoff appends last
        self.params = {}
        for line in lines:
            found = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
            if found:
                self.params[found.group(1).lower()] = found.group(2)

        cells = folder / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"missing netlist {cells.relative_to(ROOT)}")
        self.extracted = "* ldo_core, extracted by magic" in cells.read_text().lower()
        self.figures = read_figures(folder / "run.log")

    @property
    def name(self):
        return self.folder.relative_to(RUNS)

    def param(self, name):
        if name not in self.params:
            raise PlotError(f"{self.name}: the deck sets no {name}")
        return spice_number(self.params[name])

    def label(self):
        if self.process == self.corner:
            return f"{self.corner} ({self.vdd:g} V, {self.temp:g} C)"
        return f"{self.corner} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def simulate(name, benches, corners, at=()):
    out = RUNS / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(CORES), "--out", str(out.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]
    say(" ".join(command))

    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = RUNS / f"{name}.txt"
    log.write_text(result.stdout)
    for line in result.stdout.splitlines():
        print(f"    {line}", flush=True)

    # Exit code 1 also means a missed row, so look for failed runs in the summary lines
    if result.returncode not in (0, 1):
        raise PlotError(f"signoff sim for {name} exited with {result.returncode}, see {log.relative_to(ROOT)}")
    for line in result.stdout.splitlines():
        if line.startswith(("row ", "Not a sign-off")) or not line.strip():
            continue
        if not SUMMARY_LINE.match(line):
            raise PlotError(f"signoff sim for {name} reports a failed run: {line.strip()}")
    say(f"{name}: signoff sim took {time.monotonic() - started:.0f} s")
    return out


def find_run(out, bench, corner, **params):
    """The one run folder of a bench at a corner with the given parameter values."""
    bench_dir = out / "spec" / bench
    if not bench_dir.is_dir():
        raise PlotError(f"signoff left no runs in {bench_dir.relative_to(ROOT)}")
    found = []
    for folder in sorted(bench_dir.iterdir()):
        if folder.name != corner and not folder.name.startswith(f"{corner}_"):
            continue
        run = Run(folder, corner, out / "spice")
        if "temp" in params and not math.isclose(run.temp, params["temp"], abs_tol=1e-6):
            continue
        if all(math.isclose(run.param(key), value, rel_tol=1e-6, abs_tol=1e-15)
               for key, value in params.items() if key != "temp"):
            found.append(run)
    wanted = ", ".join([bench, corner] + [f"{key}={value:g}" for key, value in params.items()])
    if len(found) != 1:
        raise PlotError(f"expected one run of {wanted} in {bench_dir.relative_to(ROOT)}, found {len(found)}")
    return found[0]


def source_note(runs):
    if all(run.extracted for run in runs):
        return "Source: ldo_core extracted from its layout (capacitance), the other blocks from their schematics."
    if not any(run.extracted for run in runs):
        return "Source: schematics of every block, ldo_core included."
    raise PlotError("the runs of one plot mix the extracted and the schematic core")


# Reruns with wrdata

def rerun(run, vectors, saves=(), after=None):
    """Rerun a signoff deck by hand with wrdata added and return its columns by vector name."""
    lines = (run.folder / "run.sp").read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PlotError(f"{run.name}/run.sp: expected one .control block")

    # Write the data just after the first line that matches after, or else at the end of the block
    where = ends[0]
    if after:
        found = [index for index in range(starts[0], ends[0]) if re.match(after, lines[index], re.IGNORECASE)]
        if not found:
            raise PlotError(f"{run.name}/run.sp: no line matches {after}")
        where = found[0] + 1

    data = run.folder / "plot.dat"
    data.unlink(missing_ok=True)
    added_start = ["set wr_singlescale", "set wr_vecnames"] + [f"save {' '.join(saves)}"] * bool(saves)
    added_end = [f"wrdata {data.name} {' '.join(vectors)}"]
    lines = lines[:where] + added_end + lines[where:]
    lines = lines[:starts[0] + 1] + added_start + lines[starts[0] + 1:]
    (run.folder / "plot.sp").write_text("\n".join(lines) + "\n")

    # Use signoff's own start-up file, because ngspice's defaults give other waveforms
    say(f"{run.name}: rerun with wrdata")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.spice_dir))
    log = run.folder / "plot.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run.folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"ngspice exited with {result.returncode} on {run.name}/plot.sp, see plot.log there")

    # The rerun must print what the signoff run printed
    again = read_figures(log)
    for name, value in run.figures.items():
        if name not in again:
            raise PlotError(f"{run.name}: the rerun printed no {name}")
        if not math.isclose(again[name], value, rel_tol=1e-3, abs_tol=1e-12):
            raise PlotError(f"{run.name}: the rerun gave {name} = {again[name]:g}, signoff's run {value:g}")

    return read_columns(data, vectors)


def read_columns(path, vectors):
    if not path.is_file():
        raise PlotError(f"ngspice wrote no {path.relative_to(ROOT)}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path.relative_to(ROOT)} is empty")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for vector in vectors:
        if vector.lower() not in header:
            raise PlotError(f"{path.relative_to(ROOT)} has no vector {vector}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise PlotError(f"{path.relative_to(ROOT)}:{number}: {len(words)} values for {len(header)} names")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise PlotError(f"{path.relative_to(ROOT)}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 20:
        raise PlotError(f"{path.relative_to(ROOT)}: only {len(rows)} rows")
    for index, name in enumerate(header):
        columns[name] = [row[index] for row in rows]
    columns["x"] = columns[header[0]]
    for vector in vectors:
        columns[vector] = columns[vector.lower()]
    return columns


def read_startup(run):
    """The start-up bench writes its own startup.dat as time, vout, time, en."""
    path = run.folder / "startup.dat"
    if not path.is_file():
        raise PlotError(f"the startup bench wrote no {path.relative_to(ROOT)}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        if len(values) != 4 or not all(map(math.isfinite, values)):
            raise PlotError(f"{path.relative_to(ROOT)}:{number}: expected time vout time en")
        rows.append(values)
    if len(rows) < 20:
        raise PlotError(f"{path.relative_to(ROOT)}: only {len(rows)} rows")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def rerun_all(jobs):
    """Run (run, vectors, saves, after) jobs two at a time and return their columns in order."""
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        futures = [pool.submit(rerun, *job) for job in jobs]
        return [future.result() for future in futures]


# Figure framing

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(8, 5), dpi=100, **options)
    return figure, axes


def finish(figure, title, note, name):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = DOC / name

    # Store with a small palette, because full-colour line plots come near the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over the {MAX_BYTES} allowed")
    say(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def footer(benches, corners, runs, extra=""):
    bench_words = ("bench " if len(benches) == 1 else "benches ") + " and ".join(benches)
    corner_words = ", ".join(corners)
    text = f"Generated by doc/plots.py from signoff sim of {bench_words} at {corner_words}. {source_note(runs)}"
    return f"{text} {extra}".strip()


def interpolate(xs, ys, x, logarithmic=False):
    scale = math.log10 if logarithmic else float
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            share = (scale(x) - scale(xs[index - 1])) / (scale(xs[index]) - scale(xs[index - 1]))
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise PlotError(f"{x:g} is outside the data, {xs[0]:g} to {xs[-1]:g}")


def agree(where, name, plotted, printed, tolerance):
    """The plotted data must give the figure that the bench printed."""
    if not abs(plotted - printed) <= tolerance:
        raise PlotError(f"{where}: the plotted data gives {name} = {plotted:g}, the bench printed {printed:g}")


def window(times, values, start, stop):
    pairs = [(moment, value) for moment, value in zip(times, values) if start <= moment <= stop]
    if len(pairs) < 20:
        raise PlotError(f"only {len(pairs)} samples between {start * 1e6:g} and {stop * 1e6:g} us")
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


# Load step and release

def plot_load_step():
    corners = ["tt", "slow", "fast"]
    out = simulate("load_step", ["step", "release"], corners)
    steps = [find_run(out, "step", corner) for corner in corners]
    releases = [find_run(out, "release", corner) for corner in corners]
    columns = rerun_all([(run, ["v(vout)"]) for run in steps + releases])

    figure, (left, right) = new_figure(1, 2, sharey=False)
    for run, data in zip(steps, columns[:3]):
        undershoot = printed(run.figures, "undershoot_mv", run.name)
        lowest = min(window(data["x"], data["v(vout)"], STEP_EDGE, STEP_EDGE + 50e-6)[1])
        agree(run.name, "vout_min", lowest, printed(run.figures, "vout_min", run.name), 1e-3)
        times, vout = window(data["x"], data["v(vout)"], STEP_EDGE - 2e-6, STEP_EDGE + 25e-6)
        left.plot([(moment - STEP_EDGE) * 1e6 for moment in times], vout, color=CORNER_COLOURS[run.corner],
                  label=f"{run.label()}, dip {undershoot:.0f} mV")
    left.set_title("10 uA to 2 mA")
    left.set_xlabel("time from the load edge (us)")
    left.set_ylabel("vout (V)")
    left.legend(loc="lower right")

    for run, data in zip(releases, columns[3:]):
        overshoot = printed(run.figures, "overshoot_mv", run.name)
        highest = max(window(data["x"], data["v(vout)"], RELEASE_EDGE, RELEASE_EDGE + 200e-6)[1])
        agree(run.name, "vout_peak", highest, printed(run.figures, "vout_peak", run.name), 1e-3)
        times, vout = window(data["x"], data["v(vout)"], RELEASE_EDGE - 2e-6, RELEASE_EDGE + 50e-6)
        right.plot([(moment - RELEASE_EDGE) * 1e6 for moment in times], vout, color=CORNER_COLOURS[run.corner],
                   label=f"{run.label()}, rise {overshoot:.0f} mV")
    right.set_title("2 mA to 10 uA")
    right.set_xlabel("time from the load edge (us)")
    right.set_ylabel("vout (V)")
    right.legend(loc="upper right")

    note = footer(["step", "release"], corners, steps + releases, "Each load edge takes 1 us.")
    finish(figure, "Load step and release", note, "plot_load_step.png")


# Start-up after enable

def plot_startup():
    temps = [-20, 85]
    loads = [2e-3, 0.0]
    out = simulate("startup", ["startup"], ["tt"], [f"temp={','.join(map(str, temps))}", "iload=2m,0"])

    figure, axes = new_figure()
    styles = {(-20, 2e-3): ("tab:blue", "-"), (85, 2e-3): ("tab:red", "-"),
              (-20, 0.0): ("tab:blue", "--"), (85, 0.0): ("tab:red", "--")}
    runs = []
    enable = None
    for load in loads:
        for temp in temps:
            run = find_run(out, "startup", "tt", temp=temp, iload=load)
            runs.append(run)
            say(f"{run.name}: reading the bench's own startup.dat")
            times, vout, en = read_startup(run)
            start = printed(run.figures, "time_enable", run.name)
            settle = printed(read_figures(run.folder / "post.log"), "settle_us", f"{run.name}/post.log")
            peak = printed(run.figures, "peak_v", run.name)
            agree(run.name, "peak_v", max(vout), peak, 1e-3)
            shifted = [(moment - start) * 1e6 for moment in times]
            load_words = "2 mA" if load else "no load"
            colour, line = styles[(temp, load)]
            axes.plot(shifted, vout, color=colour, linestyle=line,
                      label=f"{temp} C, {load_words}: settles in {settle:.1f} us, peak {peak:.3f} V")
            if enable is None:
                enable = (shifted, en)

    axes.plot(*enable, color="0.6", linewidth=0.8, label="en (-20 C, 2 mA)")
    axes.set_xlim(-2, max(enable[0]))
    axes.set_ylim(-0.05, 1.95)
    axes.set_xlabel("time from en rising (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(loc="lower right")

    note = footer(["startup"], ["tt (1.8 V)"], runs,
                  "The load is a resistor drawing 2 mA at 1.2 V. Settling is to within 2% of the final output.")
    finish(figure, "Start-up after enable at -20 C and 85 C", note, "plot_startup.png")


# Loop gain

def plot_loop():
    out = simulate("loop", ["loop"], ["tt"], ["iload=10u,2m"])
    light = find_run(out, "loop", "tt", iload=10e-6)
    heavy = find_run(out, "loop", "tt", iload=2e-3)
    vectors = ["loaded_db", "loaded_phase", "noload_db", "noload_phase"]
    light_data, heavy_data = rerun_all([(light, vectors), (heavy, vectors)])

    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    traces = [
        ("10 uA", light, light_data, "loaded", "pm_deg", "crossover_hz", "tab:blue", "-"),
        ("2 mA", heavy, heavy_data, "loaded", "pm_deg", "crossover_hz", "tab:red", "-"),
        ("no load", heavy, heavy_data, "noload", "pm_noload_deg", "crossover_noload_hz", "0.4", "--"),
    ]
    for words, run, data, prefix, margin_name, crossover_name, colour, line in traces:
        margin = printed(run.figures, margin_name, run.name)
        crossover = printed(run.figures, crossover_name, run.name)
        gain = interpolate(data["x"], data[f"{prefix}_db"], crossover, True)
        agree(run.name, f"{prefix}_db at {crossover:.0f} Hz", gain, 0, 0.1)
        label = f"{words}: crossover {crossover / 1e3:.1f} kHz, margin {margin:.1f} deg"
        magnitude.semilogx(data["x"], data[f"{prefix}_db"], color=colour, linestyle=line, label=label)
        phase.semilogx(data["x"], data[f"{prefix}_phase"], color=colour, linestyle=line, label=label)
        magnitude.axvline(crossover, color=colour, linewidth=0.6, linestyle=":")
        phase.axvline(crossover, color=colour, linewidth=0.6, linestyle=":")
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="lower left")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")

    note = footer(["loop"], ["tt (1.8 V, 27 C)"], [light, heavy],
                  "The loop is broken at the pass-device gate.")
    finish(figure, "Loop gain at 10 uA, 2 mA and no load", note, "plot_loop.png")


# Supply rejection

def plot_psr():
    corners = ["tt", "slow", "fast"]
    out = simulate("psr", ["psr"], corners)
    runs = [find_run(out, "psr", corner) for corner in corners]
    columns = rerun_all([(run, ["rejection_db"]) for run in runs])

    figure, axes = new_figure()
    for run, data in zip(runs, columns):
        low = printed(run.figures, "psr_1k_db", run.name)
        high = printed(run.figures, "psr_100k_db", run.name)
        agree(run.name, "psr_1k_db", interpolate(data["x"], data["rejection_db"], 1e3, True), low, 0.05)
        agree(run.name, "psr_100k_db", interpolate(data["x"], data["rejection_db"], 1e5, True), high, 0.05)
        colour = CORNER_COLOURS[run.corner]
        axes.semilogx(data["x"], data["rejection_db"], color=colour,
                      label=f"{run.label()}: {low:.1f} dB at 1 kHz, {high:.1f} dB at 100 kHz")
        axes.plot([1e3, 1e5], [low, high], "o", color=colour, markersize=4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.legend(loc="upper right")

    note = footer(["psr"], corners, runs, "The load is 2 mA.")
    finish(figure, "Supply rejection at 2 mA", note, "plot_psr.png")


# Self-test on the transistors

def plot_selftest():
    sequencer = ROOT / "build" / "rtl" / "selftest.vvp"
    if not sequencer.is_file():
        raise PlotError(f"missing {sequencer.relative_to(ROOT)}, run make rtl first")
    out = simulate("selftest", ["selftest"], ["tt"])
    run = find_run(out, "selftest", "tt")
    pins = ["v(start)", "v(test_on)", "v(leg0)", "v(leg1)", "v(leg2)", "v(leg3)",
            "v(under)", "v(over)", "v(done)", "v(pass)"]

    # Write the data right after the transient, because the deck's own let pass hides the node v(pass)
    data, = rerun_all([(run, ["v(vout)"] + pins, ["v(test_on)", "v(under)", "v(over)"], r"^\s*tran\b")])
    passed = printed(run.figures, "pass", run.name)
    pass_level = interpolate(data["x"], data["v(pass)"], 199e-6)
    agree(run.name, "pass_v", pass_level, printed(run.figures, "pass_v", run.name), 0.01)
    cycles = printed(run.figures, "cycles", run.name)
    start = printed(run.figures, "start_time", run.name)
    done = printed(run.figures, "done_time", run.name)

    figure, (analog, digital) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 1.6]})
    times = [moment * 1e6 for moment in data["x"]]
    analog.plot(times, data["v(vout)"], color="tab:blue", label="vout")
    analog.set_ylabel("vout (V)")

    # Scale vout to the test itself and let the start-up run off the bottom
    during = window(data["x"], data["v(vout)"], start - 5e-6, max(data["x"]))[1]
    analog.set_ylim(min(during) - 0.02, max(during) + 0.02)
    for moment in (start, done):
        analog.axvline(moment * 1e6, color="0.5", linewidth=0.6, linestyle=":")
        digital.axvline(moment * 1e6, color="0.5", linewidth=0.6, linestyle=":")

    # Stack the pins as logic traces scaled to the supply
    for row, pin in enumerate(reversed(pins)):
        levels = [row + 0.8 * value / run.vdd for value in data[pin]]
        digital.plot(times, levels, color="tab:purple", linewidth=0.9)
    digital.set_yticks([row + 0.4 for row in range(len(pins))])
    digital.set_yticklabels([pin[2:-1] for pin in reversed(pins)])
    digital.set_ylim(-0.2, len(pins))
    digital.grid(axis="y", visible=False)
    digital.set_xlabel("time (us)")
    digital.set_xlim(0, max(times))

    verdict = "pass" if passed > 0.5 else "fail"
    analog.set_title(f"{verdict} after {cycles:.0f} clock cycles from start to done (1 MHz clock)")
    note = footer(["selftest"], ["tt (1.8 V, 27 C)"], [run],
                  "The sequencer runs in Icarus through d_cosim. Logic traces are scaled to vin. "
                  "The sequencer reads under and over only while test_on is high.")
    finish(figure, "Self-test on the transistors", note, "plot_selftest.png")


PLOTS = [plot_psr, plot_loop, plot_startup, plot_load_step, plot_selftest]


def main():
    os.chdir(ROOT)
    RUNS.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    failures = []
    for plot in PLOTS:
        name = plot.__name__.removeprefix("plot_")
        say(f"{name}: start")
        try:
            plot()
        except (PlotError, OSError, ValueError) as error:
            print(f"plots: {name} FAILED: {error}", file=sys.stderr, flush=True)
            failures.append(name)
    say(f"took {(time.monotonic() - began) / 60:.1f} minutes")
    if failures:
        print(f"plots: failed: {', '.join(failures)}; their old pictures in doc/ were left as they were",
              file=sys.stderr)
        return 1
    say(f"all {len(PLOTS)} plots written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
