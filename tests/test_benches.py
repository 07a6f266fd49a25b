import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
# no ng_nomodcheck, so that a size the models refuse stops the run (signoff's own runs set ng_nomodcheck)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector"
                   r"|warning from checkvalid", re.IGNORECASE | re.MULTILINE)

CLAMP = ("conveyor_vmtj_500_min_mv", "conveyor_vmtj_500_max_mv", "conveyor_vmtj_1k_min_mv", "conveyor_vmtj_1k_max_mv")
STARTUP = ("startup_settle_us", "startup_vmtj_min_mv", "startup_vmtj_max_mv")
READ = ("vmtj_500_min_mv", "vmtj_500_max_mv", "vmtj_1k_min_mv", "vmtj_1k_max_mv", "mclk_rise_ns", "mclk_fall_ns",
        "tp_rise2fall_ns", "tp_fall2rise_ns", "power_mw", "mclk_edge_misses")
RUN_NS = 350.0
SUPPLY = ("edge_shift_ns", "mclk_edge_misses")
NEVER = 1e6


class DeckError(Exception):
    pass


def figures(text, names):
    """The value of each name from the lines 'name = number', each name printed exactly once."""
    found = {}
    for name in names:
        printed = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(printed) != 1:
            raise DeckError(f"{name} printed {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            raise DeckError(f"{name} = {printed[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} = {printed[0]!r} is not finite")
        found[name] = value
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


# decks

@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("bench")
    decks = {}
    for name in ("tb_conveyor", "tb_conveyor_startup", "tb_read", "tb_supply", "tb_noise"):
        done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                               "-o", str(folder), str(ROOT / "xschem" / f"{name}.sch")],
                              capture_output=True, text=True, timeout=60)
        deck = folder / f"{name}.spice"
        assert done.returncode == 0 and deck.is_file(), done.stdout + done.stderr
        decks[name] = deck.read_text()
    return decks


def with_stand_in(deck, stand_in):
    """The bench with the stand-in in place of the schematic of the cell under test and its children."""
    body, count = re.subn(r"(?ms)^\.subckt (r2v\w*)\b.*?^\.ends\b[^\n]*$", "", deck.split("\n", 1)[1])
    assert count >= 1
    return f"* bench with {stand_in.name}\n.param vdd=3.3\n.include {stand_in}\n{body}"


