#!/usr/bin/env python3
"""Hand figures of ota5 beside its simulations.

The follower's offset sigma over mismatch samples at tt is set against Pelgrom's law with the kit's matching
constants, the open-loop gain and unity-gain frequency at every corner against gm1 / (gds2 + gds4) and
gm1 / (2 pi C_out) from the operating point, and the offset of the extracted cell against the schematic's.

python3 study/ota5_hand.py [--samples 200] [--extracted build/extracted/ota5.spice] [--processes 2]
"""

import argparse
import math
import pathlib
import re
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402
from arete import kit, ota5_sizing  # noqa: E402

GROUP = "ota5_hand"
ROOT = HERE.parent
LIMITS = ROOT / "signoff" / "ota5.limits.toml"
BENCHES = ROOT / "build" / "bench"
LOAD_F = 1e-12
# the model check stays on in these runs
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

SIGMA_BOUND = 0.30
OPEN_LOOP_BOUND = 0.20
EXTRACTED_BOUND_MV = 0.2
INSTANCES = 20
SINGLE_SEEDS = range(1001, 1021)

CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL)
SUBCIRCUIT = re.compile(r"^\.subckt ota5\b.*?^\.ends\b[^\n]*$", re.MULTILINE | re.DOTALL)
DEVICE = re.compile(r"^X(M\d)\s.*?\bL=(\S+)\s+W=(\S+)\s+nf=(\d+)", re.MULTILINE)


def probe(device):
    kind = "pfet" if device in ("M3", "M4") else "nfet"
    return f"@m.xota5.x{device.lower()}.msky130_fd_pr__{kind}_g5v0d10v5"


def bench(name):
    path = BENCHES / f"{name}.spice"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make benches first")
    return path.read_text()


def sizes(deck):
    """W and L in um of M1 to M6 from the bench's copy of the schematic."""
    block = SUBCIRCUIT.search(deck)
    if not block:
        raise ngspice_jobs.DeckError("the bench holds no subcircuit ota5")
    found = {}
    for name, length, width, _ in DEVICE.findall(block.group(0)):
        if name in found:
            raise ngspice_jobs.DeckError(f"{name} appears twice in the subcircuit ota5")
        try:
            found[name] = (float(width), float(length))
        except ValueError:
            raise ngspice_jobs.DeckError(f"{name} has W = {width!r}, L = {length!r}") from None
    missing = sorted({"M1", "M2", "M3", "M4", "M5", "M6"} - set(found))
    if missing:
        raise ngspice_jobs.DeckError(f"the subcircuit ota5 has no {', '.join(missing)}")
    for name, _, _, fingers in DEVICE.findall(block.group(0)):
        found[name + "_nf"] = int(fingers)
    return found


