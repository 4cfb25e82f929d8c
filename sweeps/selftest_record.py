#!/usr/bin/env python3
"""Self-test record on the model"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "tb/record_tb.sv"
SOURCES = ["rtl/selftest.sv", "model/livfold_model.sv", "model/load_legs.sv", "model/window.sv"]
IVERILOG = ["iverilog", "-g2012", "-Wall"]
DELAYS_US = (0.5, 5.0)
FAULTS = ["fault-free"] + [f"leg {number} {level}" for number in range(1, 5) for level in ("low", "high")]
RUN_LIMIT = 200
VIN_V = 1.8

CASE = re.compile(r"(?P<verdict>PASS|FAIL)  phase (?P<phase>[\d.]+) ns, delay (?P<delay>[\d.]+) us, "
                  r"(?P<fault>fault-free|leg \d (?:low|high)): "
                  r"(?:(?P<sync>-?\d+) cycles from the synchronised edge, (?P<pin>[\d.]+) from the pin|no done), "
                  r"pass (?P<pass_flag>[^,\s]+), status (?P<status>[^,\s]+)(?P<problems>.*)")
SUMMARY = re.compile(r"record: (?P<cases>\d+) cases, (?P<failed>\d+) failed")
RELEASE = re.compile(r"record: vout peaked at (?P<peak>[\d.]+) V after test_on fell, and settled in (?P<settle>\d+) cycles at most")


class Unreadable(Exception):
    pass


@dataclass
class Case:
    verdict: str
    phase: float
    delay: float
    fault: str
    sync: int
    pin: float
    pass_flag: str
    status: str
    problems: str

    @property
    def failed(self):
        return self.verdict == "FAIL"


def expected(fault):
    if fault == "fault-free":
        return "1", "0"
    _, number, level = fault.split()
    return "0", str(int(number) + (8 if level == "high" else 0))


def label(delay):
    return f"delay_{delay:g}us".replace(".", "p")


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Compile one bench for each window delay

def compile_bench(build, delay, phases):
    target = build / f"{label(delay)}.vvp"
    command = IVERILOG + ["-s", "record_tb", f"-Precord_tb.DELAY_S={delay * 1e-6:g}", f"-Precord_tb.PHASES={phases}",
                          "-o", shown(target), BENCH] + SOURCES
    print(f"selftest_record: compiling for a window delay of {delay:g} us")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise Unreadable(f"{BENCH} did not compile for a delay of {delay:g} us (iverilog exited with {done.returncode})")
    return target, command


# Run the benches, two at most at once

def run_benches(build, targets, jobs):
    results = {}

    def run(delay, target):
        log = build / f"{label(delay)}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(["vvp", "-n", str(target)], cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
            for line in process.stdout:
                out.write(line)
                print(line, end="", flush=True)
            results[delay] = (process.wait(), log)

    pending = list(targets.items())
    while pending:
        batch, pending = pending[:jobs], pending[jobs:]
        threads = [threading.Thread(target=run, args=item) for item in batch]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    return results


# Read and check one log

def read_log(delay, code, log, phases):
    text = log.read_text()
    if code != 0:
        raise Unreadable(f"vvp exited with {code} for a delay of {delay:g} us, see {log}")
    summaries = [match for match in map(SUMMARY.fullmatch, text.splitlines()) if match]
    if len(summaries) != 1:
        raise Unreadable(f"the bench printed {len(summaries)} summary lines for a delay of {delay:g} us, not one")
    releases = [match for match in map(RELEASE.fullmatch, text.splitlines()) if match]
    if len(releases) != 1:
        raise Unreadable(f"the bench printed {len(releases)} lines on vout after the runs for a delay of {delay:g} us, not one")
    cases = []
    for match in map(CASE.fullmatch, text.splitlines()):
        if not match:
            continue
        fields = match.groupdict()
        cases.append(Case(fields["verdict"], float(fields["phase"]), float(fields["delay"]), fields["fault"],
                          None if fields["sync"] is None else int(fields["sync"]),
                          None if fields["pin"] is None else float(fields["pin"]),
                          fields["pass_flag"], fields["status"], fields["problems"].lstrip(", ")))
    total, failed = int(summaries[0]["cases"]), int(summaries[0]["failed"])
    if total != phases * len(FAULTS) or len(cases) != total:
        raise Unreadable(f"a delay of {delay:g} us gave {len(cases)} case lines and a count of {total}, "
                         f"not {phases * len(FAULTS)}")
    if failed != sum(case.failed for case in cases):
        raise Unreadable(f"a delay of {delay:g} us counted {failed} failures but printed {sum(case.failed for case in cases)}")
    if any(case.delay != delay for case in cases):
        raise Unreadable(f"the bench compiled for {delay:g} us printed another delay")
    seen = {(case.phase, case.fault) for case in cases}
    if len(seen) != total or {fault for _, fault in seen} != set(FAULTS):
        raise Unreadable(f"a delay of {delay:g} us did not run every phase and fault exactly once")
    return cases, float(releases[0]["peak"]), int(releases[0]["settle"])


# Check the bench's verdicts against the expected results
# The bench judges each case itself. The pass flag, status and cycles are judged again here, so
# that a bench that passes a wrong result cannot go into the record as a pass.

def recheck(cases):
    for case in cases:
        pass_flag, status = expected(case.fault)
        right = (case.pin is not None and case.pin <= RUN_LIMIT and case.pass_flag == pass_flag
                 and case.status == status)
        where = f"{case.fault} at phase {case.phase:g} ns and delay {case.delay:g} us"
        if not case.failed and not right:
            raise Unreadable(f"the bench passed {where} with pass {case.pass_flag} and status {case.status}")
        if case.failed and not case.problems:
            raise Unreadable(f"the bench failed {where} without a reason")


# Write the record

def heading(text, mark):
    return [text, mark * len(text), ""]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def span(values, form):
    if not values:
        return "none"
    low, high = min(values), max(values)
    return form.format(low) if low == high else f"{form.format(low)} to {form.format(high)}"


def write_record(args, cases, releases, commands, phases, cpu_s, wall_s):
    step = 1000.0 / phases
    peak = max(peak for peak, _ in releases)
    clamped = " (the input, at which the model clamps it)" if peak >= VIN_V - 0.001 else ""
    failures = [case for case in cases if case.failed]
    text = heading("Self-test record", "=")
    text += [
        "The self-test sequencer (``rtl/selftest.sv``) raises test_on, turns on the four load legs one at a time "
        "and samples the window in the last cycle of each leg. This record runs it against the real-number model of "
        "the regulator (``model/livfold_model.sv``), the load legs (``model/load_legs.sv``) and the window "
        "(``model/window.sv``) in Icarus Verilog, at every start phase and at both ends of the comparator delay. "
        "It is a record of the model, not of the transistors. No transistor netlist is simulated, and the "
        "comparator delay is a parameter of the window model.",
        "",
        f"This page is generated by ``sweeps/selftest_record.py`` through ``{args.command}``, which keeps its "
        f"benches and logs in ``{shown(args.build)}``. Rerun that target rather than edit the page. "
        "The record is too long for CI, and CI does not run it.",
        "",
    ]

    text += heading("What was run", "-")
    text += [
        f"The testbench ``{BENCH}`` is compiled once for each window delay and run with ``vvp -n``. "
        "The compile commands were:",
        "",
    ]
    for command in commands:
        text += [f"  ``{' '.join(command)}``", ""]
    text += [
        f"Each bench runs {plural(phases, 'start phase')} and {len(FAULTS)} fault cases, so the record has "
        f"{phases * len(FAULTS) * len(DELAYS_US)} cases. The start pin rises "
        f"{span([step * index for index in range(phases)], '{:g}')} ns after a rising edge of the 1 MHz clock, "
        f"in steps of {step:g} ns, and is held for four cycles. The window's comparators delay both outputs by "
        f"{' or '.join(f'{delay:g}' for delay in DELAYS_US)} us. The slower value is the comparators' budgeted step "
        f"response, and the faster one stands for a fast comparator. The input is {VIN_V:g} V and vref is 0.6 V.",
        "",
        "A pin edge that falls exactly on a clock edge is driven after that edge has sampled it, so phase 0 counts "
        "as a pin that just misses the synchroniser's first flip-flop.",
        "",
        "Between cases, rst_n is asserted and the bench waits, for 100 cycles at most, until vout is within 10 mV "
        "of 1.2 V. The regulator model is not reset. The wait is needed because every run ends by switching off "
        f"the 1.5 mA leg at once. In this record the model's output then rose to {peak:.3f} V{clamped} "
        "after test_on had fallen, and only the 2 uA floor sink brought it back, within "
        f"{max(settle for _, settle in releases)} cycles.",
        "",
        "The faults are those of the logic bench (``tb/logic_tb.sv``). A fault is applied only while its leg is on.",
        "",
    ]
    text += table(["Fault", "Applied while the leg is on", "Expected pass", "Expected status"],
                  [["fault-free", "nothing", "1", "0"]]
                  + [[f"leg {number} low", "2 Ohm from vout to ground", "0", str(number)] for number in range(1, 5)]
                  + [[f"leg {number} high", "100 Ohm from vin to vout", "0", str(number + 8)] for number in range(1, 5)])
    text += [
        "A case passes only if it meets every one of these checks:",
        "",
        f"- done rises within {RUN_LIMIT} clock cycles of the start pin's edge.",
        "- pass and status are as expected. Status bits 2:0 give the failing leg and bit 3 is set for a fault over 1.30 V.",
        "- test_on and every leg are low when done rises, and one cycle later.",
        "- vout has settled before the start pin rises.",
        "",
        "Cycles are counted two ways. From the synchronised edge, they are whole clock cycles from the edge at which "
        "the sequencer takes the synchronised start and raises busy, to the edge at which done rises. From the pin, "
        "they are the time from the start pin's rising edge to the rise of done, in clock periods. The difference is "
        "the synchroniser's latency.",
        "",
        f"The last run took {cpu_s:.0f} s of CPU time and {wall_s:.0f} s of wall time, with "
        f"{min(args.jobs, len(DELAYS_US))} benches at once. You can run more phases with the script's ``--phases`` "
        "option, at about 1.5 s of CPU time for each case.",
        "",
    ]

    text += heading("Results", "-")
    rows = []
    for fault in FAULTS:
        mine = [case for case in cases if case.fault == fault]
        pass_flag, status = expected(fault)
        rows.append([fault, str(len(mine)), f"{pass_flag}, {status}",
                     span([case.sync for case in mine if case.sync is not None], "{:d}"),
                     span([case.pin for case in mine if case.pin is not None], "{:.2f}"),
                     str(sum(case.failed for case in mine))])
    text += [
        f"Each row covers {plural(phases, 'phase')} at each of the {len(DELAYS_US)} delays, and its cycles give "
        "the range over those cases. Every case's line is in the bench logs.",
        "",
    ]
    text += table(["Fault", "Cases", "Expected pass, status", "Cycles from the synchronised edge",
                   "Cycles from the pin", "Failed"], rows)
    text += [f"{len(cases)} cases were run and {len(failures)} failed.", ""]

    text += heading("Failed cases", "-")
    if failures:
        text += [
            "Every failed case is listed with the bench's reasons.",
            "",
        ]
        for case in failures:
            cycles = "no done" if case.sync is None else f"{case.sync} cycles from the synchronised edge, {case.pin:.2f} from the pin"
            text += [f"- {case.fault}, phase {case.phase:g} ns, delay {case.delay:g} us: {cycles}, pass {case.pass_flag}, "
                     f"status {case.status}, {case.problems or 'no reason printed'}"]
        text += [""]
    else:
        text += ["No case failed.", ""]

    args.output.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the self-test record on the real-number model and write its page.")
    parser.add_argument("--phases", type=int, default=10, help="start phases in one clock period")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, two at most")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sweeps" / "selftest_record")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "selftest_record.rst")
    parser.add_argument("--command", default="make selftest-record", help="command that runs this script, for the record")
    args = parser.parse_args(argv)
    args.build = args.build.resolve()
    args.output = args.output.resolve()
    args.jobs = max(1, min(args.jobs, 2))

    try:
        # Check the tools
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise Unreadable(f"{tool} is not on the path")
        if args.phases < 1:
            raise Unreadable("--phases must be at least 1")

        # Remove the last run's benches and logs
        if args.build.exists():
            shutil.rmtree(args.build)
        args.build.mkdir(parents=True)

        started = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        targets, commands = {}, []
        for delay in DELAYS_US:
            targets[delay], command = compile_bench(args.build, delay, args.phases)
            commands.append(command)

        print(f"selftest_record: running {len(targets)} benches, {args.jobs} at once")
        results = run_benches(args.build, targets, args.jobs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        wall_s = time.monotonic() - started

        cases, releases = [], []
        for delay in DELAYS_US:
            code, log = results[delay]
            mine, peak, settle = read_log(delay, code, log, args.phases)
            cases += mine
            releases.append((peak, settle))
        recheck(cases)
    except Unreadable as error:
        print(f"selftest_record: {error}", file=sys.stderr)
        return 2

    write_record(args, cases, releases, commands, args.phases, cpu_s, wall_s)
    failed = sum(case.failed for case in cases)
    print(f"selftest_record: wrote {shown(args.output)}")
    print(f"selftest_record: {len(cases)} cases, {failed} failed, {cpu_s:.0f} s of CPU, {wall_s:.0f} s of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