def with_kit(deck):
    """The bench as signoff runs it at tt, on the schematic of the cell under test."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), library
    title, body = deck.split("\n", 1)
    return f"{title}\n.lib {library} tt\n.param vdd=3.3\n{body}"


def run(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def run_clean(deck, folder, names):
    text = run(deck, folder)
    assert not errors(text), errors(text)
    return figures(text, names)


# output parsing

def test_figures_reads_each_name():
    text = (CASES / "clamp_output.log").read_text()
    assert figures(text, CLAMP) == pytest.approx({
        "conveyor_vmtj_500_min_mv": 101.5599, "conveyor_vmtj_500_max_mv": 117.8577,
        "conveyor_vmtj_1k_min_mv": 91.29173, "conveyor_vmtj_1k_max_mv": 101.4936})


@pytest.mark.parametrize("case, message", [
    ("clamp_output_missing.log", "conveyor_vmtj_1k_min_mv printed 0 times"),
    ("clamp_output_empty.log", "conveyor_vmtj_1k_min_mv = '' is not a number"),
    ("clamp_output_garbled.log", "conveyor_vmtj_500_max_mv = '1.178577e+0x' is not a number"),
    ("clamp_output_nan.log", "conveyor_vmtj_1k_max_mv = 'nan' is not finite"),
    ("clamp_output_twice.log", "conveyor_vmtj_500_min_mv printed 2 times"),
])
def test_figures_rejects_bad_output(case, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        figures((CASES / case).read_text(), CLAMP)


def test_errors_are_found():
    text = "Error: no such vector vmtj_1k_1_min\nconveyor_vmtj_1k_min_mv = 1.0e+02\n"
    assert errors(text) == ["Error: no such vector vmtj_1k_1_min"]
    assert errors("conveyor_vmtj_1k_min_mv = 1.0e+02\n") == []


# clamp bench

def test_clamp_states_by_hand(benches, tmp_path):
    # 0.2 mA into 500 ohm, 1 kohm, and 750 ohm at the midpoint of the edge that closes each window
    found = run_clean(with_stand_in(benches["tb_conveyor"], CASES / "conveyor_norton.spice"), tmp_path, CLAMP)
    assert found == pytest.approx({
        "conveyor_vmtj_500_min_mv": 100.0, "conveyor_vmtj_500_max_mv": 150.0,
        "conveyor_vmtj_1k_min_mv": 150.0, "conveyor_vmtj_1k_max_mv": 200.0}, abs=0.05)


def test_clamp_window_edges(benches, tmp_path):
    # seen: 100 mV at 60.2 ns, 65 mV at 149.8 ns (650 ohm), 250 mV at 210.2 ns, 255 mV at 299.8 ns (850 ohm)
    # unseen: 400 mV at 109.8 ns, 50 mV at 159.8 ns, 390 mV at 200.2 ns, 42.5 mV at 250.2 ns
    found = run_clean(with_stand_in(benches["tb_conveyor"], CASES / "conveyor_glitch.spice"), tmp_path, CLAMP)
    assert found == pytest.approx({
        "conveyor_vmtj_500_min_mv": 65.0, "conveyor_vmtj_500_max_mv": 250.0,
        "conveyor_vmtj_1k_min_mv": 100.0, "conveyor_vmtj_1k_max_mv": 255.0}, abs=0.05)


def test_clamp_window_opens_on_a_time_point(benches, tmp_path):
    found = run_clean(with_stand_in(benches["tb_conveyor"], CASES / "conveyor_window_start.spice"), tmp_path, CLAMP)
    assert found == pytest.approx({
        "conveyor_vmtj_500_min_mv": 100.0, "conveyor_vmtj_500_max_mv": 100.0,
        "conveyor_vmtj_1k_min_mv": 80.0, "conveyor_vmtj_1k_max_mv": 120.0}, abs=0.05)


def test_clamp_failed_run_prints_nothing(benches, tmp_path):
    text = run(with_stand_in(benches["tb_conveyor"], CASES / "conveyor_unsolvable.spice"), tmp_path)
    assert errors(text)
    for name in CLAMP:
        assert not re.search(rf"^{name} = ", text, re.MULTILINE)


def test_clamp_on_the_schematic(benches, tmp_path):
    found = run_clean(with_kit(benches["tb_conveyor"]), tmp_path, CLAMP)
    for value in found.values():
        assert 75 <= value <= 125


# start-up bench

def startup_limit():
    rows = tomllib.loads((ROOT / "signoff" / "r2v.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "conveyor_startup.startup_settle_us")


@pytest.mark.parametrize("stand_in, expected", [
    # 1 kohm enters the band at 0.5 us, leaves it upwards at 0.8 us and is back from 1.02 us,
    # 10 ns after the end of the fast VDD ramp with VBIAS present
    ("startup_rising.spice", {"startup_settle_us": 1.01, "startup_vmtj_min_mv": 100.0,
                              "startup_vmtj_max_mv": 109.0909}),
    # 500 ohm is above the band until 0.99 us
    ("startup_falling.spice", {"startup_settle_us": 0.98, "startup_vmtj_min_mv": 88.8889,
                               "startup_vmtj_max_mv": 100.0}),
    # 500 ohm is below the band until 0.99 us
    ("startup_just_below.spice", {"startup_settle_us": 0.98, "startup_vmtj_min_mv": 100.0,
                                  "startup_vmtj_max_mv": 109.0909}),
    # in the band before the later ramp ends, whether that is the VDD or the VBIAS ramp
    ("startup_tracking.spice", {"startup_settle_us": 0.0, "startup_vmtj_min_mv": 100.0,
                                "startup_vmtj_max_mv": 100.0}),
    # 1 kohm ends just above the band
    ("startup_stuck_high.spice", {"startup_settle_us": NEVER, "startup_vmtj_min_mv": 115.0417,
                                  "startup_vmtj_max_mv": 125.5}),
    # never starts
    ("startup_dead.spice", {"startup_settle_us": NEVER, "startup_vmtj_min_mv": 0.0,
                            "startup_vmtj_max_mv": 0.0}),
])
def test_startup_by_hand(benches, tmp_path, stand_in, expected):
    found = run_clean(with_stand_in(benches["tb_conveyor_startup"], CASES / stand_in), tmp_path, STARTUP)
    assert found == pytest.approx(expected, abs=1e-3)


def test_startup_limit_lies_between_the_stand_ins():
    assert 0.98 < startup_limit() < 1.01


def test_startup_failed_run_prints_nothing(benches, tmp_path):
    text = run(with_stand_in(benches["tb_conveyor_startup"], CASES / "conveyor_unsolvable.spice"), tmp_path)
    assert errors(text)
    for name in STARTUP:
        assert not re.search(rf"^{name} = \S", text, re.MULTILINE)


def test_startup_on_the_schematic(benches, tmp_path):
    found = run_clean(with_kit(benches["tb_conveyor_startup"]), tmp_path, STARTUP)
    assert 0 < found["startup_settle_us"] < startup_limit()
    assert 75 <= found["startup_vmtj_min_mv"] <= found["startup_vmtj_max_mv"] <= 125


# read bench

NOMINAL = {"vmtj_500_min_mv": 100.0, "vmtj_500_max_mv": 150.0, "vmtj_1k_min_mv": 150.0, "vmtj_1k_max_mv": 200.0,
           "mclk_rise_ns": 0.4, "mclk_fall_ns": 0.8, "tp_rise2fall_ns": 5.5, "tp_fall2rise_ns": 4.25,
           "power_mw": 2.4255, "mclk_edge_misses": 0}
WORST = {"vmtj_500_min_mv": 80.0, "vmtj_500_max_mv": 120.0, "vmtj_1k_min_mv": 90.0, "vmtj_1k_max_mv": 110.0,
         "mclk_rise_ns": 0.7, "mclk_fall_ns": 0.9, "tp_rise2fall_ns": 7.0, "tp_fall2rise_ns": 6.0,
         "power_mw": 2.4255, "mclk_edge_misses": 0}
PAST = {"vmtj_500_min_mv": 74.9, "vmtj_500_max_mv": 125.1, "vmtj_1k_min_mv": 74.9, "vmtj_1k_max_mv": 125.1,
        "mclk_rise_ns": 1.01, "mclk_fall_ns": 1.01, "tp_rise2fall_ns": 10.05, "tp_fall2rise_ns": 10.05,
        "power_mw": 2.51, "mclk_edge_misses": 0}
WITHIN = {"vmtj_500_min_mv": 75.1, "vmtj_500_max_mv": 124.9, "vmtj_1k_min_mv": 75.1, "vmtj_1k_max_mv": 124.9,
          "mclk_rise_ns": 0.99, "mclk_fall_ns": 0.99, "tp_rise2fall_ns": 9.95, "tp_fall2rise_ns": 9.95,
          "power_mw": 2.49, "mclk_edge_misses": 0}
STUCK = dict(NOMINAL, mclk_rise_ns=RUN_NS, mclk_fall_ns=RUN_NS, tp_rise2fall_ns=RUN_NS, tp_fall2rise_ns=RUN_NS,
             mclk_edge_misses=6)


@pytest.mark.parametrize("stand_in, expected", [
    ("read_nominal.spice", NOMINAL),
    ("read_worst_first.spice", WORST),
    ("read_worst_last.spice", WORST),
    ("read_past_limits.spice", PAST),
    ("read_within_limits.spice", WITHIN),
    # every toggle misses, every edge is the run length, and the clamp figures still print
    ("read_mclk_stuck.spice", STUCK),
    ("read_inverted.spice", STUCK),
    # the edges are measured from their first crossing; each glitch costs one miss
    ("read_glitch.spice", dict(NOMINAL, mclk_edge_misses=2)),
    ("read_window_start.spice", dict(NOMINAL, vmtj_500_min_mv=100.0, vmtj_500_max_mv=100.0,
                                     vmtj_1k_min_mv=80.0, vmtj_1k_max_mv=120.0)),
])
def test_read_by_hand(benches, tmp_path, stand_in, expected):
    found = run_clean(with_stand_in(benches["tb_read"], CASES / stand_in), tmp_path, READ)
    assert found == pytest.approx(expected, abs=2e-3)


def read_rows():
    config = tomllib.loads((ROOT / "signoff" / "r2v.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "r2v.limits.toml").read_text())
    return [row for row in config.get("spec", []) + limits["spec"] if row["figure"].startswith("read.")]


def test_read_limits_lie_between_the_stand_ins():
    rows = read_rows()
    assert {row["figure"] for row in rows} == {f"read.{name}" for name in READ}
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        if name == "mclk_edge_misses":
            assert row["max"] == 0
            continue
        if "max" in row:
            assert WITHIN[name] <= row["max"] < PAST[name], row["name"]
        else:
            assert PAST[name] < row["min"] <= WITHIN[name], row["name"]


def test_read_failed_run_prints_nothing(benches, tmp_path):
    text = run(with_stand_in(benches["tb_read"], CASES / "read_unsolvable.spice"), tmp_path)
    assert errors(text)
    for name in READ:
        assert not re.search(rf"^{name} = ", text, re.MULTILINE)


def test_read_on_the_schematic(benches, tmp_path):
    found = run_clean(with_kit(benches["tb_read"]), tmp_path, READ)
    assert found["mclk_edge_misses"] == 0
    for row in read_rows():
        value = found[row["figure"].split(".", 1)[1]]
        assert row.get("min", -math.inf) <= value <= row.get("max", math.inf), (row["name"], value)


# supply bench

@pytest.mark.parametrize("stand_in, expected", [
    # the rise moves most, first and second in the two orders
    ("supply_nominal.spice", {"edge_shift_ns": 0.7, "mclk_edge_misses": 0}),
    ("supply_swapped.spice", {"edge_shift_ns": 0.7, "mclk_edge_misses": 0}),
    # only the step down moves the edges, earlier
    ("supply_down_only.spice", {"edge_shift_ns": 0.5, "mclk_edge_misses": 0}),
    ("supply_past_limit.spice", {"edge_shift_ns": 1.01, "mclk_edge_misses": 0}),
    ("supply_within_limit.spice", {"edge_shift_ns": 0.99, "mclk_edge_misses": 0}),
    # three runs stepped up before 70 ns get an extra rise after their first toggle
    ("supply_glitch.spice", {"edge_shift_ns": 0.7, "mclk_edge_misses": 3}),
    # both windows of all 13 runs miss, and a missing edge counts as the run length
    ("supply_mclk_stuck.spice", {"edge_shift_ns": 130.0, "mclk_edge_misses": 26}),
])
def test_supply_by_hand(benches, tmp_path, stand_in, expected):
    found = run_clean(with_stand_in(benches["tb_supply"], CASES / stand_in), tmp_path, SUPPLY)
    assert found == pytest.approx(expected, abs=2e-3)


def test_supply_limit_lies_between_the_stand_ins():
    limits = tomllib.loads((ROOT / "signoff" / "r2v.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "r2v.toml").read_text())
    rows = {row["figure"]: row for row in limits["spec"] + config["spec"] if row["figure"].startswith("supply.")}
    assert set(rows) == {f"supply.{name}" for name in SUPPLY}
    assert 0.99 <= rows["supply.edge_shift_ns"]["max"] < 1.01
    assert rows["supply.mclk_edge_misses"]["max"] == 0


def test_supply_failed_run_prints_nothing(benches, tmp_path):
    text = run(with_stand_in(benches["tb_supply"], CASES / "supply_unsolvable.spice"), tmp_path)
    for name in SUPPLY:
        assert not re.search(rf"^{name} = ", text, re.MULTILINE)
    assert "only 0 of the 13 supply runs reached their end" in text


def crossings(times, values, levels):
    """Times where values pass levels, linearly interpolated, with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - levels[index - 1], values[index] - levels[index]
        if (before <= 0 < after) or (before > 0 >= after):
            moment = times[index - 1] - before * (times[index] - times[index - 1]) / (after - before)
            found.append((moment, 1 if after > 0 else -1))
    return found