def with_header(deck, library, section, temp, vdd, seed=None):
    title, body = deck.split("\n", 1)
    lines = [title, f".lib {library} {section}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n" + body


def with_control(deck, lines):
    if len(CONTROL.findall(deck)) != 1:
        raise ngspice_jobs.DeckError("the bench has no single .control block")
    return CONTROL.sub(lambda _: "\n".join([".control", *lines, ".endc"]), deck)


def with_cell(deck, netlist):
    if len(SUBCIRCUIT.findall(deck)) != 1:
        raise ngspice_jobs.DeckError("the bench has no single subcircuit ota5")
    return SUBCIRCUIT.sub(lambda _: f".include {netlist}", deck)


# hand figures

def pelgrom_sigma(devices, ratio, constants):
    """Offset sigma in V of the pair and the load, each a pair of devices of A_VT / sqrt(W L) apiece."""
    pair = constants["nfet"] * math.sqrt(2 / (devices["M1"][0] * devices["M1"][1]))
    load = constants["pfet"] * math.sqrt(2 / (devices["M3"][0] * devices["M3"][1]))
    return math.sqrt(pair ** 2 + (ratio * load) ** 2), pair, load


def open_loop(point):
    gain = point["gm1"] / (point["gds2"] + point["gds4"])
    capacitance = LOAD_F + point["cout2"] + point["cout4"]
    return 20 * math.log10(gain), point["gm1"] / (2 * math.pi * capacitance) / 1e6, capacitance


def sample_sigma(values):
    if len(values) < 2:
        raise ngspice_jobs.SimulationError(f"{len(values)} samples give no sigma")
    return statistics.stdev(values)


# runs

OPERATING_POINT = ["op", "let offset_mv = (v(out) - v(inp)) * 1000"]
for index in (1, 2, 3, 4):
    OPERATING_POINT += [f"let vth{index} = {probe(f'M{index}')}[vth]", f"let gm{index} = {probe(f'M{index}')}[gm]",
                        f"let gds{index} = {probe(f'M{index}')}[gds]",
                        f"let cout{index} = {probe(f'M{index}')}[cdd] + {probe(f'M{index}')}[capbd] + "
                        f"{probe(f'M{index}')}[cgdo]",
                        f"let cgg{index} = {probe(f'M{index}')}[cgg]"]
POINT_NAMES = ["offset_mv"] + [f"{name}{index}" for index in (1, 2, 3, 4) for name in ("vth", "gm", "gds", "cout", "cgg")]
OPERATING_POINT += [f"print {name}" for name in POINT_NAMES]


def run_samples(count, library, processes):
    deck = bench("tb_ota5_offset")
    decks = {f"sample_{seed}": with_control(with_header(deck, library, "tt_mm", 27, 3.3, seed), OPERATING_POINT)
             for seed in range(1, count + 1)}
    decks["nominal"] = with_control(with_header(deck, library, "tt", 27, 3.3), OPERATING_POINT)
    logs = ngspice_jobs.run_decks(decks, f"{GROUP}/samples", processes=processes, spiceinit=SPICEINIT)
    return {name: ngspice_jobs.values(text, POINT_NAMES, name) for name, text in logs.items()}


def single_devices_deck(devices, library, seed):
    """INSTANCES of M1's size and of M3's size, each as a diode at |V_GS| = 1.2 V, under mismatch."""
    lines = [f"* ota5 single devices, seed {seed}", f".lib {library} tt_mm", ".temp 27", f".option seed={seed}",
             "vdd vdd 0 3.3", "vn gn 0 1.2", "vp gp 0 2.1"]
    prints = []
    for index in range(INSTANCES):
        for name, kind, drain, supply in (("M1", "nfet", "gn", "0"), ("M3", "pfet", "gp", "vdd")):
            width, length = devices[name]
            instance = f"x{kind}{index}"
            lines.append(f"{instance} {drain} {drain} {supply} {supply} sky130_fd_pr__{kind}_g5v0d10v5 "
                         f"L={length:g} W={width:g} nf={devices.get(name + '_nf', 1)}")
            prints.append(f"let vth_{kind}{index} = @m.{instance}.msky130_fd_pr__{kind}_g5v0d10v5[vth]")
            prints.append(f"print vth_{kind}{index}")
    return "\n".join(lines + [".control", "op", *prints, ".endc", ".end", ""])


def run_single_devices(devices, library, processes):
    decks = {f"seed_{seed}": single_devices_deck(devices, library, seed) for seed in SINGLE_SEEDS}
    logs = ngspice_jobs.run_decks(decks, f"{GROUP}/single", processes=processes, spiceinit=SPICEINIT)
    names = [f"vth_{kind}{index}" for index in range(INSTANCES) for kind in ("nfet", "pfet")]
    found = {kind: [] for kind in ("nfet", "pfet")}
    for name, text in logs.items():
        values = ngspice_jobs.values(text, names, name)
        for kind in found:
            found[kind] += [values[f"vth_{kind}{index}"] for index in range(INSTANCES)]
    return {kind: sample_sigma(values) for kind, values in found.items()}


def run_corners(library, processes):
    deck = bench("tb_ota5_ac")
    control = CONTROL.search(deck).group(0).splitlines()[1:-1]
    decks = {corner.name: with_control(with_header(deck, library, corner.process, corner.temp, corner.vdd),
                                       OPERATING_POINT + control)
             for corner in kit.read_corners(LIMITS)}
    logs = ngspice_jobs.run_decks(decks, f"{GROUP}/corners", processes=processes, spiceinit=SPICEINIT)
    return {name: ngspice_jobs.values(text, POINT_NAMES + ["gain_db", "ugf_mhz"], name) for name, text in logs.items()}


def run_extracted(netlist, library, processes):
    deck = bench("tb_ota5_offset")
    decks = {}
    for corner in kit.read_corners(LIMITS):
        header = with_header(deck, library, corner.process, corner.temp, corner.vdd)
        decks[f"{corner.name}_schematic"] = header
        decks[f"{corner.name}_extracted"] = with_cell(header, pathlib.Path(netlist).resolve())
    logs = ngspice_jobs.run_decks(decks, f"{GROUP}/extracted", processes=processes, spiceinit=SPICEINIT)
    return {name: ngspice_jobs.values(text, ["offset_mv"], name)["offset_mv"] for name, text in logs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/ota5_hand.py")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--extracted", default="build/extracted/ota5.spice",
                        help="the extracted ota5 of signoff extract signoff/ota5.toml ota5")
    parser.add_argument("--processes", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("at least 2 samples are needed")

    library = ngspice_jobs.model_library()
    devices = sizes(bench("tb_ota5_offset"))
    constants = ota5_sizing.mismatch()
    lines = []
    outside = []

    # offset sigma against Pelgrom's law
    found = run_samples(arguments.samples, library, arguments.processes)
    nominal = found.pop("nominal")
    ratio = nominal["gm3"] / nominal["gm1"]
    hand, pair, load = pelgrom_sigma(devices, ratio, constants)
    ordered = [found[f"sample_{seed}"] for seed in range(1, arguments.samples + 1)]
    offsets = [sample["offset_mv"] for sample in ordered]
    simulated = sample_sigma(offsets) * 1e-3
    first = sample_sigma(offsets[:20]) * 1e-3 if len(offsets) >= 20 else None
    pair_vt = sample_sigma([sample["vth1"] - sample["vth2"] for sample in ordered])
    load_vt = sample_sigma([sample["vth3"] - sample["vth4"] for sample in ordered])
    lines += [
        f"matching constants of the kit: A_VT {constants['nfet'] * 1e3:g} mV um (nfet), "
        f"{constants['pfet'] * 1e3:g} mV um (pfet) for one device",
        f"M1, M2 {devices['M1'][0]:g} / {devices['M1'][1]:g} um; M3, M4 {devices['M3'][0]:g} / {devices['M3'][1]:g} um; "
        f"gm3 / gm1 = {ratio:.4f} at tt",
        f"sigma of V_T1 - V_T2: hand {pair * 1e3:.4f} mV, {arguments.samples} samples {pair_vt * 1e3:.4f} mV",
        f"sigma of V_T3 - V_T4: hand {load * 1e3:.4f} mV, {arguments.samples} samples {load_vt * 1e3:.4f} mV",
        f"offset sigma: hand sqrt({pair * 1e3:.4f}^2 + ({ratio:.4f} * {load * 1e3:.4f})^2) = {hand * 1e3:.4f} mV, "
        f"{arguments.samples} samples {simulated * 1e3:.4f} mV ({(simulated / hand - 1) * 100:+.1f} %)"
        + (f", seeds 1 to 20 {first * 1e3:.4f} mV" if first else ""),
    ]
    if abs(simulated / hand - 1) > SIGMA_BOUND:
        outside.append("offset sigma")

    # single devices of the pair's and the load's size
    single = run_single_devices(devices, library, arguments.processes)
    for kind, name in (("nfet", "M1"), ("pfet", "M3")):
        expected = constants[kind] / math.sqrt(devices[name][0] * devices[name][1])
        lines.append(f"sigma of V_T of one {kind} of {name}'s size: A_VT / sqrt(W L) = {expected * 1e3:.4f} mV, "
                     f"{INSTANCES * len(SINGLE_SEEDS)} devices {single[kind] * 1e3:.4f} mV "
                     f"({(single[kind] / expected - 1) * 100:+.1f} %)")

    # gain and unity-gain frequency against the operating point
    lines.append(f"{'corner':8} {'gm1 uS':>7} {'gds2 nS':>8} {'gds4 nS':>8} {'C_out pF':>9} {'gain dB':>8} "
                 f"{'hand dB':>8} {'ratio':>6} {'UGF MHz':>8} {'hand MHz':>9} {'ratio':>6} {'mirror pole MHz':>16}")
    corners = run_corners(library, arguments.processes)
    for name, point in corners.items():
        gain_db, ugf_mhz, capacitance = open_loop(point)
        gain_ratio = 10 ** ((point["gain_db"] - gain_db) / 20)
        ugf_ratio = point["ugf_mhz"] / ugf_mhz
        pole = point["gm3"] / (2 * math.pi * (point["cgg3"] + point["cgg4"])) / 1e6
        lines.append(f"{name:8} {point['gm1'] * 1e6:7.2f} {point['gds2'] * 1e9:8.2f} {point['gds4'] * 1e9:8.2f} "
                     f"{capacitance * 1e12:9.4f} {point['gain_db']:8.2f} {gain_db:8.2f} {gain_ratio:6.3f} "
                     f"{point['ugf_mhz']:8.2f} {ugf_mhz:9.2f} {ugf_ratio:6.3f} {pole:16.1f}")
        if abs(gain_ratio - 1) > OPEN_LOOP_BOUND:
            outside.append(f"gain at {name}")
        if abs(ugf_ratio - 1) > OPEN_LOOP_BOUND:
            outside.append(f"unity-gain frequency at {name}")
    lines.append("ratio: simulated over hand, the gain as a ratio of magnitudes; mirror pole: gm3 / (2 pi (cgg3 + cgg4))")

    # extracted cell against the schematic
    netlist = pathlib.Path(arguments.extracted)
    if netlist.is_file():
        offsets = run_extracted(netlist, library, arguments.processes)
        lines.append(f"{'corner':8} {'schematic mV':>13} {'extracted mV':>13} {'difference mV':>14}")
        for corner in kit.read_corners(LIMITS):
            schematic, extracted = offsets[f"{corner.name}_schematic"], offsets[f"{corner.name}_extracted"]
            lines.append(f"{corner.name:8} {schematic:13.4f} {extracted:13.4f} {extracted - schematic:+14.4f}")
        if abs(offsets["tt_extracted"] - offsets["tt_schematic"]) > EXTRACTED_BOUND_MV:
            outside.append("extracted offset at tt")
    else:
        lines.append(f"no extracted ota5 at {netlist}: run signoff extract signoff/ota5.toml ota5 for that comparison")
        outside.append("extracted offset (not run)")

    lines.append("outside their bounds: " + (", ".join(outside) if outside else "none"))
    ngspice_jobs.write_report(GROUP, lines)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
