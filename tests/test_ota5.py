import cmath
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from arete import kit, ota5_sizing
from test_benches import DeckError, errors, figures, run, with_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OFFSET = ("offset_mv", "supply_current_ua")
AC = ("gain_db", "ugf_mhz")
INPUT_V = 2.0
FOLLOWER_GAIN = 1e6


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "ota5.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "ota5.limits.toml").read_text())
    return config.get("spec", []) + limits["spec"]


def failing_rows(found, bench):
    """Rows of the bench that the figures miss, a figure that was not printed counting as a miss."""
    failing = []
    for row in spec_rows():
        if not row["figure"].startswith(f"{bench}."):
            continue
        value = found.get(row["figure"].split(".", 1)[1])
        if value is None or not row.get("min", -math.inf) <= value <= row.get("max", math.inf):
            failing.append(row["name"])
    return failing


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("ota5_bench")
    decks = {}
    for name in ("tb_ota5_offset", "tb_ota5_ac"):
        done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                               "-o", str(folder), str(ROOT / "xschem" / f"{name}.sch")],
                              capture_output=True, text=True, timeout=60)
        deck = folder / f"{name}.spice"
        assert done.returncode == 0 and deck.is_file(), done.stdout + done.stderr
        decks[name] = deck.read_text()
    return decks


def with_stand_in(deck, stand_in):
    body, count = re.subn(r"(?ms)^\.subckt ota5\b.*?^\.ends\b[^\n]*$", "", deck.split("\n", 1)[1])
    assert count == 1
    return f"* bench with {stand_in.name}\n.param vdd=3.3\n.include {stand_in}\n{body}"


def printed(text, names):
    return {name: float(value) for name in names
            for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)}


# follower

def follower_offset_mv(offset_mv):
    # OUT = A (INP + V_os - OUT), so OUT - INP = (A V_os - INP) / (1 + A)
    return (FOLLOWER_GAIN * offset_mv * 1e-3 - INPUT_V) / (1 + FOLLOWER_GAIN) * 1e3


@pytest.mark.parametrize("stand_in, offset_mv, supply_ua, failing", [
    ("ota5_offset_nominal.spice", 1.0, 40.0, []),
    ("ota5_offset_past_high.spice", 3.01, 50.01, ["offset", "supply_current"]),
    ("ota5_offset_past_low.spice", -3.01, 50.01, ["offset", "supply_current"]),
    ("ota5_offset_within_high.spice", 2.99, 49.99, []),
    ("ota5_offset_within_low.spice", -2.99, 49.99, []),
])
def test_offset_by_hand(benches, tmp_path, stand_in, offset_mv, supply_ua, failing):
    text = run(with_stand_in(benches["tb_ota5_offset"], CASES / stand_in), tmp_path)
    assert not errors(text), errors(text)
    found = figures(text, OFFSET)
    assert found["offset_mv"] == pytest.approx(follower_offset_mv(offset_mv), abs=1e-5)
    assert found["supply_current_ua"] == pytest.approx(supply_ua, abs=1e-4)
    # offset_sigma has no bound on a single run's figure, only on the spread of samples
    assert [row for row in failing_rows(found, "offset") if row != "offset_sigma"] == failing


def test_offset_failed_run_prints_nothing(benches, tmp_path):
    text = run(with_stand_in(benches["tb_ota5_offset"], CASES / "ota5_unsolvable.spice"), tmp_path)
    assert errors(text)
    assert printed(text, OFFSET) == {}
    assert failing_rows({}, "offset") == ["offset", "offset_sigma", "supply_current"]


# open loop

def single_pole(stand_in):
    """Gain and unity-gain frequency of a stand-in of gm into R and the bench's 1 pF, from its own lines."""
    text = (CASES / stand_in).read_text()
    gm = float(re.search(r"^gout VSS OUT INP INN (\S+)$", text, re.MULTILINE).group(1))
    resistance = float(re.search(r"^rout OUT VSS (\S+)$", text, re.MULTILINE).group(1))
    gain = gm * resistance
    corner = 1 / (2 * math.pi * resistance * 1e-12)
    return 20 * math.log10(gain / math.hypot(1, 1 / corner)), corner * math.sqrt(gain ** 2 - 1) / 1e6


