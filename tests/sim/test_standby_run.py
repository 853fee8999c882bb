"""Standby run measurement tests"""

import numpy as np
import pytest

from sim import standby_run
from sim.harness import PERIOD, BenchError
from sim.standby_run import (CLOCK_TO_OUTPUT, ENTRY_EDGE, Sequence, Timeline, cycle_means,
                               detector_errors, frequency_ppm, read_state, settling_time)

HEADER = "time_ps,band,en_bias,en_vco,en_div,run,en_cp,en_out,pfd_rst,preset,lvl0,lvl1,state"

# lock, standby entry at edge 100 (pfd_rst at its falling edge), park, wake and release
ROWS = """# tauwake_ctrl standby sequence, band 7, zone_lo 1, zone_hi 0, first feedback edge 340.0 ps after run
{header}
0,x,x,x,x,0,x,x,1,x,x,x,x
0,8,0,0,0,0,0,0,1,0,1,0,0
160000,7,1,1,1,1,1,1,0,0,1,0,9
# standby 300800
313600,7,1,1,1,1,1,1,0,0,1,0,10
320000,7,1,1,1,1,1,1,0,0,1,0,11
321600,7,1,1,1,1,1,1,1,0,1,0,11
332800,7,1,0,0,1,1,0,1,0,1,0,11
336000,7,1,0,0,0,1,0,1,0,1,0,11
# wake 512000
550400,7,1,0,0,0,1,0,1,0,1,0,4
563200,7,1,1,1,0,1,0,1,1,0,0,4
835200,7,1,1,1,0,1,0,1,1,0,0,5
851200,7,1,1,1,1,1,0,1,1,0,0,5
883200,7,1,1,1,1,1,0,1,1,0,0,8
896000,7,1,1,1,1,1,1,1,0,1,0,8
897600,7,1,1,1,1,1,1,0,0,1,0,8
# end 980000
"""


