"""Block measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from sim import blocks
from sim.blocks import BlockError

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_pump_charge_reads_each_offset_in_coulomb():
    offsets, charges = blocks.parse_pump_charge((CASES / "pump_charge_tt.log").read_text())
    assert offsets == pytest.approx(np.array([-20, -10, -5, 0, 5, 10, 20]) * 1e-12)
    assert charges[0] == pytest.approx(-7.99294e-15)
    assert charges[3] == pytest.approx(2.69675e-15)
    assert charges[-1] == pytest.approx(12.5251e-15)


def test_pump_charge_follows_the_cycle_not_the_line_order():
    lines = [f"pump_charge cycle={cycle} charge_fc={cycle}.5" for cycle in range(7, 0, -1)]
    _, charges = blocks.parse_pump_charge("\n".join(lines))
    assert charges * 1e15 == pytest.approx([1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5])


@pytest.mark.parametrize("log", [
    "",
    "pump_charge cycle=1 charge_fc=1\n" * 2,
    "pump_charge cycle=1 charge_fc=nan\n",
    "pump_charge cycle=8 charge_fc=1\n",
    "pump_charge cycle=1 charge=1\n",
    "\n".join(f"pump_charge cycle={cycle} charge_fc=1" for cycle in range(1, 7)),
])
def test_garbled_pump_charge_fails(log):
    with pytest.raises(BlockError):
        blocks.parse_pump_charge(log)


def test_settled_value_of_an_exponential():
    limit, start, ratio = 24.0, 12.0, 0.6
    samples = [limit - start * ratio ** index for index in range(3)]
    assert blocks.settled_value(*samples) == pytest.approx(limit)
    falling = [-value for value in samples]
    assert blocks.settled_value(*falling) == pytest.approx(-limit)


@pytest.mark.parametrize("samples", [(1.0, 2.0, 3.0), (1.0, 2.0, 4.0), (1.0, 1.0, 1.0), (1.0, 2.0, 1.5)])
def test_settled_value_refuses_what_does_not_settle(samples):
    with pytest.raises(BlockError):
        blocks.settled_value(*samples)


def test_port_capacitance_from_the_tt_case():
    capacitance = blocks.parse_port_charge((CASES / "vtune_cap_tt.log").read_text())
    limit = 19.4869 + 2.6996 ** 2 / (4.4737 - 2.6996)
    assert capacitance == pytest.approx((limit + 0.985123) * 1e-15 / 0.04, rel=1e-4)
    assert 0.55e-12 < capacitance < 0.7e-12


@pytest.mark.parametrize("line", [
    "",
    "port_charge base=0 first=1e-14 second=1.5e-14 third=1.7e-14 step=0.04\n" * 2,
    "port_charge base=0 first=-1e-14 second=-1.5e-14 third=-1.7e-14 step=0.04",
    "port_charge base=0 first=1e-14 second=1.5e-14 third=1.7e-14 step=0",
    "port_charge base=0 first=1e-14 second=1.5e-14 step=0.04",
])
def test_garbled_port_charge_fails(line):
    with pytest.raises(BlockError):
        blocks.parse_port_charge(line)


class CannedBench:
    def __init__(self, logs):
        self.logs = logs
        self.calls = []

    def simulate(self, name, deck, values=None):
        self.calls.append((name, deck, values))
        return self.logs[deck]


def test_vtune_capacitance_passes_band_bits_and_checks_the_tank():
    log = (CASES / "vtune_cap_tt.log").read_text()
    bench = CannedBench({"vtune_cap.sp": log})
    port = blocks.vtune_capacitance(bench, "port", 9, 0.65)
    assert bench.calls[0][2] == {"v_tune": 0.65, "b0": 1, "b1": 0, "b2": 0, "b3": 1}
    assert port["swing_mv"] == pytest.approx(574.319)
    stopped = CannedBench({"vtune_cap.sp": log.replace("1.00007E+10", "1.2E+09")})
    with pytest.raises(BlockError):
        blocks.vtune_capacitance(stopped, "port", 9, 0.65)


def test_pump_charge_passes_the_offsets_to_the_deck():
    bench = CannedBench({"pump_charge.sp": (CASES / "pump_charge_tt.log").read_text()})
    blocks.pump_charge(bench, 0.71)
    values = bench.calls[0][2]
    assert values["v_lock"] == 0.71
    assert [values[f"o{index}"] for index in range(1, 8)] == list(blocks.CHARGE_OFFSETS)


def test_filter_and_pump_values_must_all_be_printed():
    full = "r0 = 4300\nr3 = 4000\nc0 = 4.3e-11\nc1 = 1.1e-12\nc3 = 4e-13\n"
    assert blocks.filter_values(CannedBench({"filter_values.sp": full}))["c0"] == pytest.approx(4.3e-11)
    with pytest.raises(BlockError):
        blocks.filter_values(CannedBench({"filter_values.sp": full.replace("c3 = 4e-13\n", "")}))
    with pytest.raises(BlockError):
        blocks.pump_current(CannedBench({"pump_current.sp": "i_up = 4e-4\n"}), 0.6)
    with pytest.raises(BlockError):
        blocks.pump_current(CannedBench({"pump_current.sp": "i_up = 4e-4\ni_down = -4e-4\n"}), 0.6)
