#!/usr/bin/env python3
"""Output settling after an enable, load or supply edge"""

import argparse
import math
import os
import sys
from pathlib import Path

BAND = 0.02
SUPPLY_SHARE = 0.99


def read_columns(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 4 or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: expected time vout time edge signal, got {len(values)} values")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} rows, too few for a transient")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    return times, [row[1] for row in rows], [row[3] for row in rows]


def rising_crossings(times, values, level):
    """Interpolated times at which values rise through level."""
    crossings = []
    for index in range(1, len(times)):
        if values[index] >= level > values[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return crossings


def rising_edge(times, values):
    level = 0.5 * values[-1]
    if values[0] >= level or values[-1] <= 0:
        raise ValueError("enable never rises")
    crossings = rising_crossings(times, values, level)
    if not crossings:
        raise ValueError("enable never rises")
    return crossings[0]


def last_rising_edge(times, values):
    """Time of the last rise of enable, which must follow an earlier rise and fall."""
    if values[-1] <= 0:
        raise ValueError("enable ends low")
    crossings = rising_crossings(times, values, 0.5 * values[-1])
    if len(crossings) < 2:
        raise ValueError("enable never rises again after a disable")
    return crossings[-1]


def supply_ramp_end(times, supply):
    """First time the supply reaches 99 % of its final value."""
    level = SUPPLY_SHARE * supply[-1]
    if supply[-1] <= 0 or supply[0] >= level:
        raise ValueError("the supply never ramps")
    return rising_crossings(times, supply, level)[0]


def load_edge_end(times, load):
    """Time at which the load reaches its final value at the end of its last edge."""
    final = load[-1]
    swing = max(abs(value - final) for value in load)
    if swing == 0:
        raise ValueError("the load never steps")

    # find the last sample away from the final load
    tolerance = 1e-3 * swing
    last = max(index for index, value in enumerate(load) if abs(value - final) > tolerance)
    if last + 2 >= len(times):
        raise ValueError("the run ends at the load edge")
    return times[last + 1]


def settling_time(times, vout, start):
    """Seconds from start until vout stays within the band around its last sample."""
    final = vout[-1]
    limit = BAND * abs(final)
    if limit == 0:
        raise ValueError("the output ends at 0 V")

    # find the last sample outside the band
    last = max((index for index, value in enumerate(vout) if abs(value - final) > limit), default=None)
    if last is None or times[last] < start:
        return 0.0

    # interpolate the return into the band
    edge = final + limit if vout[last] > final else final - limit
    share = (vout[last] - edge) / (vout[last] - vout[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


EDGES = {
    "enable": (rising_edge, "startup.dat", "settle_us"),
    "load": (load_edge_end, "step.dat", "recovery_us"),
    "supply": (supply_ramp_end, "powerup.dat", "settle_us"),
    "reenable": (last_rising_edge, "reenable.dat", "settle_us"),
}


def main(argv):
    parser = argparse.ArgumentParser(description="Time for vout to stay within 2% of its last sample.")
    parser.add_argument("path", nargs="?", help="wrdata file of time, vout, time and the edge signal")
    parser.add_argument("--after", choices=sorted(EDGES), default="enable",
                        help="rising enable, the end of the last load edge, the end of the supply ramp, "
                             "or the last rising enable after a disable")
    args = parser.parse_args(argv[1:])
    find_edge, file_name, figure = EDGES[args.after]
    path = args.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), file_name)

    print(f"settle: reading {path}, timed from the {args.after} edge")
    try:
        times, vout, signal = read_columns(path)
        settle = settling_time(times, vout, find_edge(times, signal))
    except (OSError, ValueError) as error:
        print(f"settle: cannot measure: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
