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


def write_run(path, shape, enable_at=2e-6, stop=60e-6, edge=None):
    def enable(time):
        return 1.8 if time >= enable_at else 0.0

    edge = edge or enable
    lines = []
    count = int(round(stop / STEP))
    for index in range(count + 1):
        time = index * STEP
        lines.append(f"{time:.9e} {shape(time):.9e} {time:.9e} {edge(time):.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(path, *options):
    command = [sys.executable, str(ROOT / "benches" / "settle.py"), str(path), *options]
    return subprocess.run(command, capture_output=True, text=True)


def figure(done, name="settle_us"):
    for line in done.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {done.stdout!r}")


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


def ringing(first_sign, start=2e-6, level=1.2, first=(9e-6, 11e-6), second=(13e-6, 15e-6)):
    """A step that leaves the band one way in the first window and the other way in the second."""
    def shape(time):
        if time < start:
            return 0.0
        value = level
        if first[0] <= time < first[1]:
            value += first_sign * 0.05
        if second[0] <= time < second[1]:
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


# Recovery after the end of a load edge

CASES = ROOT / "tests" / "cases" / "settle"


def ramp(levels):
    """Piecewise-linear load through (time, current) corners, held after the last."""
    def load(time):
        for (start, low), (end, high) in zip(levels, levels[1:]):
            if start <= time < end:
                return low + (high - low) * (time - start) / (end - start)
        return levels[-1][1] if time >= levels[-1][0] else levels[0][1]
    return load


STEP_LOAD = ramp([(0, 0.0), (30e-6, 0.0), (31e-6, 10e-6), (150e-6, 10e-6), (151e-6, 2e-3)])


def recovery(tau, sign=-1, edge_end=151e-6, final=1.19, depth=0.2):
    """Flat output, an excursion of the given sign over the edge, then a first-order return."""
    def shape(time):
        if time < edge_end - 1e-6:
            return final
        if time < edge_end:
            return final + sign * depth * (time - edge_end + 1e-6) / 1e-6
        return final + sign * depth * math.exp(-(time - edge_end) / tau)
    return shape


def recovery_run(path, shape, load=STEP_LOAD):
    return measured(write_run(path, shape, stop=200e-6, edge=load), "--after", "load")


def test_recovery_known_answer(tmp_path):
    print("recovery: 200 mV dip, tau 2 us, from the end of the edge at 151 us")
    done = recovery_run(tmp_path / "step.dat", recovery(2e-6))
    assert done.returncode == 0
    # the dip is back within 2 % of 1.19 V after tau * ln(0.2 / 0.0238)
    assert figure(done, "recovery_us") == pytest.approx(2.0 * math.log(0.2 / (0.02 * 1.19)), abs=0.02)


def test_slower_recovery_is_longer_not_halved(tmp_path):
    print("recovery: tau 4 us recovers twice as late")
    fast = figure(recovery_run(tmp_path / "fast.dat", recovery(2e-6)), "recovery_us")
    slow = figure(recovery_run(tmp_path / "slow.dat", recovery(4e-6)), "recovery_us")
    assert slow == pytest.approx(2 * fast, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_and_dip_recover_alike(tmp_path, sign):
    print(f"recovery: excursion of sign {sign}")
    done = recovery_run(tmp_path / "sign.dat", recovery(2e-6, sign=sign))
    assert figure(done, "recovery_us") == pytest.approx(2.0 * math.log(0.2 / (0.02 * 1.19)), abs=0.02)


def test_recovery_counts_from_the_end_of_a_long_edge(tmp_path):
    print("recovery: a 10 us edge from 141 to 151 us is timed from 151 us")
    load = ramp([(0, 10e-6), (141e-6, 10e-6), (151e-6, 2e-3)])
    done = recovery_run(tmp_path / "long.dat", recovery(2e-6), load=load)
    assert figure(done, "recovery_us") == pytest.approx(2.0 * math.log(0.2 / (0.02 * 1.19)), abs=0.02)


@pytest.mark.parametrize("first, second", [(10e-6, 2e-3), (2e-3, 1.9e-3)])
def test_last_load_edge_wins_in_either_order(tmp_path, first, second):
    print(f"recovery: load edges to {first * 1e3:g} mA at 31 us and {second * 1e3:g} mA at 151 us")
    load = ramp([(0, 0.0), (30e-6, 0.0), (31e-6, first), (150e-6, first), (151e-6, second)])
    done = recovery_run(tmp_path / "edges.dat", recovery(2e-6), load=load)
    assert figure(done, "recovery_us") == pytest.approx(2.0 * math.log(0.2 / (0.02 * 1.19)), abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_last_excursion_after_the_load_edge_wins(tmp_path, sign):
    print(f"recovery: excursions of sign {sign} then {-sign} after the edge")
    shape = ringing(sign, start=0.0, level=1.19, first=(154e-6, 156e-6), second=(160e-6, 163e-6))
    done = recovery_run(tmp_path / "ring.dat", shape)
    # the later excursion ends at 163 us, 12 us after the edge
    assert figure(done, "recovery_us") == pytest.approx(12.0, abs=0.02)


@pytest.mark.parametrize("name", ["garbled_load.dat", "flat_load.dat", "edge_at_end.dat", "three_columns.dat", "absent.dat"])
def test_bad_recovery_input_fails(name):
    print(f"recovery: {name} must fail")
    done = measured(CASES / name, "--after", "load")
    assert done.returncode != 0
    assert "recovery_us" not in done.stdout


# Settling after the end of a supply ramp

def supply_ramp(ramp, final=1.5):
    return lambda time: final * min(time / ramp, 1.0)


def powerup_run(path, shape, ramp=20e-6, stop=80e-6):
    return measured(write_run(path, shape, stop=stop, edge=supply_ramp(ramp)), "--after", "supply")


def test_powerup_known_answer(tmp_path):
    print("powerup: 20 us ramp, output rising at 25 us with tau 2 us")
    done = powerup_run(tmp_path / "powerup.dat", exponential(2e-6, start=25e-6))
    assert done.returncode == 0
    # the supply first reaches 99 % at 19.8 us
    assert figure(done) == pytest.approx(25.0 - 19.8 + 2.0 * math.log(50), abs=0.02)


def test_powerup_counts_from_the_end_of_a_long_ramp(tmp_path):
    print("powerup: 100 us ramp, output rising at 105 us")
    done = powerup_run(tmp_path / "long.dat", exponential(2e-6, start=105e-6), ramp=100e-6, stop=160e-6)
    assert figure(done) == pytest.approx(105.0 - 99.0 + 2.0 * math.log(50), abs=0.02)


def test_slower_powerup_is_longer_not_halved(tmp_path):
    print("powerup: tau 4 us settles twice as late after the ramp")
    fast = figure(powerup_run(tmp_path / "fast.dat", exponential(2e-6, start=19.8e-6)))
    slow = figure(powerup_run(tmp_path / "slow.dat", exponential(4e-6, start=19.8e-6)))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_output_settled_during_the_ramp_reads_zero(tmp_path):
    print("powerup: output settled before the supply ramp ends")
    done = powerup_run(tmp_path / "early.dat", exponential(1e-6, start=2e-6))
    assert figure(done) == 0.0


def test_supply_that_never_ramps_fails(tmp_path):
    print("powerup: a supply present from time 0 must fail")
    path = write_run(tmp_path / "flat.dat", exponential(2e-6), edge=lambda time: 1.5)
    done = measured(path, "--after", "supply")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_supply_that_ramps_down_fails(tmp_path):
    print("powerup: a supply falling to 0 V must fail")
    path = write_run(tmp_path / "down.dat", exponential(2e-6), edge=lambda time: max(1.5 - time / 20e-6, 0.0))
    assert measured(path, "--after", "supply").returncode != 0


def test_garbled_powerup_fails(tmp_path):
    print("powerup: a garbled row and a missing file must fail")
    path = write_run(tmp_path / "bad.dat", exponential(2e-6, start=25e-6), edge=supply_ramp(20e-6))
    path.write_text(path.read_text().replace("\n", "\n3.0e-5 1.2 3.0e-5\n", 1))
    done = measured(path, "--after", "supply")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
    assert measured(tmp_path / "absent.dat", "--after", "supply").returncode != 0


# Settling after a re-enable

def reenable(low=(40e-6, 43e-6), enable_at=2e-6):
    return lambda time: 1.8 if enable_at <= time < low[0] or time >= low[1] else 0.0


def restart(tau, drop=0.3, low=(40e-6, 43e-6), level=1.2):
    """Settled output, a sag while disabled, then a first-order return after the re-enable."""
    def shape(time):
        if time < low[0]:
            return level
        if time < low[1]:
            return level - drop * (time - low[0]) / (low[1] - low[0])
        return level - drop * math.exp(-(time - low[1]) / tau)
    return shape


def reenable_run(path, shape, edge=None):
    return measured(write_run(path, shape, stop=90e-6, edge=edge or reenable()), "--after", "reenable")


def test_reenable_known_answer(tmp_path):
    print("reenable: 300 mV sag, tau 2 us, from the re-enable at 43 us")
    done = reenable_run(tmp_path / "reenable.dat", restart(2e-6))
    assert done.returncode == 0
    # back within 2 % of 1.2 V after tau * ln(0.3 / 0.024)
    assert figure(done) == pytest.approx(2.0 * math.log(0.3 / 0.024), abs=0.02)


def test_slower_reenable_is_longer_not_halved(tmp_path):
    print("reenable: tau 4 us settles twice as late")
    fast = figure(reenable_run(tmp_path / "fast.dat", restart(2e-6)))
    slow = figure(reenable_run(tmp_path / "slow.dat", restart(4e-6)))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_reenable_counts_from_the_last_rise(tmp_path):
    print("reenable: low from 30 to 50 us, timed from 50 us")
    low = (30e-6, 50e-6)
    done = reenable_run(tmp_path / "late.dat", restart(2e-6, low=low), edge=reenable(low=low))
    assert figure(done) == pytest.approx(2.0 * math.log(0.3 / 0.024), abs=0.02)


def test_enable_without_a_disable_fails(tmp_path):
    print("reenable: a single rise of enable must fail")
    path = write_run(tmp_path / "once.dat", exponential(2e-6))
    done = measured(path, "--after", "reenable")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_enable_that_ends_low_fails(tmp_path):
    print("reenable: enable left low at the end must fail")
    edge = reenable(low=(40e-6, 1.0))
    assert reenable_run(tmp_path / "low.dat", restart(2e-6), edge=edge).returncode != 0


def test_garbled_reenable_fails(tmp_path):
    print("reenable: a garbled row and a missing file must fail")
    path = write_run(tmp_path / "bad.dat", restart(2e-6), stop=90e-6, edge=reenable())
    path.write_text(path.read_text() + "9.1e-5 1.2 9.1e-5 high\n")
    done = measured(path, "--after", "reenable")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
    assert measured(tmp_path / "absent.dat", "--after", "reenable").returncode != 0
