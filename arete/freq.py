"""3 dB frequency of the N1 swing from the points that the freq bench prints.

python3 -m arete.freq [LOG] [--vdd V]

LOG defaults to $SIGNOFF_DIR/run.log and V to $SIGNOFF_VDD, as signoff's post step sets them.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

FIRST_RATE_MHZ = 10.0
DROP_DB = 20 * math.log10(math.sqrt(2))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^freq_point = (\d+) rate_mhz = ({NUMBER}) swing_mv = ({NUMBER})\s*$")
COUNT = re.compile(r"^freq_points = (\d+)\s*$")


class FreqError(ValueError):
    pass


def points(text):
    """(rate in MHz, N1 swing in mV) of every point, in the order printed; every point line must parse."""
    found, count = {}, None
    for line in text.splitlines():
        if line.startswith("freq_point ="):
            match = POINT.match(line)
            if not match:
                raise FreqError(f"cannot read the point line {line!r}")
            index = int(match.group(1))
            if index in found:
                raise FreqError(f"point {index} is printed twice")
            found[index] = (float(match.group(2)), float(match.group(3)))
        elif line.startswith("freq_points ="):
            match = COUNT.match(line)
            if not match or count is not None:
                raise FreqError(f"cannot read the count line {line!r}")
            count = int(match.group(1))
    if count is None:
        raise FreqError("the log has no freq_points line, so the bench did not finish")
    if sorted(found) != list(range(count)):
        raise FreqError(f"the bench counts {count} points and printed {sorted(found)}")
    for index, (rate, swing) in found.items():
        if not (math.isfinite(rate) and rate > 0):
            raise FreqError(f"point {index}: rate {rate} MHz")
        if not (math.isfinite(swing) and swing > 0):
            raise FreqError(f"point {index} at {rate:g} MHz: no swing ({swing} mV), the transient did not finish")
    return [found[index] for index in range(count)]


def f3db(found, vdd):
    """The first rate above 10 MHz where the swing falls 3 dB below its 10 MHz value, interpolated on a log
    scale of rate, in dB of swing, between the two points that bracket it."""
    if not found or not math.isclose(found[0][0], FIRST_RATE_MHZ, rel_tol=1e-6):
        raise FreqError(f"the first point must be {FIRST_RATE_MHZ:g} MHz")
    reference = found[0][1]
    if reference < vdd / 2 * 1000:
        raise FreqError(f"the 10 MHz N1 swing is {reference:.1f} mV, under half of VDD ({vdd / 2 * 1000:.0f} mV)")
    ordered = sorted(found)
    rates = [rate for rate, _ in ordered]
    if len(set(rates)) != len(rates):
        raise FreqError("a rate is run twice")
    target = 20 * math.log10(reference) - DROP_DB
    for (rate_low, swing_low), (rate_high, swing_high) in zip(ordered, ordered[1:]):
        low, high = 20 * math.log10(swing_low), 20 * math.log10(swing_high)
        if high < target <= low:
            share = (low - target) / (low - high)
            return math.exp(math.log(rate_low) + share * (math.log(rate_high) - math.log(rate_low)))
    raise FreqError(f"the swing stays above {reference / math.sqrt(2):.1f} mV up to {rates[-1]:g} MHz, "
                    "so the list holds no crossing")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arete.freq")
    parser.add_argument("log", nargs="?")
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    log = arguments.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if "SIGNOFF_DIR" in os.environ else None)
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if log is None:
            raise FreqError("no log given and no SIGNOFF_DIR")
        if not math.isfinite(vdd) or vdd <= 0:
            raise FreqError("no supply given (--vdd or SIGNOFF_VDD)")
        text = Path(log).read_text(errors="replace")
        found = points(text)
        value = f3db(found, vdd)
    except (FreqError, OSError) as error:
        print(f"freq: {error}", file=sys.stderr)
        return 1
    for rate, swing in sorted(found):
        print(f"* {rate:9.3f} MHz  N1 swing {swing:8.1f} mV")
    print(f"f3db_mhz = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