@pytest.mark.parametrize("stand_in, failing", [
    ("ota5_ac_nominal.spice", []),
    ("ota5_ac_past.spice", ["dc_gain", "unity_gain_frequency"]),
    ("ota5_ac_within.spice", []),
])
def test_open_loop_by_hand(benches, tmp_path, stand_in, failing):
    text = run(with_stand_in(benches["tb_ota5_ac"], CASES / stand_in), tmp_path)
    assert not errors(text), errors(text)
    found = figures(text, AC)
    gain_db, ugf_mhz = single_pole(stand_in)
    assert found["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    # linear interpolation between points 1/50 decade apart
    assert found["ugf_mhz"] == pytest.approx(ugf_mhz, rel=1e-3)
    assert failing_rows(found, "ac") == failing


def test_stand_ins_lie_across_the_limits():
    assert single_pole("ota5_ac_past.spice") == pytest.approx((39.9, 9.95), rel=1e-6)
    assert single_pole("ota5_ac_within.spice") == pytest.approx((40.1, 10.05), rel=1e-6)
    rows = {row["name"]: row for row in spec_rows()}
    assert rows["dc_gain"]["min"] == 40 and rows["unity_gain_frequency"]["min"] == 10
    assert rows["offset"]["min"] == -3 and rows["offset"]["max"] == 3
    assert rows["supply_current"]["max"] == 50
    assert 3 < follower_offset_mv(3.01) and follower_offset_mv(2.99) < 3
    assert follower_offset_mv(-3.01) < -3 < follower_offset_mv(-2.99)


def peaking_gain(frequency):
    omega = 2 * math.pi * frequency
    tank = 1 / (1 / 5305 + 1j * omega * 10e-12 + 1 / (1j * omega * 0.7036e-6))
    output = 1 / (1 / 5e6 + 1j * omega * 1e-12)
    return abs((100e-6 + 1e-3 * tank * 75.4e-6) * output)


def falls_through_unity(low, high, steps=20000):
    found = []
    previous = low
    for index in range(1, steps + 1):
        frequency = low * (high / low) ** (index / steps)
        if peaking_gain(previous) >= 1 > peaking_gain(frequency):
            a, b = previous, frequency
            for _ in range(60):
                middle = math.sqrt(a * b)
                a, b = (middle, b) if peaking_gain(middle) >= 1 else (a, middle)
            found.append(a)
        previous = frequency
    return found


def test_open_loop_takes_the_first_fall(benches, tmp_path):
    falls = falls_through_unity(1e6, 1e9)
    assert len(falls) == 2 and falls[1] > 3 * falls[0]
    text = run(with_stand_in(benches["tb_ota5_ac"], CASES / "ota5_ac_peaking.spice"), tmp_path)
    assert not errors(text), errors(text)
    assert figures(text, AC)["ugf_mhz"] == pytest.approx(falls[0] / 1e6, rel=2e-3)


def test_open_loop_without_unity_gain_prints_no_frequency(benches, tmp_path):
    text = run(with_stand_in(benches["tb_ota5_ac"], CASES / "ota5_ac_below_unity.spice"), tmp_path)
    assert errors(text)
    found = printed(text, AC)
    assert "ugf_mhz" not in found
    assert "unity_gain_frequency" in failing_rows(found, "ac")


def test_open_loop_failed_run_prints_nothing(benches, tmp_path):
    text = run(with_stand_in(benches["tb_ota5_ac"], CASES / "ota5_unsolvable.spice"), tmp_path)
    assert errors(text)
    assert printed(text, AC) == {}
    assert failing_rows({}, "ac") == ["dc_gain", "unity_gain_frequency"]


@pytest.mark.parametrize("case, names, message", [
    ("ota5_offset_garbled.log", OFFSET, "offset_mv = '-2.86800e-0l' is not a number"),
    ("ota5_ac_missing.log", AC, "ugf_mhz printed 0 times"),
])
def test_garbled_or_missing_figure_fails(case, names, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        figures((CASES / case).read_text(), names)


# configuration and the schematic

def test_rows_name_printed_figures():
    config = tomllib.loads((ROOT / "signoff" / "ota5.toml").read_text())
    assert config["include"] == "signoff/ota5.limits.toml"
    assert {"name": "offset", "deck": "build/bench/tb_ota5_offset.spice", "cell": ["ota5"]} in config["bench"]
    assert {"name": "ac", "deck": "build/bench/tb_ota5_ac.spice", "cell": ["ota5"]} in config["bench"]
    used = {row["figure"] for row in spec_rows()}
    assert used == {f"offset.{name}" for name in OFFSET} | {f"ac.{name}" for name in AC}


def test_benches_on_the_schematic_at_tt(benches, tmp_path):
    found = {}
    for name, bench, names in (("tb_ota5_offset", "offset", OFFSET), ("tb_ota5_ac", "ac", AC)):
        text = run(with_kit(benches[name]), tmp_path / name)
        assert not errors(text), errors(text)
        found[bench] = figures(text, names)
        assert [row for row in failing_rows(found[bench], bench) if row != "offset_sigma"] == [], found
    assert abs(found["offset"]["offset_mv"]) < 1
    assert 35 < found["offset"]["supply_current_ua"] < 45


# sizing

TABLE = {
    ("tt", "nfet"): kit.Parameters(100e-6, 0.77),
    ("tt", "pfet"): kit.Parameters(50e-6, 0.9),
    ("ss_hot", "nfet"): kit.Parameters(60e-6, 0.67),
    ("ss_hot", "pfet"): kit.Parameters(36e-6, 0.79),
}
CONDUCTANCE = {(corner, device): (4.0, value) for (corner, device), value in {
    ("tt", "nfet"): 0.014, ("tt", "pfet"): 0.022, ("ss_hot", "nfet"): 0.014, ("ss_hot", "pfet"): 0.025}.items()}
CORNERS = [kit.Corner("tt", "tt", 3.3, 27), kit.Corner("ss_hot", "ss", 3.0, 125)]
LIMITS = ota5_sizing.Limits(3e-3, 2e-3, 100.0, 10e6, 50e-6)
MISMATCH = {"nfet": 8.2e-3, "pfet": 12e-3}


@pytest.mark.parametrize("order", [1, -1])
def test_sizing_by_hand_in_either_order(order):
    found = ota5_sizing.design(CORNERS[::order], TABLE, CONDUCTANCE, LIMITS, MISMATCH)
    pair, load, tail = found.sizes["pair"], found.sizes["load"], found.sizes["tail"]

    # V_ov1 = 2 I_D / (2 * 2 pi 10 MHz 1 pF) = 159.2 mV; W/L at the weakest K_N of 60 uA/V2 is 13.16
    overdrive = 20e-6 / (2 * 2 * math.pi * 10e6 * 1e-12)
    aspect = 20e-6 / (60e-6 * overdrive ** 2)
    assert aspect == pytest.approx(13.16, abs=0.01)
    # W L >= 2 A_N^2 / (2 mV / 1.6 / sqrt 2)^2 = 172.1 um2, so L = sqrt(172.1 / 13.16) = 3.62 -> 4 um
    assert pair.length_um == 4 and pair.fingers == 8
    assert pair.finger_um == pytest.approx(6.75)
    assert pair.aspect >= aspect

    # V_ov3 = 3.3 - 0.9 - 2.0 = 0.4 V puts X at 2.0 V at tt; W/L = 20 uA / (50 uA/V2 * 0.16) = 2.5
    assert load.aspect == pytest.approx(2.5, rel=0.05)
    # at ss_hot V_X - V_in = 3.0 - 0.79 - sqrt(20u / (36u * 2.5)) - 2.0 = -0.261 V, so the gain must reach
    # 2 * 0.261 / 3 mV = 174, under 2 * 100; lambda_N = 0.014 and lambda_P (L) = 0.1 / L give
    # L3 >= 0.1 / (2 / (V_ov1 * 200) - 0.014) with V_ov1 = sqrt(20u / (60u * 13.5)) = 0.157 V, that is 2.05 um
    assert load.length_um == 4
    assert any(line.startswith("ss_hot ") and "L3 >= 2.0" in line for line in found.lines)

    # M5 = M6 at W/L = 2 * 20 uA / (100 uA/V2 * 0.09) = 4.44, on 4 fingers at L = 2 um
    assert tail.length_um == 2 and tail.width_um == pytest.approx(9.0)


def test_sizing_takes_the_worst_corner_in_either_order():
    weak = dict(TABLE)
    weak[("tt", "nfet")] = kit.Parameters(55e-6, 0.77)
    first = ota5_sizing.design(CORNERS, weak, CONDUCTANCE, LIMITS, MISMATCH)
    second = ota5_sizing.design(CORNERS[::-1], weak, CONDUCTANCE, LIMITS, MISMATCH)
    assert first.sizes == second.sizes
    assert "at tt (K_N 55.00 uA/V2)" in first.lines[1]


def test_sizing_refuses_a_supply_over_its_share():
    with pytest.raises(ota5_sizing.SizingError, match="take 40 uA, over 33.3 uA"):
        ota5_sizing.design(CORNERS, TABLE, CONDUCTANCE, ota5_sizing.Limits(3e-3, 2e-3, 100.0, 10e6, 40e-6), MISMATCH)


def test_sizing_refuses_a_tail_without_room():
    high = dict(TABLE)
    high[("ss_hot", "nfet")] = kit.Parameters(60e-6, 1.2)
    with pytest.raises(ota5_sizing.SizingError, match="ss_hot: TAIL at"):
        ota5_sizing.design(CORNERS, high, CONDUCTANCE, LIMITS, MISMATCH)


@pytest.mark.parametrize("missing", [("ss_hot", "pfet"), ("tt", "nfet")])
def test_sizing_refuses_a_missing_entry(missing):
    conductance = {key: value for key, value in CONDUCTANCE.items() if key != missing}
    with pytest.raises(ota5_sizing.SizingError, match=re.escape(f"no entry for ('{missing[0]}', '{missing[1]}')")):
        ota5_sizing.design(CORNERS, TABLE, conductance, LIMITS, MISMATCH)


def test_committed_schematic_holds_the_sizes():
    assert ota5_sizing.main(["--schematic", str(ROOT / "xschem" / "ota5.sch"),
                             "--table", str(ROOT / "doc" / "kit_parameters.csv"),
                             "--conductance", str(ROOT / "doc" / "ota5_conductance.csv"),
                             "--limits", str(ROOT / "signoff" / "ota5.limits.toml")]) == 0


@pytest.mark.parametrize("name", ["M4", "MD1"])
def test_changed_width_is_found(tmp_path, name):
    text = (ROOT / "xschem" / "ota5.sch").read_text()
    start = text.index(f"name={name}\n")
    block = text[start:text.index("}", start)]
    schematic = tmp_path / "ota5.sch"
    schematic.write_text(text.replace(block, re.sub(r"\nW=(\S+)\n", "\nW=1\n", block), 1))
    assert ota5_sizing.main(["--schematic", str(schematic),
                             "--table", str(ROOT / "doc" / "kit_parameters.csv"),
                             "--conductance", str(ROOT / "doc" / "ota5_conductance.csv"),
                             "--limits", str(ROOT / "signoff" / "ota5.limits.toml")]) == 1


def test_missing_instance_is_refused():
    text = (ROOT / "xschem" / "ota5.sch").read_text().replace("name=MD3\n", "name=MX3\n")
    sizes = {"pair": ota5_sizing.Size("pair", 4, 6.75, 8), "load": ota5_sizing.Size("load", 4, 2.75, 4),
             "tail": ota5_sizing.Size("tail", 2, 2.25, 4)}
    with pytest.raises(ota5_sizing.SizingError, match="no instance MD3"):
        ota5_sizing.apply(text, sizes)


def test_matching_constants_from_the_kit():
    assert ota5_sizing.mismatch() == {"nfet": pytest.approx(8.2e-3), "pfet": pytest.approx(12e-3)}


@pytest.mark.parametrize("text, message", [
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-03\n", "0 matching constants of pfet"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-0x\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-02\n",
     "the matching constant of nfet is '8.2e-0x'"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-02\n",
     "not a V um figure"),
])
def test_garbled_matching_constants_fail(tmp_path, text, message):
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    with pytest.raises(ota5_sizing.SizingError, match=re.escape(message)):
        ota5_sizing.mismatch(path)


HEADER = "# generated by test\ncorner,device,length_um,lambda_per_v\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + "tt,nfet,4,0.014\ntt,nfet,4,0.015\n", "tt nfet is given twice"),
    (HEADER + "tt,nfet,4,0.0l4\n", "line 3 is not numeric"),
    (HEADER + "tt,nfet,4,-0.014\n", "needs a positive L and lambda"),
    (HEADER + "tt,nmos,4,0.014\n", "is not corner, device, L and lambda"),
    (HEADER, "no conductances"),
    ("corner,device,length_um,lambda_per_v\ntt,nfet,4,0.014\n", "does not say how the table was generated"),
])
def test_garbled_conductance_table_fails(tmp_path, text, message):
    path = tmp_path / "conductance.csv"
    path.write_text(text)
    with pytest.raises(ota5_sizing.SizingError, match=re.escape(message)):
        ota5_sizing.read_conductance(path)


