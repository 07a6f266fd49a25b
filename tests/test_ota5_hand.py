import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import ngspice_jobs  # noqa: E402
import ota5_hand  # noqa: E402

DECK = """* bench
xota5 VDD GND INP OUT OUT IBIAS ota5
.control
op
.endc
.subckt ota5 VDD VSS INP INN OUT IBIAS
XM1 X INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=54 nf=8 ad='x'
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=54 nf=8 ad='x'
XM3 X X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=11 nf=4 ad='x'
XM4 OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=11 nf=4 ad='x'
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=9 nf=4 ad='x'
XM6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=9 nf=4 ad='x'
.ends
.end
"""


def test_pelgrom_by_hand():
    # pair 8.2 mV um sqrt(2 / 216 um2) = 0.7890 mV, load 12 mV um sqrt(2 / 44 um2) = 2.5584 mV
    devices = ota5_hand.sizes(DECK)
    total, pair, load = ota5_hand.pelgrom_sigma(devices, 0.2836, {"nfet": 8.2e-3, "pfet": 12e-3})
    assert pair == pytest.approx(0.7890e-3, abs=1e-7)
    assert load == pytest.approx(2.5584e-3, abs=1e-7)
    assert total == pytest.approx(math.hypot(0.7890e-3, 0.2836 * 2.5584e-3), rel=1e-4)


def test_open_loop_by_hand():
    # 142 uS / (100 nS + 170 nS) = 525.9 (54.42 dB); 142 uS / (2 pi 1.03 pF) = 21.94 MHz
    point = {"gm1": 142e-6, "gds2": 100e-9, "gds4": 170e-9, "cout2": 10e-15, "cout4": 20e-15}
    gain_db, ugf_mhz, capacitance = ota5_hand.open_loop(point)
    assert gain_db == pytest.approx(20 * math.log10(142e-6 / 270e-9))
    assert capacitance == pytest.approx(1.03e-12)
    assert ugf_mhz == pytest.approx(21.942, abs=1e-3)


def test_sizes_need_every_device():
    with pytest.raises(ngspice_jobs.DeckError, match="no M5"):
        ota5_hand.sizes(DECK.replace("XM5 ", "XQ5 "))
    with pytest.raises(ngspice_jobs.DeckError, match="M2 appears twice"):
        ota5_hand.sizes(DECK.replace("XM6 IBIAS", "XM2 IBIAS"))
    with pytest.raises(ngspice_jobs.DeckError, match="no subcircuit ota5"):
        ota5_hand.sizes(DECK.replace(".subckt ota5", ".subckt other"))


def test_deck_edits_need_one_control_block_and_one_cell():
    assert "print gm1" in ota5_hand.with_control(DECK, ["op", "print gm1"])
    with pytest.raises(ngspice_jobs.DeckError, match="no single .control block"):
        ota5_hand.with_control(DECK + DECK, ["op"])
    extracted = ota5_hand.with_cell(DECK, "/tmp/ota5.spice")
    assert ".include /tmp/ota5.spice" in extracted and not re.search(r"^\.subckt", extracted, re.MULTILINE)
    with pytest.raises(ngspice_jobs.DeckError, match="no single subcircuit ota5"):
        ota5_hand.with_cell(DECK.replace(".subckt ota5", ".subckt other"), "/tmp/ota5.spice")


def test_sigma_needs_two_samples():
    assert ota5_hand.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ngspice_jobs.SimulationError, match="1 samples give no sigma"):
        ota5_hand.sample_sigma([1.0])


def test_single_device_deck_draws_each_size():
    deck = ota5_hand.single_devices_deck(ota5_hand.sizes(DECK), "/kit.lib", 1001)
    assert ".option seed=1001" in deck and ".lib /kit.lib tt_mm" in deck
    assert len(re.findall(r"nfet_g5v0d10v5 L=4 W=54 nf=8$", deck, re.MULTILINE)) == ota5_hand.INSTANCES
    assert len(re.findall(r"pfet_g5v0d10v5 L=4 W=11 nf=4$", deck, re.MULTILINE)) == ota5_hand.INSTANCES
