#!/usr/bin/env python3
"""Read delays after the 1 kohm state has been held for good (Design review, U2).

The read bench starts from the operating point in the 500 ohm state, so its first R_mtj rise follows a
state held for good, but no toggle of it follows a long 1 kohm state. This study takes signoff's read
decks on the extracted r2v, turns the R_mtj pattern over (STATE becomes 1 - STATE, so the operating
point is in the 1 kohm state and the first toggle is an R_mtj fall), and prints the delay from every
toggle to the MCLK crossing of VDD/2 that follows it. The first R_mtj fall to MCLK rise is then compared
with the two later ones, which follow 50 ns of 1 kohm.

python3 study/long_hold.py [--runs build/signoff/r2v/spec/read] [--corners tt ss_hot ff_hot_sample_14 ...]
"""

import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402

GROUP = "long_hold"
CORNERS = ("tt", "ss_hot", "ff_hot")
PERIOD = 50e-9
TOGGLES = 6
RUN = "350n"
STATE_LINE = re.compile(r"^Vstate STATE GND pwl\(([^)]*)\)\s*$", re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL)


def turned_over(deck):
    """The deck with every STATE value v replaced by 1 - v, so that the run starts in the 1 kohm state."""
    found = STATE_LINE.findall(deck)
    if len(found) != 1:
        raise ngspice_jobs.SimulationError("the read deck has no single 'Vstate STATE GND pwl(...)' line")
    words = found[0].split()
    if not words or len(words) % 2:
        raise ngspice_jobs.SimulationError(f"the STATE PWL has an odd number of values: {found[0]!r}")
    points = []
    for time_point, value in zip(words[0::2], words[1::2]):
        try:
            level = float(value)
        except ValueError:
            raise ngspice_jobs.SimulationError(f"the STATE PWL has a value {value!r} that is not a number") from None
        points.append(f"{time_point} {1 - level:g}")
    return STATE_LINE.sub(lambda _: f"Vstate STATE GND pwl({' '.join(points)})", deck, count=1)


def control(vdd):
    """An ngspice control block that prints the time of each of the first TOGGLES crossings of VDD/2 by MCLK."""
    lines = [".control", f"tran 0.2n {RUN}"]
    lines += [f"meas tran cross_{k} when v(mclk)={vdd / 2:g} cross={k}" for k in range(1, TOGGLES + 1)]
    lines += [f"print cross_{k}" for k in range(1, TOGGLES + 1)]
    lines += [".endc"]
    return "\n".join(lines)


def with_control(deck, vdd):
    if len(CONTROL.findall(deck)) != 1:
        raise ngspice_jobs.SimulationError("the read deck has no single .control block")
    return CONTROL.sub(lambda _: control(vdd), deck, count=1)


def delays(crossings, period=PERIOD):
    """Delay of crossing k after toggle k (at k * period); each crossing must lie inside its own period."""
    if len(crossings) != TOGGLES:
        raise ngspice_jobs.SimulationError(f"{len(crossings)} MCLK crossings for {TOGGLES} toggles")
    result = []
    for k, when in enumerate(crossings, 1):
        start = k * period
        if not start <= when < start + period:
            raise ngspice_jobs.SimulationError(
                f"MCLK crossing {k} at {when * 1e9:.2f} ns lies outside the period of toggle {k} "
                f"({start * 1e9:.0f} to {(start + period) * 1e9:.0f} ns)")
        result.append(when - start)
    return result


def report(corner, found):
    """Delays in ns: toggles 1, 3, 5 are R_mtj falls (MCLK rises), 2, 4, 6 R_mtj rises (MCLK falls)."""
    late = found[0::2]
    early = found[1::2]
    fall2rise = " ".join(f"{value * 1e9:.3f}" for value in late)
    rise2fall = " ".join(f"{value * 1e9:.3f}" for value in early)
    first = late[0] - max(late[1:])
    return (f"{corner}: R_mtj fall to MCLK rise {fall2rise} ns (the first after the 1 kohm state held for good, "
            f"{first * 1e9:+.3f} ns against the later ones); R_mtj rise to MCLK fall {rise2fall} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/long_hold.py")
    parser.add_argument("--runs", default="build/signoff/r2v/spec/read",
                        help="folder of signoff's read runs, one folder per corner with run.sp and cells.spice")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="run folders: a corner, or CORNER_sample_N for a mismatch sample of signoff's runs")
    arguments = parser.parse_args(argv)
    runs = pathlib.Path(arguments.runs)
    supplies = {name: vdd for name, _, vdd, _ in ngspice_jobs.corners()}
    decks = {}
    for corner in arguments.corners:
        if corner.split("_sample_")[0] not in supplies:
            raise SystemExit(f"{corner} names no corner of the specification")
        deck = ngspice_jobs.signoff_deck(runs, corner)
        decks[corner] = with_control(turned_over(deck), supplies[corner.split("_sample_")[0]])
    logs = ngspice_jobs.run_decks(decks, GROUP)
    names = [f"cross_{k}" for k in range(1, TOGGLES + 1)]
    lines = []
    for corner in arguments.corners:
        found = ngspice_jobs.values(logs[corner], names, corner)
        lines.append(report(corner, delays([found[name] for name in names])))
    ngspice_jobs.write_report(GROUP, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
