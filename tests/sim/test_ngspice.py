"""ngspice runner tests"""

import pytest

from sim import ngspice

DECK = """* start nodes
.subckt chain a b vdd vss
xr1 a mid vss rppd w=1u l=2u
xr2 mid b vss rppd w=1u l=2u
xm1 b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
vdd vdd 0 1.2
vsrc src 0 0.6
rin src a 50
xc a b vdd 0 chain
cb b 0 1f
.ic v(a)=0.6
.control
tran 1p 1n
.endc
.end
"""


def test_resistor_only_node_is_dropped():
    stamped = ngspice.stamped_nodes(DECK)
    assert "xc.mid" not in stamped
    assert {"a", "b", "src"} <= stamped


def test_source_only_node_is_dropped():
    assert "vdd" not in ngspice.stamped_nodes(DECK)


def test_startable_keeps_internal_nodes_of_kit_transistors():
    state = {"a": 0.6, "xc.mid": 0.5, "xc.xm1.s1": 0.0, "xc.xr1.dt": 0.0, "gone": 1.0}
    assert ngspice.startable(state, DECK) == {"a": 0.6, "xc.xm1.s1": 0.0}


def test_with_klu_follows_the_title():
    lines = ngspice.with_klu(DECK).splitlines()
    assert lines[0] == "* start nodes" and lines[1] == ".options klu"


def test_log_check_tells_errors_from_figures():
    ngspice.check_log("error1_mv = 3.2\nerror = 0.1\n")
    with pytest.raises(ngspice.SpiceError):
        ngspice.check_log("Error: unknown subckt: xbias\n")
    with pytest.raises(ngspice.SpiceError):
        ngspice.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_failed_run_reports_its_cpu(tmp_path):
    with pytest.raises(ngspice.SpiceError) as caught:
        ngspice.run("broken deck\nx1 a b missing_subcircuit\n.op\n.end\n", tmp_path, "broken")
    assert caught.value.cpu >= 0.0