def test_supply_shift_against_two_copies_in_one_deck(benches, tmp_path):
    # a second simulation of one case at ss_cold on the schematic: two copies of r2v, one of them on a supply
    # stepped down 2 ns after the R_mtj fall, their MCLK rises compared in python
    limits = tomllib.loads((ROOT / "signoff" / "r2v.limits.toml").read_text())
    corner = next(row for row in limits["corner"] if row["name"] == "ss_cold")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    bench = benches["tb_supply"]
    title, body = bench.split("\n", 1)
    header = f"{title}\n.lib {library} {corner['process']}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
    text = run(header + body, tmp_path / "bench")
    assert not errors(text), errors(text)
    shifts = [float(value) for size, start, value in
              re.findall(r"^step of (\S+) V at (\S+) s moves the MCLK edge by (\S+) s", text, re.MULTILINE)
              if float(size) < 0 and abs(float(start) - 102e-9) < 1e-12]
    assert len(shifts) == 1

    subcircuits = "\n".join(re.findall(r"(?ms)^\.subckt r2v\w*\b.*?^\.ends\b[^\n]*$", body))
    vdd = corner["vdd"]
    deck = "\n".join([
        "* two copies of r2v, one stepped", f".lib {library} {corner['process']}", f".temp {corner['temp']}",
        subcircuits, f"vsteady VDD 0 {vdd}", f"vstepped VDDS 0 pwl(0 {vdd} 102n {vdd} 102.5n {vdd - 0.1})",
        "vbias VBIAS 0 0.1", "vstate STATE 0 pwl(0 0 49.5n 0 50n 0.5 50.5n 1 99.5n 1 100n 0.5 100.5n 0)",
        "xsteady VDD 0 VBIAS MTJ ITH MCLK r2v", "xstepped VDDS 0 VBIAS MTJS ITHS MCLKS r2v",
        "bmtj MTJ 0 i = v(MTJ) / (500 + 500 * v(STATE))", "bmtjs MTJS 0 i = v(MTJS) / (500 + 500 * v(STATE))",
        "ith VDD ITH 75u", "iths VDDS ITHS 75u", "cload MCLK 0 600f", "cloads MCLKS 0 600f",
        ".option klu reltol=1e-4", ".control", "set wr_singlescale", "tran 0.2n 130n",
        "wrdata copies.txt v(mclk) v(vdd) v(mclks) v(vdds)", ".endc", ".end", ""])
    text = run(deck, tmp_path / "copies")
    assert not errors(text), errors(text)
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "copies" / "copies.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("t", "T"))]
    times = [row[0] for row in rows]
    steady = [edge for edge in crossings(times, [row[1] for row in rows], [row[2] / 2 for row in rows]) if edge[0] > 100e-9]
    stepped = [edge for edge in crossings(times, [row[3] for row in rows], [row[4] / 2 for row in rows]) if edge[0] > 100e-9]
    assert steady[0][1] == stepped[0][1] == 1
    assert shifts[0] == pytest.approx(stepped[0][0] - steady[0][0], abs=10e-12)