def test_conductance_printout_garbled_or_missing_fails():
    good = "lambda_nfet = 1.396900e-02\nlambda_pfet = 2.180200e-02\n"
    assert ota5_sizing.read_lambdas(good, "run") == {"nfet": 0.013969, "pfet": 0.021802}
    with pytest.raises(ota5_sizing.SizingError, match="lambda_pfet printed 0 times"):
        ota5_sizing.read_lambdas("lambda_nfet = 1.396900e-02\n", "run")
    with pytest.raises(ota5_sizing.SizingError, match="is not a number"):
        ota5_sizing.read_lambdas("lambda_nfet = 1.39x\nlambda_pfet = 2.180200e-02\n", "run")


def test_limits_without_a_row_fail(tmp_path):
    text = (ROOT / "signoff" / "ota5.limits.toml").read_text().replace('name = "dc_gain"', 'name = "gain"')
    path = tmp_path / "ota5.limits.toml"
    path.write_text(text)
    with pytest.raises(ota5_sizing.SizingError, match="no row or bound 'dc_gain'"):
        ota5_sizing.read_limits(path)
    assert ota5_sizing.read_limits(ROOT / "signoff" / "ota5.limits.toml") == ota5_sizing.Limits(
        3e-3, 2e-3, pytest.approx(100.0), pytest.approx(10e6), pytest.approx(50e-6))
