"""Start-up settling measurement"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

STEP = 10e-9


def write_run(path, shape, enable_at=2e-6, stop=60e-6):
    lines = []
    count = int(round(stop / STEP))
    for index in range(count + 1):
        time = index * STEP
        enable = 1.8 if time >= enable_at else 0.0
        lines.append(f"{time:.9e} {shape(time):.9e} {time:.9e} {enable:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"), str(path)], capture_output=True, text=True)
    return done


def figure(done):
    for line in done.stdout.splitlines():
        if line.startswith("settle_us = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no figure in {done.stdout!r}")


def exponential(tau, start=2e-6):
    return lambda time: 0.0 if time < start else 1.2 * (1 - math.exp(-(time - start) / tau))


def test_exponential_known_answer(tmp_path):
    print("settle: first-order rise, tau 2 us")
    done = measured(write_run(tmp_path / "run.dat", exponential(2e-6)))
    assert done.returncode == 0
    # 2 % of the final value is reached after tau * ln(50)
    assert figure(done) == pytest.approx(2.0 * math.log(50), abs=0.02)


def test_slower_rise_is_longer_not_halved(tmp_path):
    print("settle: tau 4 us settles twice as late")
    fast = figure(measured(write_run(tmp_path / "fast.dat", exponential(2e-6))))
    slow = figure(measured(write_run(tmp_path / "slow.dat", exponential(4e-6))))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_time_counts_from_enable(tmp_path):
    print("settle: enable at 5 us, output rising at 5 us")
    done = measured(write_run(tmp_path / "late.dat", exponential(2e-6, start=5e-6), enable_at=5e-6))
    assert figure(done) == pytest.approx(2e-6 * math.log(50) * 1e6, abs=0.02)


def ringing(first_sign):
    """A step that leaves the band above at 10 us and below at 14 us, or the other way round."""
    def shape(time):
        if time < 2e-6:
            return 0.0
        value = 1.2
        if 9e-6 <= time < 11e-6:
            value += first_sign * 0.05
        if 13e-6 <= time < 15e-6:
            value -= first_sign * 0.05
        return value
    return shape


@pytest.mark.parametrize("sign", [1, -1])
def test_last_excursion_wins_in_either_order(tmp_path, sign):
    print(f"settle: excursions of sign {sign} then {-sign}")
    done = measured(write_run(tmp_path / "ring.dat", ringing(sign)))
    # the later excursion ends at 15 us, 13 us after enable
    assert figure(done) == pytest.approx(13.0, abs=0.02)


def test_garbled_line_fails(tmp_path):
    print("settle: a garbled row must fail")
    path = write_run(tmp_path / "bad.dat", exponential(2e-6))
    path.write_text(path.read_text() + "1.0e-4 nan? 1.0e-4 1.8\n")
    done = measured(path)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_missing_file_fails(tmp_path):
    print("settle: a missing file must fail")
    assert measured(tmp_path / "absent.dat").returncode != 0


def test_enable_that_never_rises_fails(tmp_path):
    print("settle: enable held low must fail")
    path = write_run(tmp_path / "off.dat", exponential(2e-6), enable_at=1.0)
    assert measured(path).returncode != 0


def test_short_columns_fail(tmp_path):
    print("settle: two columns must fail")
    (tmp_path / "two.dat").write_text("".join(f"{n * 1e-6} 1.2\n" for n in range(20)))
    assert measured(tmp_path / "two.dat").returncode != 0


def test_falling_enable_fails(tmp_path):
    print("settle: a falling enable edge must fail")
    path = tmp_path / "fall.dat"
    path.write_text("".join(f"{n * 1e-6:e} 1.2 {n * 1e-6:e} {1.8 if n < 5 else 0.0}\n" for n in range(40)))
    assert measured(path).returncode != 0