# noise bench

# the devices that carry N1's noise, and the first inverter of the buffer, with their polarity
HELD = {"x2.xm7": "pfet", "x2.xm8": "pfet", "x2.xm9": "nfet", "x2.xm10": "nfet", "x3.xm11": "pfet",
        "x3.xm12": "nfet"}


def hold_control():
    lines = [".control", "op"]
    for device, kind in HELD.items():
        name = f"@m.xr2v.{device}.msky130_fd_pr__{kind}_g5v0d10v5"
        lines.append(f"let margin = abs({name}[vds]) - abs({name}[vdsat])")
        lines.append(f"echo margin_{device.replace('.', '_')} = $&margin")
    lines += ["let n1 = v(xr2v.n1)", "echo hold_n1 = $&n1", "let n2 = v(xr2v.x3.n2)", "echo hold_n2 = $&n2",
              "let mclk = v(mclk)", "echo hold_mclk = $&mclk", ".endc"]
    return "\n".join(lines)


def test_noise_hold_point_has_m7_to_m10_saturated_and_the_first_inverter_switching(benches, tmp_path):
    deck = benches["tb_noise"]
    assert deck.count(".control") == 1
    deck = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", lambda _: hold_control(), deck)
    names = [f"margin_{device.replace('.', '_')}" for device in HELD] + ["hold_n1", "hold_n2", "hold_mclk"]
    found = run_clean(with_kit(deck), tmp_path, names)
    for device in HELD:
        assert found[f"margin_{device.replace('.', '_')}"] > 0.05, (device, found)
    # the hold loop puts MCLK at VDD / 2, so each inverter of the chain sits in its high-gain region
    assert found["hold_mclk"] == pytest.approx(1.65, abs=0.05)
    assert 0.5 < found["hold_n2"] < 2.8
    assert 0.5 < found["hold_n1"] < 2.8


# configuration

@pytest.mark.parametrize("bench, cell, names", [("conveyor", "r2v_conveyor", CLAMP),
                                                ("conveyor_startup", "r2v_conveyor", STARTUP),
                                                ("read", "r2v", READ), ("supply", "r2v", SUPPLY)])
def test_rows_name_printed_figures(bench, cell, names):
    config = tomllib.loads((ROOT / "signoff" / "r2v.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "r2v.limits.toml").read_text())
    assert {"name": bench, "deck": f"build/bench/tb_{bench}.spice", "cell": [cell]} in config["bench"]
    figures_used = {row["figure"] for row in config["spec"] + limits["spec"] if row["figure"].startswith(f"{bench}.")}
    assert figures_used == {f"{bench}.{name}" for name in names}
