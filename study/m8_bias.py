#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402

BENCHES = ngspice_jobs.REPOSITORY / "build" / "bench"
GROUP = "m8_bias"
STEP = 0.1
SEEDS = range(1, 21)
READ = ("vmtj_500_min_mv", "vmtj_500_max_mv", "vmtj_1k_min_mv", "vmtj_1k_max_mv", "tp_rise2fall_ns",
        "tp_fall2rise_ns", "mclk_rise_ns", "mclk_fall_ns", "power_mw", "mclk_edge_misses")
CONVEYOR = ("conveyor_vmtj_500_min_mv", "conveyor_vmtj_500_max_mv", "conveyor_vmtj_1k_min_mv",
            "conveyor_vmtj_1k_max_mv")

# wire of the extracted r2v at tt, as allowances on the schematic
ALLOWANCES = ("cn1 N1 VSS 28f", "cn1pcasc N1 PCASC 2.1f", "cpcasc PCASC VSS 120f")

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
OWN_BIAS = (f"XM30 PCASC8 PCASC8 VDD VDD {PFET} L=1 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78",
            f"XM31 PCASC8 NCASC VSS VSS {NFET} L=5 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16")
CAPACITOR = f"XM32 VDD PCASC8 VDD VDD {PFET} L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16"
DECOUPLING = f"XM30 VDD PCASC VDD VDD {PFET} L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74"


def with_ncasc_port(deck):
    """NCASC of the conveyor brought out as a port of the conveyor and the comparator."""
    deck = deck.replace(".subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC\n",
                        ".subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC NCASC\n")
    deck = deck.replace(".subckt r2v_comparator VDD VSS PGATE PCASC ITH N1\n",
                        ".subckt r2v_comparator VDD VSS PGATE PCASC ITH N1 NCASC\n")
    deck = deck.replace("x1 VDD VSS VBIAS MTJ PGATE PCASC r2v_conveyor\n",
                        "x1 VDD VSS VBIAS MTJ PGATE PCASC NCASC r2v_conveyor\n")
    return deck.replace("x2 VDD VSS PGATE PCASC ITH N1 r2v_comparator\n",
                        "x2 VDD VSS PGATE PCASC ITH N1 NCASC r2v_comparator\n")


def in_subcircuit(deck, name, lines):
    start = deck.index(f".subckt {name} ")
    end = deck.index("\n.ends", start)
    return deck[:end] + "\n" + "\n".join(lines) + deck[end:]


