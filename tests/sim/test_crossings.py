"""Crossing run tests"""

import math

import pytest

from sim import crossings, ngspice
from sim.crossings import Bench, Check, CrossingError, Figures, Outcome, Reader, Row


def bench(printed):
    return Bench("probe_tb", "probe_tb.sp", ("probe",), printed)


def reader_for(values, crossing="ss_cold", bench_name="probe_tb", reference=None):
    log = "\n".join(f"{name} = {value!r}" for name, value in values.items())
    figures = Figures(bench({name: 1 for name in values}), log)
    return Reader(bench_name, {bench_name: Outcome(figures=figures)}, reference or {},
                  crossings.CROSSINGS[crossing])


# reading logs

def test_printed_lines_keep_their_order():
    log = "\n".join([
        "Circuit: probe",
        "corner_khz          =  2.159957e+05",
        "corner_khz = 2.1599570000e+02",
        "freq_ghz            =  1.01413e+01",
        "peak_1              =  7.969912e-01 at=  3.677349e-07",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    ])
    found = crossings.printed(log)
    assert found["corner_khz"] == ["2.159957e+05", "2.1599570000e+02"]
    assert found["freq_ghz"] == ["1.01413e+01"]
    assert found["peak_1"] == ["7.969912e-01"]


def test_figures_read_a_repeated_name_in_order():
    log = "q_cycle_fc = -2.6\nq_cycle_fc = 0.4\nq_cycle_fc = 1.1\n"
    figures = Figures(bench({"q_cycle_fc": 3}), log)
    assert figures.all("q_cycle_fc") == [-2.6, 0.4, 1.1]
    assert figures.last("q_cycle_fc") == 1.1


def test_figures_fail_on_a_missing_name():
    with pytest.raises(CrossingError, match="swing_mv printed 0 times"):
        Figures(bench({"swing_mv": 1, "vce_max": 1}), "vce_max = 1.3\n")


def test_figures_fail_on_a_renamed_or_repeated_name():
    with pytest.raises(CrossingError, match="printed 2 times, expected 1"):
        Figures(bench({"swing_mv": 1}), "swing_mv = 590\nswing_mv = 591\n")
    with pytest.raises(CrossingError, match="printed 1 times, expected 3"):
        Figures(bench({"q_cycle_fc": 3}), "q_cycle_fc = 0.1\n")


@pytest.mark.parametrize("text", ["nan", "inf", "failed", "1.2.3", "-"])
def test_figures_fail_on_a_garbled_value(text):
    with pytest.raises(CrossingError, match="not a finite number|measurement failed"):
        Figures(bench({"swing_mv": 1}), f"swing_mv = {text}\n")


def test_figures_fail_on_a_failed_measurement():
    for line in (" meas tran ctl_ok when v(a)=3 rise=1 failed!", " .meas tran dot_never when v(a)=2 rise=1 failed!"):
        log = f"swing_mv = 590\n{line}\n"
        with pytest.raises(CrossingError, match="measurement failed"):
            Figures(bench({"swing_mv": 1}), log)


def test_figures_refuse_an_undeclared_name():
    figures = Figures(bench({"swing_mv": 1}), "swing_mv = 590\nvce_max = 1.3\n")
    with pytest.raises(CrossingError, match="not among"):
        figures.last("vce_max")


# figures

def test_worst_keeps_the_sign_in_either_order():
    assert crossings.worst([-2.0, 1.0]) == -2.0
    assert crossings.worst([1.0, -2.0]) == -2.0
    assert crossings.worst([3.0, -2.0]) == 3.0
    assert crossings.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(CrossingError):
        crossings.worst([])


def test_ladder_error_scales_the_taps_with_vdd():
    vdd = 1.14
    taps = {"vref_cp_v": 0.30, "vth_wlo_v": 0.33, "vth_zlo_v": 0.50, "vth_zhi_v": 0.70,
            "vth_whi_v": 0.85, "vp_lo_v": 0.40, "vp_mid_v": 0.60, "vp_hi_v": 0.80}
    values = {name: level * vdd / 1.2 for name, level in taps.items()}
    values["vp_mid_v"] += 0.003
    values["vth_wlo_v"] -= 0.007
    assert crossings.ladder_error_mv(reader_for(values)) == pytest.approx(-7.0)
    values["vth_wlo_v"] += 0.0085
    assert crossings.ladder_error_mv(reader_for(values)) == pytest.approx(3.0)