@pytest.fixture
def sequence(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(ROWS.format(header=HEADER))
    return Sequence(path)


def timeline(sequence, t_ref=5e-9, rise=0.35e-9, fall=1.9e-9):
    return Timeline(sequence, t_ref, rise, fall, 1.2)


def test_sequence_reads_rows_marks_and_levels(sequence):
    assert sequence.marks == {"standby": 300800, "wake": 512000, "end": 980000}
    assert sequence.at(321600)["pfd_rst"] == 1 and sequence.at(321599)["pfd_rst"] == 0
    assert sequence.first("pfd_rst", 0, sequence.marks["wake"]) == 897600
    assert sequence.levels(sequence.at(160000))["band0"] == 1
    assert sequence.levels(sequence.at(160000))["band3"] == 0


def test_transitions_name_each_change(sequence):
    changes = sequence.transitions(330000)
    assert (332800, "en_vco", 0) in changes and (336000, "run", 0) in changes
    assert (563200, "lvl0", 0) in changes and (897600, "pfd_rst", 0) in changes
    assert all(time > 330000 for time, _, _ in changes)


def test_sequence_without_a_mark_fails(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(ROWS.format(header=HEADER).replace("# wake 512000\n", ""))
    with pytest.raises(BenchError):
        Sequence(path)


def test_unknown_output_after_reset_fails(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(ROWS.format(header=HEADER).replace("336000,7,1,0,0,0,1", "336000,7,1,0,x,0,1"))
    with pytest.raises(BenchError):
        Sequence(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(ROWS.format(header=HEADER).replace("336000,7,1,0,0,0,1,0,1,0,1,0,11", "336000,7,1,0"))
    with pytest.raises(BenchError):
        Sequence(path)


def test_sequence_without_rows_fails(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(f"{HEADER}\n# standby 1\n# wake 2\n# end 3\n")
    with pytest.raises(BenchError):
        Sequence(path)


def test_detector_reset_lands_on_the_entry_edge_falling(sequence):
    line = timeline(sequence)
    when = [time for time, level in line.edges["pfd_rst"] if level == 1][-1]
    assert when == pytest.approx(5e-9 + ENTRY_EDGE * PERIOD + 1.9e-9 + CLOCK_TO_OUTPUT)


def test_clock_domain_outputs_take_two_flop_delays(sequence):
    line = timeline(sequence)
    oscillator_off = [time for time, level in line.edges["en_vco"] if level == 0][0]
    run_off = [time for time, level in line.edges["run"] if level == 0][-1]
    assert oscillator_off == pytest.approx(5e-9 + (ENTRY_EDGE + 4) * PERIOD + 0.35e-9 + 2 * CLOCK_TO_OUTPUT)
    assert run_off == pytest.approx(5e-9 + (ENTRY_EDGE + 5) * PERIOD + 0.35e-9 + CLOCK_TO_OUTPUT)


def test_release_follows_the_run_start(sequence):
    line = timeline(sequence)
    release = [time for time, level in line.edges["pfd_rst"] if level == 0][-1]
    run_on = [time for time, level in line.edges["run"] if level == 1][-1]
    assert release - run_on == pytest.approx(14 * PERIOD + 1.9e-9 - 0.35e-9)


def test_recorded_time_inverts_the_reference_edges(sequence):
    line = timeline(sequence)
    assert line.recorded_time(line.edge(ENTRY_EDGE) + 0.35e-9) == pytest.approx(320000)
    assert line.recorded_time(line.edge(ENTRY_EDGE + 10) + 0.35e-9) == pytest.approx(352000)


def test_output_off_the_reference_edges_fails(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(ROWS.format(header=HEADER).replace("336000,", "336100,"))
    with pytest.raises(BenchError):
        timeline(Sequence(path))


def test_standby_from_outside_lock_fails(tmp_path):
    path = tmp_path / "sequence.csv"
    path.write_text(ROWS.format(header=HEADER).replace("313600,7,1,1,1,1,1,1,0,0,1,0,10",
                                                       "313600,7,1,1,1,1,1,1,0,1,1,0,10"))
    with pytest.raises(BenchError):
        timeline(Sequence(path))


def test_sources_start_at_the_level_in_force(sequence):
    line = timeline(sequence)
    off = [time for time, level in line.edges["en_vco"] if level == 0][0]
    lines = line.sources(off + 1e-9, 50e-9).splitlines()
    vco = next(text for text in lines if text.startswith("vvco "))
    assert vco == "vvco en_vco_src 0 {0}"
    ramps = next(text for text in line.sources(off - 1e-9, 5e-9).splitlines() if text.startswith("vvco "))
    assert ramps.startswith("vvco en_vco_src 0 pwl(0 1.2 ")
    assert ramps.endswith(" 0)")


def test_run_starting_on_an_edge_fails(sequence):
    line = timeline(sequence)
    off = [time for time, level in line.edges["en_vco"] if level == 0][0]
    with pytest.raises(BenchError):
        line.sources(off + 10e-12, 5e-9)


def test_detector_errors_pair_edges_in_order():
    ref = np.arange(10) * PERIOD
    _, _, late = detector_errors(ref, ref + 1.4e-9, 0.5 * PERIOD, 4)
    assert late == pytest.approx(np.full(4, 1.4e-9))
    _, _, early = detector_errors(ref, ref - 1.0e-9, 0.5 * PERIOD, 4)
    assert early == pytest.approx(np.full(4, -1.0e-9))


def test_detector_errors_need_every_edge():
    ref = np.arange(5) * PERIOD
    with pytest.raises(BenchError):
        detector_errors(ref, ref + 1e-12, 0.5 * PERIOD, 6)


def test_late_and_growing_feedback_reads_slow():
    errors = np.arange(10) * 1e-12
    assert frequency_ppm(errors) == pytest.approx((PERIOD / (PERIOD + 1e-12) - 1) * 1e6)
    assert frequency_ppm(-errors) > 300


def test_frequency_needs_enough_cycles():
    with pytest.raises(BenchError):
        frequency_ppm(np.zeros(3))


def test_settling_time_of_a_step():
    edges = np.arange(11) * 1e-9
    times = np.linspace(0, 10e-9, 10001)
    values = np.where(times < 3e-9, 0.9, 1.0)
    assert cycle_means(times, values, edges)[1] == pytest.approx(0.9)
    assert settling_time(times, values, edges, 0.0, 1.0) == pytest.approx(3e-9)
    assert settling_time(times, values, edges, 3e-9, 1.0) == 0.0


def test_current_unsettled_at_the_end_fails():
    edges = np.arange(11) * 1e-9
    times = np.linspace(0, 10e-9, 10001)
    with pytest.raises(BenchError):
        settling_time(times, np.where(times < 9.5e-9, 1.0, 0.5), edges, 0.0, 1.0)


def test_read_state(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vtune) = 0.433\n.ic v(xpll.cp) = 0.4331\n")
    assert read_state(path) == {"vtune": 0.433, "xpll.cp": 0.4331}
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(BenchError):
        read_state(path)


def test_parts_join_on_one_time_axis():
    first = (0.0, np.array([0.0, 1.0, 2.0]), {name: np.array([0.0, 1.0, 2.0]) for name in standby_run.TRACES})
    second = (2.0, np.array([0.0, 1.0]), {name: np.array([2.0, 3.0]) for name in standby_run.TRACES})
    times, traces = standby_run.join([first, second])
    assert list(times) == [0.0, 1.0, 2.0, 3.0]
    assert list(traces["vtune"]) == [0.0, 1.0, 2.0, 3.0]


# the logic's own sequence, recorded in Icarus

def recorded(tmp_path, zone_lo=True, zone_hi=False, edges=None):
    sequence, cpu = standby_run.record_sequence(tmp_path, "sequence", 7, zone_lo, zone_hi, 0.34e-9, edges)
    assert cpu > 0
    return sequence


def wake_rows(sequence):
    return sequence.after_wake()


def test_standby_entry_holds_the_detector_before_the_park(tmp_path):
    sequence = recorded(tmp_path)
    reset = sequence.first("pfd_rst", 1, sequence.marks["standby"])
    parked = sequence.first("en_vco", 0, sequence.marks["standby"])
    stopped = sequence.first("run", 0, sequence.marks["standby"])
    assert reset % 3200 == 1600 and parked % 3200 == 0 and stopped % 3200 == 0
    assert reset < parked < stopped
    locked = next(row["time_ps"] for row in sequence.rows if row["state"] == 9)
    assert all(row["en_cp"] and row["band"] == 7 for row in sequence.rows if row["time_ps"] >= locked)


def test_wake_presets_the_recorded_zone_and_releases_mid_cycle(tmp_path):
    sequence = recorded(tmp_path)
    rows = wake_rows(sequence)
    preset = [row for row in rows if row["preset"]]
    assert preset and all((row["lvl0"], row["lvl1"]) == (0, 0) for row in preset)
    run_on = sequence.first("run", 1, sequence.marks["wake"])
    release = sequence.first("pfd_rst", 0, sequence.marks["wake"])
    assert run_on % 3200 == 0 and release % 3200 == 1600
    assert preset[0]["time_ps"] < run_on < release
    # the request passes a rising-edge stage before the falling-edge reset flop
    assert sequence.at(release)["preset"] == 0 and sequence.at(release - 4800)["preset"] == 0
    assert sequence.at(release - 6400)["preset"] == 1


def test_upper_zone_presets_the_upper_level(tmp_path):
    preset = [row for row in wake_rows(recorded(tmp_path, False, True)) if row["preset"]]
    assert preset and all((row["lvl0"], row["lvl1"]) == (0, 1) for row in preset)


def test_replayed_feedback_edges_drive_the_same_wake(tmp_path):
    sequence = recorded(tmp_path)
    run_on = sequence.first("run", 1, sequence.marks["wake"])
    first = run_on + 340.0
    edges = tmp_path / "edges.txt"
    edges.write_text("".join(f"{first + 3200 * index:.3f} 1\n{first + 3200 * index + 1600:.3f} 0\n"
                             for index in range(40)))
    replayed = recorded(tmp_path / "replay", edges=edges)
    assert wake_rows(replayed) == wake_rows(sequence)
    late = tmp_path / "late.txt"
    late.write_text("".join(f"{first + 20000 + 3200 * index:.3f} 1\n{first + 21600 + 3200 * index:.3f} 0\n"
                            for index in range(40)))
    assert wake_rows(recorded(tmp_path / "late", edges=late)) != wake_rows(sequence)


def test_cycle_frequencies_of_a_known_tank():
    tank = np.arange(0, 10e-9, 1 / 10.0e9)
    edges = np.array([0.05e-9, 3.25e-9, 6.45e-9])
    assert standby_run.cycle_frequencies(tank, edges) == pytest.approx([10.0e9, 10.0e9])
    slow = np.arange(0, 10e-9, 1 / 9.9e9)
    assert standby_run.cycle_frequencies(slow, edges)[0] == pytest.approx(9.9e9)
    assert np.isnan(standby_run.cycle_frequencies(tank, np.array([0.0, 0.15e-9]))[0])