def own_bias(deck, capacitor=False):
    deck = with_ncasc_port(deck)
    deck, count = re.subn(r"^(XM8 N1) PCASC (P7 P7 )", r"\1 PCASC8 \2", deck, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("the read bench has no single XM8 line")
    return in_subcircuit(deck, "r2v_comparator", OWN_BIAS + ((CAPACITOR,) if capacitor else ()))


def stiff_pcasc(deck, factor=4):
    """M17 and M18 factor times wider, so that PCASC has about 1 / factor of its impedance."""
    deck, first = re.subn(r"^(XM17 PCASC PCASC VDD VDD \S+ L=1) W=1.6 nf=1", rf"\1 W={1.6 * factor:g} nf={factor}",
                          deck, flags=re.MULTILINE)
    deck, second = re.subn(r"^(XM18 PCASC NCASC VSS VSS \S+ L=5) W=3 nf=2", rf"\1 W={3 * factor:g} nf={2 * factor}",
                           deck, flags=re.MULTILINE)
    if (first, second) != (1, 1):
        raise SystemExit("the read bench has no single XM17 or XM18 line")
    return deck


VARIANTS = {
    "as built": lambda deck: deck,
    "M8 on a bias of its own": own_bias,
    "M8 on a bias of its own, with 40 um2 of PMOS gate on it": lambda deck: own_bias(deck, capacitor=True),
    "PCASC four times stiffer": stiff_pcasc,
    "PCASC twice as stiff": lambda deck: stiff_pcasc(deck, 2),
    "PCASC held by 100 fF of PMOS gate to VDD": lambda deck: in_subcircuit(deck, "r2v_conveyor", (DECOUPLING,)),
}


def bench(name):
    path = BENCHES / f"{name}.spice"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make benches first")
    return path.read_text()


def deck(text, process, temperature, vdd, allowances=False, seed=None):
    if allowances:
        text = in_subcircuit(text, "r2v", ALLOWANCES)
    title, body = text.split("\n", 1)
    lines = [f"{title} (study {GROUP})", f".lib {ngspice_jobs.model_library()} {process}",
             f".temp {temperature}", f".param vdd={vdd:g}", body]
    if seed is not None:
        lines.insert(1, f".option seed={seed}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/m8_bias.py")
    parser.parse_args(argv)
    read, conveyor = bench("tb_read"), bench("tb_conveyor")
    decks, cases = {}, []
    for corner, process, vdd, temperature in ngspice_jobs.corners():
        for supply in (vdd - STEP, vdd, vdd + STEP):
            key = f"{corner}_{supply:.1f}"
            decks[f"conveyor_{key}"] = deck(conveyor, process, temperature, supply)
            for number, (variant, change) in enumerate(VARIANTS.items()):
                decks[f"v{number}_{key}"] = deck(change(read), process, temperature, supply, allowances=True)
            cases.append((corner, supply, key))
    tt = next(corner for corner in ngspice_jobs.corners() if corner[0] == "tt")
    for seed in SEEDS:
        decks[f"conveyor_seed{seed}"] = deck(conveyor, "tt_mm", tt[3], tt[2], seed=seed)
        for number, change in enumerate(VARIANTS.values()):
            decks[f"v{number}_seed{seed}"] = deck(change(read), "tt_mm", tt[3], tt[2], allowances=True, seed=seed)
    logs = ngspice_jobs.run_decks(decks, GROUP)

    report = []
    for number, variant in enumerate(VARIANTS):
        rows = []
        for corner, supply, key in cases:
            found = ngspice_jobs.values(logs[f"v{number}_{key}"], READ, key)
            alone = ngspice_jobs.values(logs[f"conveyor_{key}"], CONVEYOR, key)
            found["clamp_gap_mv"] = max(abs(found[name] - alone[f"conveyor_{name}"]) for name in READ[:4])
            rows.append((corner, supply, found))
        worst = lambda name, pick: pick(rows, key=lambda row: row[2][name])
        lines = [f"{variant}:"]
        for name, pick in (("vmtj_1k_min_mv", min), ("vmtj_500_min_mv", min), ("vmtj_500_max_mv", max),
                           ("vmtj_1k_max_mv", max), ("clamp_gap_mv", max), ("tp_rise2fall_ns", max),
                           ("tp_fall2rise_ns", max), ("power_mw", max), ("mclk_edge_misses", max)):
            corner, supply, found = worst(name, pick)
            lines.append(f"  {name} = {found[name]:.3f} at {corner} {supply:.1f} V")
        samples = [ngspice_jobs.values(logs[f"v{number}_seed{seed}"], READ, f"seed {seed}") for seed in SEEDS]
        alone = [ngspice_jobs.values(logs[f"conveyor_seed{seed}"], CONVEYOR, f"seed {seed}") for seed in SEEDS]
        for name, pick in (("vmtj_1k_min_mv", min), ("vmtj_500_min_mv", min), ("vmtj_500_max_mv", max),
                           ("vmtj_1k_max_mv", max)):
            whole = pick(sample[name] for sample in samples)
            own = pick(sample[f"conveyor_{name}"] for sample in alone)
            lines.append(f"  {name} over {len(SEEDS)} samples at tt = {whole:.3f}, conveyor alone {own:.3f}")
        for name in ("tp_rise2fall_ns", "tp_fall2rise_ns"):
            lines.append(f"  {name} over {len(SEEDS)} samples at tt = {max(sample[name] for sample in samples):.3f}")
        report.append("\n".join(lines))
    ngspice_jobs.write_report(GROUP, report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
