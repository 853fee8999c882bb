"""Pump bench tests"""

import numpy as np
import pytest

from sim import pump_bench
from sim.harness import BenchError


def test_frequencies_are_read_by_millivolt():
    log = "\n".join([
        "Note: No compatibility mode selected!",
        "f_250 = 1.0957439115e+10",
        "f_350 = 1.0994389783e+10",
        "edge_first = 3.1e-10",
    ])
    found = pump_bench.parse_frequencies(log, [250, 350])
    assert found == {250: pytest.approx(1.0957439115e10), 350: pytest.approx(1.0994389783e10)}


def test_missing_repeated_or_implausible_frequencies_fail():
    with pytest.raises(BenchError, match="350"):
        pump_bench.parse_frequencies("f_250 = 1.1e10", [250, 350])
    with pytest.raises(BenchError, match="twice"):
        pump_bench.parse_frequencies("f_250 = 1.1e10\nf_250 = 1.1e10", [250])
    with pytest.raises(BenchError, match="implausible"):
        pump_bench.parse_frequencies("f_250 = 0", [250])
    with pytest.raises(BenchError, match="unreadable"):
        pump_bench.parse_frequencies("f_250 = 1.1e10.5", [250])


def test_zero_charge_offset_lies_on_the_line():
    slope = 400e-6
    offsets = np.array([-1e-12, 9e-12, -11e-12])
    charges = slope * (offsets - 2.5e-12)
    zero, fitted, residual = pump_bench.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(2.5e-12)
    assert fitted == pytest.approx(slope)
    assert residual == pytest.approx(0, abs=1e-20)


def test_zero_charge_offset_rejects_a_flat_or_narrow_sweep():
    with pytest.raises(BenchError, match="slope"):
        pump_bench.zero_charge_offset([-10e-12, 10e-12], [1e-15, 1.1e-15])
    with pytest.raises(BenchError, match="span"):
        pump_bench.zero_charge_offset([0.0, 1e-12], [0.0, 4e-16])


def test_cycle_charges_integrate_about_each_reference_edge():
    times = np.linspace(0, 4 * pump_bench.PERIOD, 4001)
    current = np.full_like(times, 1e-6)
    edges = np.array([0.5, 1.5, 2.5, 3.5]) * pump_bench.PERIOD
    charges = pump_bench.cycle_charges(times, current, edges, [1, 2])
    assert charges == pytest.approx([1e-6 * pump_bench.PERIOD] * 2)
    with pytest.raises(BenchError, match="cycle 4"):
        pump_bench.cycle_charges(times, current, edges, [4])


def test_ripple_tones_ignore_a_ramp():
    times = np.linspace(0, 4 * pump_bench.PERIOD, 8001)
    ripple = 1e-3 * np.sin(2 * np.pi * pump_bench.FREF * times) + 5e3 * times
    tones = pump_bench.ripple_tones(times, ripple, times[0], times[-1])
    assert tones[0] == pytest.approx(1e-3, rel=1e-2)
    assert max(tones[1:]) < 1e-5


def test_sideband_and_mismatch():
    assert pump_bench.sideband_dbc(300e6, 1e-3, 312.5e6) == pytest.approx(20 * np.log10(4.8e-4))
    with pytest.raises(BenchError):
        pump_bench.sideband_dbc(300e6, 0.0, 312.5e6)
    assert pump_bench.mismatch_pct([400e-6, 404e-6], [400e-6, 396e-6]) == pytest.approx([0.0, 2.0])
    with pytest.raises(BenchError):
        pump_bench.mismatch_pct([400e-6], [-1e-6])


def test_operating_point_is_read_from_the_transient_table():
    log = "\n".join([
        "Using KLU as Direct Linear Solver",
        "",
        "Initial Transient Solution",
        "--------------------------",
        "",
        "Node                                   Voltage",
        "----                                   -------",
        "vdd                                        1.2",
        "xcp.up_gate                          0.660772",
        "xpfd.un2                          2.38797e-07",
        "vsense#branch                     2.81627e-11",
        "",
        "",
        "No. of Data Rows : 728",
    ])
    assert pump_bench.operating_point(log) == {
        "vdd": pytest.approx(1.2), "xcp.up_gate": pytest.approx(0.660772),
        "xpfd.un2": pytest.approx(2.38797e-07)}
    with pytest.raises(BenchError, match="no operating point"):
        pump_bench.operating_point("No. of Data Rows : 728")


def test_start_leaves_the_deck_own_nodes_alone():
    deck = "\n".join([
        "title",
        "r1 a b 1k",
        "r2 b d 1k",
        "c1 d 0 1p",
        ".ic v(a)=0.3",
        ".nodeset v(b)=0",
        ".control",
        "run",
        ".endc",
        ".end",
    ])
    started = pump_bench.with_start(deck, {"a": 0.6, "b": 0.5, "d": 0.4, "e": 0.1})
    assert ".nodeset\n+ v(d)=0.4\n.control" in started
    assert started.count(".nodeset") == 2
    with pytest.raises(BenchError, match="no node"):
        pump_bench.with_start(deck, {"a": 0.6, "b": 0.5})