def test_leakage_as_phase_error():
    values = {"iup_min_ua": 380.0, "iup_max_ua": 420.0, "leak_idle_low_na": -125.0,
              "leak_idle_high_na": 20.0}
    reader = reader_for(values, bench_name="cp_dc_tb")
    assert crossings.leakage_ps(reader) == pytest.approx(1.0)


def test_icp_r0_against_the_reference():
    here = Figures(bench({"iup_min_ua": 1, "iup_max_ua": 1}), "iup_min_ua = 430\niup_max_ua = 450\n")
    filter_here = Figures(bench({"r0": 1}), "r0 = 5000\n")
    typical = Figures(bench({"iup_min_ua": 1, "iup_max_ua": 1}), "iup_min_ua = 380\niup_max_ua = 420\n")
    filter_typical = Figures(bench({"r0": 1}), "r0 = 5000\n")
    outcomes = {"cp_dc_tb": Outcome(figures=here), "filter_values": Outcome(figures=filter_here)}
    reference = {"cp_dc_tb": Outcome(figures=typical), "filter_values": Outcome(figures=filter_typical)}
    reader = Reader("filter_values", outcomes, reference, crossings.CROSSINGS["ss_cold"])
    assert crossings.icp_r0_shift_pct(reader) == pytest.approx(10.0)
    reader = Reader("filter_values", outcomes, {}, crossings.CROSSINGS["ss_cold"])
    with pytest.raises(CrossingError, match="not run at tt"):
        crossings.icp_r0_shift_pct(reader)


def test_window_trips_from_offset_and_hysteresis():
    values = {"whi_offset_mv": 4.0, "whi_hyst_mv": 6.0, "wlo_offset_mv": -2.0, "wlo_hyst_mv": 8.0}
    high, low = crossings.window_trips(reader_for(values, crossing="ff_cold_wcs_rc"))
    assert high == pytest.approx(0.85 * 1.26 / 1.2 + 0.007)
    assert low == pytest.approx(0.33 * 1.26 / 1.2 - 0.006)


def test_divide_error_reads_the_bench_frequency():
    fin = crossings.BENCHES["cml_chain_tb"].params["fin"]
    values = {"f1_ghz": fin / 2e9, "f2_ghz": fin / 4e9 * 1.02}
    reader = reader_for(values, bench_name="cml_chain_tb")
    assert crossings.divide_error_pct(reader, 1, "cml_chain_tb") == pytest.approx(0.0, abs=1e-9)
    assert crossings.divide_error_pct(reader, 2, "cml_chain_tb") == pytest.approx(2.0)
    # a stage that divides by 3 instead of 2
    values["f1_ghz"] = fin / 3e9
    reader = reader_for(values, bench_name="cml_chain_tb")
    assert crossings.divide_error_pct(reader, 1, "cml_chain_tb") == pytest.approx(-100 / 3)


# checks and verdicts

def test_check_bounds():
    reader = reader_for({"swing_mv": 399.0})
    check = Check("swing", lambda r: r.last("swing_mv"), "mV", 400, None)
    assert check.evaluate(reader) == (399.0, False, "")
    check = Check("swing", lambda r: r.last("swing_mv"), "mV", None, 400)
    assert check.evaluate(reader) == (399.0, True, "")
    assert Check("q", None, "fC", -1.2, 1.2).limit_text() == "within ±1.2 fC"
    assert Check("monotonic", None, "", 1, 1).limit_text() == "equal to 1"
    assert Check("duty", None, "%", 40, 60).limit_text() == "40 to 60 %"


def test_check_without_a_figure_fails():
    reader = reader_for({"swing_mv": 590.0})
    value, passed, reason = Check("vce", lambda r: r.last("vce_max"), "V", None, 1.6).evaluate(reader)
    assert value is None and not passed and "not among" in reason


