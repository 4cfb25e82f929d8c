"""Loop bench's margin measurement against a known two-pole loop"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_two_pole.cir"


def probe_and_control():
    """The probe sources and the control block of benches/loop.sp, as the bench has them."""
    text = (ROOT / "benches" / "loop.sp").read_text()
    start = text.index("* series and shunt probes")
    return text[start:]


def run(tmp_path, gain, first_pole, second_pole):
    circuit = CASE.read_text()
    circuit = re.sub(r"(?m)^\.param .*$", f".param gain={gain} first_pole={first_pole} second_pole={second_pole}", circuit)
    deck = tmp_path / "loop.cir"
    deck.write_text(circuit + "\n" + probe_and_control() + "\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    assert found, f"no {name} in the log"
    return float(found[-1])


def expected_margin(gain, first_pole, second_pole):
    def magnitude(frequency):
        return gain / math.hypot(1, frequency / first_pole) / math.hypot(1, frequency / second_pole)

    low, high = first_pole, 1e3 * second_pole
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))


@pytest.mark.parametrize("second_pole", ["1meg", "400k"])
def test_margin_of_known_loop(tmp_path, second_pole):
    print(f"loop: two poles, 60 dB, second pole at {second_pole}")
    log = run(tmp_path, 1000, 1e3, second_pole)
    pole = {"1meg": 1e6, "400k": 4e5}[second_pole]
    expected = expected_margin(1000, 1e3, pole)
    assert figure(log, "pm_deg") == pytest.approx(expected, abs=1.0)
    assert figure(log, "pm_noload_deg") == pytest.approx(expected, abs=1.0)


def test_lower_second_pole_lowers_margin(tmp_path):
    print("loop: second pole at 250 kHz against 2 MHz")
    near = figure(run(tmp_path, 1000, 1e3, "250k"), "pm_deg")
    far = figure(run(tmp_path, 1000, 1e3, "2meg"), "pm_deg")
    assert near < far - 20


def test_loop_without_unity_crossing_gives_no_margin(tmp_path):
    print("loop: gain of 0.5 never crosses unity, so no margin may be printed")
    log = run(tmp_path, 0.5, 1e3, "1meg")
    values = re.findall(r"(?m)^pm_deg = (\S+)\s*$", log)
    assert not [value for value in values if re.fullmatch(r"[-+]?\d+(\.\d*)?(e[-+]?\d+)?", value)]
