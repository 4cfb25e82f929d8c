"""Sweep records from signoff output"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "record"
CONFIG = "tests/cases/record/config.toml"
sys.path.insert(0, str(ROOT / "sweeps"))
import record  # noqa: E402


@pytest.fixture
def cases(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASES / "crossings", tmp_path / "crossings")
    shutil.copytree(CASES / "mismatch", tmp_path / "mismatch")
    return tmp_path


def write(sweep, folder, corners, output):
    return record.main([sweep, "--config", CONFIG, "--runs", str(folder), "--corners", *corners,
                        "--command", f"make {sweep}", "--output", str(output)])


def table_lines(text, first):
    return [line.split() for line in text.splitlines() if line.startswith(first + " ")]


def reverse_values(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")


# Mismatch statistics

def test_mismatch_known_answer(cases):
    print("record: mismatch statistics of five known samples")
    output = cases / "mismatch.rst"
    assert write("mismatch", cases / "mismatch", ["tt", "cold"], output) == 1
    text = output.read_text()
    accuracy = [line for line in table_lines(text, "tt") if line[1] == "accuracy" and len(line) > 7][0]
    # mean 2.5 and sample sigma sqrt(2.5) of 0.5 to 4.5
    assert accuracy[2:8] == ["%", "5", "2.5", "1.5811", "4.5", "5"]
    assert accuracy[-1] == "2"
    assert "from the schematic" in text and "``make mismatch``" in text


def test_mismatch_lists_every_failing_sample(cases):
    print("record: failing samples at tt, none at cold")
    output = cases / "mismatch.rst"
    write("mismatch", cases / "mismatch", ["tt", "cold"], output)
    failing = output.read_text().split("Failing samples")[1]
    rows = [(line[1], line[2], line[3]) for line in table_lines(failing, "tt")]
    assert rows == [("accuracy", "4", "3.5"), ("accuracy", "5", "4.5"), ("margin", "2", "44")]
    assert not table_lines(failing, "cold")


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_worst_follows_the_limit(cases, reverse):
    print(f"record: worst sample, values {'reversed' if reverse else 'in order'}")
    if reverse:
        reverse_values(cases / "mismatch" / "tt" / "spec" / "values.csv")
        reverse_values(cases / "mismatch" / "cold" / "spec" / "values.csv")
    output = cases / "mismatch.rst"
    write("mismatch", cases / "mismatch", ["tt", "cold"], output)
    text = output.read_text()
    worst = {(line[0], line[1]): (line[6], line[7]) for line in table_lines(text, "tt") + table_lines(text, "cold") if len(line) > 9}
    # a minimum takes the least value, a maximum the greatest, never the largest magnitude
    assert worst[("tt", "margin")] == ("44", "2")
    assert worst[("tt", "accuracy")] == ("4.5", "5")
    assert worst[("cold", "accuracy")] == ("1.1", "6")


def test_worst_in_both_orders():
    print("record: worst of two unequal values in both orders")
    low = record.Row("margin", "loop.pm_deg", minimum=45)
    high = record.Row("accuracy", "dc.error_pct", maximum=3)
    first, second = record.Value("margin", "tt sample 1", 50.0, ""), record.Value("margin", "tt sample 2", 40.0, "")
    assert record.worst(low, [first, second]) is second
    assert record.worst(low, [second, first]) is second
    assert record.worst(high, [first, second]) is first
    assert record.worst(high, [second, first]) is first


def test_met_corner_passes(cases):
    print("record: a corner with every sample within its limit")
    output = cases / "mismatch.rst"
    assert write("mismatch", cases / "mismatch", ["cold"], output) == 0
    assert "No sample is beyond its row's limit." in output.read_text()


# Crossings

def test_crossings_failures(cases):
    print("record: failed run, missed row and stretch row at one crossing")
    output = cases / "crossings.rst"
    assert write("crossings", cases / "crossings", ["cold"], output) == 1
    failures = output.read_text().split("Failures")[1].split("Figures")[0]
    found = [(line[1], " ".join(line[2:4])) for line in table_lines(failures, "cold")]
    assert found == [
        ("settling", "iload=0 temp=85"),
        ("settling", "iload=2m temp=-20"),
        ("rejection_high", "(stretch) as"),
        ("dc", "as corner"),
    ]


def test_crossings_keep_every_figure(cases):
    print("record: every printed figure with its run")
    output = cases / "crossings.rst"
    write("crossings", cases / "crossings", ["cold"], output)
    figures = output.read_text().split("\nFigures\n")[1]
    lines = table_lines(figures, "cold")
    assert ["cold", "startup", "iload=2m", "temp=-20", "settle_us", "24.5"] in lines
    assert ["cold", "loop", "as", "corner", "pm_deg", "52.125"] in lines
    assert ["cold", "psr", "as", "corner", "psr_100k_db", "-0.6"] in lines
    assert ["cold", "dc", "as", "corner", "none", "run", "failed"] in lines
    assert len([line for line in lines if line[1] == "startup"]) == 12


# Missing and garbled input

def test_missing_values_fail(cases):
    print("record: values.csv missing")
    (cases / "mismatch" / "tt" / "spec" / "values.csv").unlink()
    output = cases / "mismatch.rst"
    assert write("mismatch", cases / "mismatch", ["tt"], output) == 2
    assert not output.exists()


def test_missing_corner_fails(cases):
    print("record: a corner that was never run")
    assert write("mismatch", cases / "mismatch", ["tt", "fast"], cases / "mismatch.rst") == 2


def test_cut_output_fails(cases):
    print("record: signoff output without its last line")
    printed = cases / "crossings" / "cold.txt"
    printed.write_text("\n".join(printed.read_text().splitlines()[:-1]) + "\n")
    assert write("crossings", cases / "crossings", ["cold"], cases / "crossings.rst") == 2


def test_garbled_value_fails(cases):
    print("record: a value that is not a number")
    values = cases / "mismatch" / "tt" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("accuracy,tt sample 3,2.5,", "accuracy,tt sample 3,2.5.1,"))
    assert write("mismatch", cases / "mismatch", ["tt"], cases / "mismatch.rst") == 2


def test_count_disagreeing_with_signoff_fails(cases):
    print("record: a sample missing from values.csv")
    values = cases / "mismatch" / "tt" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "tt sample 4," not in line) + "\n")
    assert write("mismatch", cases / "mismatch", ["tt"], cases / "mismatch.rst") == 2


def test_unknown_line_fails(cases):
    print("record: a line that signoff does not print")
    printed = cases / "crossings" / "cold.txt"
    printed.write_text("Traceback (most recent call last)\n" + printed.read_text())
    assert write("crossings", cases / "crossings", ["cold"], cases / "crossings.rst") == 2


def test_outside_count_disagreeing_with_signoff_fails(cases):
    print("record: a third sample beyond the limit that signoff did not count")
    values = cases / "mismatch" / "tt" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("accuracy,tt sample 3,2.5,", "accuracy,tt sample 3,3.2,"))
    assert write("mismatch", cases / "mismatch", ["tt"], cases / "mismatch.rst") == 2


def test_record_names_the_circuit(cases):
    print("record: digest of the cells that every run simulated")
    output = cases / "mismatch.rst"
    write("mismatch", cases / "mismatch", ["tt", "cold"], output)
    assert record.circuit(cases / "mismatch", ["tt", "cold"]) in output.read_text()


def test_circuit_changed_during_sweep_fails(cases):
    print("record: one run with another divider")
    cells = cases / "crossings" / "cold" / "spec" / "loop" / "cold" / "cells.spice"
    cells.write_text(cells.read_text().replace("r2 vfb vss 1.2meg", "r2 vfb vss 1.1meg"))
    assert write("crossings", cases / "crossings", ["cold"], cases / "crossings.rst") == 2


def test_corner_without_cells_fails(cases):
    print("record: a corner whose runs kept no cells")
    shutil.rmtree(cases / "mismatch" / "cold" / "spec" / "dc")
    assert write("mismatch", cases / "mismatch", ["tt", "cold"], cases / "mismatch.rst") == 2
