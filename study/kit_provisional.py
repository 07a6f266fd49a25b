#!/usr/bin/env python3
import argparse
import math
import sys

import ngspice_jobs

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

SWEEP_WIDTH = 10.0
SWEEP_FINGERS = 2
SWEEP_STEP = 0.005
SWEEP_TOP = 3.6


def sweep_deck(device, length, process, temperature):
    polarity = -1 if device == "pfet" else 1
    return f"""* square-law sweep, {device} L={length} at {process} {temperature} C
.lib {ngspice_jobs.model_library()} {process}
.temp {temperature}
vdrain drain 0 0
xdut drain drain 0 0 {DEVICES[device]} L={length} W={SWEEP_WIDTH} nf={SWEEP_FINGERS}
.control
dc vdrain 0 {polarity * SWEEP_TOP} {polarity * SWEEP_STEP}
wrdata sweep.txt abs(i(vdrain))
.endc
.end
"""


def extract(rows, aspect):
    """K and V_T from the steepest slope of sqrt(I_D) against |V_GS|, drain tied to gate."""
    gate = [abs(row[0]) for row in rows]
    root = [math.sqrt(max(row[1], 0.0)) for row in rows]
    best = None
    for index in range(1, len(rows) - 1):
        slope = (root[index + 1] - root[index - 1]) / (gate[index + 1] - gate[index - 1])
        if best is None or slope > best[0]:
            best = (slope, index)
    if best is None or best[0] <= 0:
        raise ngspice_jobs.SimulationError("no rising sqrt(I_D) in the sweep")
    slope, index = best
    threshold = gate[index] - root[index] / slope
    return 2 * slope * slope / aspect, threshold


def kit_table(lengths, corner_names=None):
    """{(corner, device, L): (K in A/V^2, |V_T| in V)} for the given device lengths."""
    decks = {}
    for name, process, _, temperature in ngspice_jobs.corners():
        if corner_names and name not in corner_names:
            continue
        for device, length in lengths:
            decks[f"{name}_{device}_l{length:g}"] = sweep_deck(device, length, process, temperature)
    ngspice_jobs.run_decks(decks, "kit")
    table = {}
    for key in decks:
        name, device, length = key.rsplit("_", 2)
        length = float(length[1:])
        rows = ngspice_jobs.table_file(ngspice_jobs.BUILD / "kit" / key / "sweep.txt", 2)
        table[(name, device, length)] = extract(rows, SWEEP_WIDTH / length)
    return table


def headroom(vdd, threshold_n, threshold_p, vbias):
    return vdd - threshold_p - max(threshold_p, threshold_n) - vbias


def minimum_aspect(k_value, vdd, threshold_n, threshold_p, vbias, resistance):
    """Equations (1) and (2) of the reference paper."""
    room = headroom(vdd, threshold_n, threshold_p, vbias)
    if room <= 0:
        raise ValueError(f"no headroom at VDD = {vdd} V")
    return 18 * vbias / (k_value * resistance) / room ** 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nmos-length", type=float, default=1.0)
    parser.add_argument("--pmos-length", type=float, default=0.5)
    arguments = parser.parse_args()

    lengths = [("nfet", arguments.nmos_length), ("pfet", arguments.pmos_length)]
    table = kit_table(lengths)
    print(f"{'corner':8} {'K_N uA/V2':>10} {'V_TN V':>7} {'K_P uA/V2':>10} {'V_TP V':>7}")
    for name, *_ in ngspice_jobs.corners():
        k_n, v_n = table[(name, "nfet", arguments.nmos_length)]
        k_p, v_p = table[(name, "pfet", arguments.pmos_length)]
        print(f"{name:8} {k_n * 1e6:10.1f} {v_n:7.3f} {k_p * 1e6:10.1f} {-v_p:7.3f}")


if __name__ == "__main__":
    sys.exit(main())