def test_a_failed_run_fails_every_row_that_reads_it():
    crossing = "ss_cold"
    row = Row("probe", "probe_tb", (Check("swing", lambda r: r.last("swing_mv"), "mV", 400, None, key=True),))
    outcomes = {crossing: {"probe_tb": Outcome(error="timestep too small", cpu=3.0)}}
    verdicts = crossings.judge([row], [crossing], outcomes)
    assert not verdicts[row, crossing][0].passed
    assert crossings.cell(row, crossing, outcomes, verdicts) == "run failed: timestep too small"
    lines = crossings.failures([row], [crossing], outcomes, verdicts)
    assert lines == ["probe (probe_tb) at ss_cold did not run: timestep too small"]
    assert crossings.cell(row, "ff_hot_low", outcomes, verdicts={}) == "run failed: not run"


def test_cell_names_a_failing_figure_beside_the_key():
    crossing = "ss_cold"
    row = Row("probe", "probe_tb", (
        Check("swing", lambda r: r.last("swing_mv"), "mV", 400, None, key=True),
        Check("vce", lambda r: r.last("vce_max"), "V", None, 1.6),
    ))
    figures = Figures(bench({"swing_mv": 1, "vce_max": 1}), "swing_mv = 590\nvce_max = 1.72\n")
    outcomes = {crossing: {"probe_tb": Outcome(figures=figures)}}
    verdicts = crossings.judge([row], [crossing], outcomes)
    assert crossings.cell(row, crossing, outcomes, verdicts) == "590 mV: **fail** (1.72 V)"


def test_every_row_reads_only_printed_names():
    outcomes = {}
    for name, item in crossings.BENCHES.items():
        log = "\n".join(f"{printed} = 1.0" for printed, count in item.printed.items() for _ in range(count))
        outcomes[name] = Outcome(figures=Figures(item, log))
    for row in crossings.ROWS:
        reader = Reader(row.bench, outcomes, outcomes, crossings.CROSSINGS["rails_split_a"])
        for check in row.checks:
            value, _, reason = check.evaluate(reader)
            assert value is not None and math.isfinite(value), (row.block, check.text, reason)


def test_every_bench_deck_takes_its_parameters():
    for item in crossings.BENCHES.values():
        text = (ngspice.ROOT / "benches" / item.deck).read_text()
        text = crossings.set_params(text, item.params) if item.params else text
        for name, value in item.params.items():
            assert f".param {name}={value:.12g}" in text
        for cell_name in item.cells:
            assert (ngspice.ROOT / "ip" / f"{cell_name}.sp").exists()
    assert crossings.BENCHES["cml_chain_margin"].params["fin"] == pytest.approx(22.917e9, rel=1e-4)


def test_selection_by_block_and_bench():
    rows = crossings.select(crossings.ROWS, blocks=["loop_filter"])
    assert [row.bench for row in rows] == ["cp_lock_tb", "filter_values"]
    assert crossings.needed(rows) == (["cp_lock_tb", "filter_values", "cp_dc_tb"], ["cp_dc_tb", "filter_values"])
    rows = crossings.select(crossings.ROWS, benches=["fbpath_tb"])
    assert [row.block for row in rows] == ["cml2cmos", "tspc_div2", "ref_buffer"]
    assert crossings.needed(rows) == (["fbpath_tb"], [])
    assert crossings.select(crossings.ROWS, blocks=["pll_analog"]) == []


def test_report_says_how_it_was_made():
    row = Row("probe", "out_buffer_tb", (Check("swing", lambda r: r.last("swing_mv"), "mV", 400, None, key=True),))
    figures = Figures(bench({"swing_mv": 1}), "swing_mv = 380\n")
    outcomes = {"ss_cold": {"out_buffer_tb": Outcome(figures=figures, cpu=1.5)}}
    verdicts = crossings.judge([row], ["ss_cold"], outcomes)
    text = crossings.report([row], ["ss_cold"], outcomes, verdicts)
    assert text.splitlines()[0].startswith("<!-- Generated by `make crossings` (sim/crossings.py)")
    assert "| probe | out_buffer_tb | swing | 380 mV: **fail** |" in text
    assert "The runs took 2 CPU seconds in all" in text
    assert "- probe (out_buffer_tb) at ss_cold: swing is 380 mV, against at least 400 mV" in text


# corner headers

def test_header_from_a_dict_matches_the_named_corner():
    typical = dict(ngspice.corners()["tt"])
    assert ngspice.header_text(typical) == ngspice.header_text("tt")


def test_crossing_header_lines():
    header = ngspice.header_text(crossings.CROSSINGS["ss_hot_bcs_rc"]).splitlines()
    assert header[0] == "* ss_hot_bcs_rc"
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in header)
    assert any(line.endswith("cornerRES.lib res_bcs") for line in header)
    assert any(line.endswith("cornerCAP.lib cap_bcs") for line in header)
    assert any(line.endswith("cornerHBT.lib hbt_wcs") for line in header)
    assert ".temp 105" in header
    assert ".param vdd=1.14" in header
    assert ".param vcc=2.375" in header


def test_crossings_differ_from_the_ci_corners():
    ci = ngspice.corners()
    keys = ("process", "res", "cap", "hbt", "temp", "vdd")
    for corner in crossings.CROSSINGS.values():
        for other in ci.values():
            same = all(corner.get(key, "typ") == other.get(key, "typ") for key in keys)
            assert not (same and corner["params"] == other["params"]), corner["name"]


# saved outcomes

def test_saved_outcomes_round_trip(tmp_path):
    item = crossings.BENCHES["out_buffer_tb"]
    log = "\n".join(f"{name} = {index + 1.5}" for index, name in enumerate(item.printed))
    outcomes = {"ss_cold": {"out_buffer_tb": Outcome(figures=Figures(item, log), cpu=2.5),
                            "vco_tb": Outcome(error="timestep too small", cpu=4.0)}}
    crossings.save(outcomes, tmp_path / "outcomes.json")
    loaded = crossings.load(tmp_path / "outcomes.json")
    assert loaded["ss_cold"]["out_buffer_tb"].figures.last("swing_mv") == 1.5
    assert loaded["ss_cold"]["out_buffer_tb"].cpu == 2.5
    assert loaded["ss_cold"]["vco_tb"].figures is None
    assert loaded["ss_cold"]["vco_tb"].error == "timestep too small"


def test_saved_outcomes_that_no_longer_match_fail(tmp_path):
    path = tmp_path / "outcomes.json"
    path.write_text('{"ss_cold": {"out_buffer_tb": {"values": {"swing_mv": [590.0]}, "error": "", "cpu": 1}}}')
    outcome = crossings.load(path)["ss_cold"]["out_buffer_tb"]
    assert outcome.figures is None and "do not match" in outcome.error
    with pytest.raises(CrossingError, match="no saved outcomes"):
        crossings.load(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(CrossingError, match="no saved outcomes"):
        crossings.load(tmp_path / "garbled.json")


def test_last_step_names_where_a_deck_stopped():
    log = "\n".join([
        "running vdd offset -0.06 V",
        " meas tran tfb when v(fb)=vexprint1 rise=4 failed!",
        "running vdd offset 0.06 V",
        "running vdd offset 0 V",
        "Error: measure  tfb  when(WHEN) : out of interval",
    ])
    error = "Error: measure  tfb  when(WHEN) : out of interval"
    assert crossings.last_step(log, error) == "running vdd offset -0.06 V"
    log = "running 300 ns from 0.3 V\nrunning 300 ns from 0.6 V\ndoAnalyses: TRAN:  Timestep too small\n"
    assert crossings.last_step(log, "doAnalyses: TRAN:  Timestep too small") == "running 300 ns from 0.6 V"
    assert crossings.last_step("Error: unknown subckt: x1\n", "Error: unknown subckt: x1") == ""


def test_partial_runs_keep_their_own_saved_file(tmp_path):
    assert crossings.saved_path(tmp_path, True).name == "outcomes.json"
    assert crossings.saved_path(tmp_path, False).name == "outcomes_partial.json"
