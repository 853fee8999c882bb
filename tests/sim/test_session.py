"""ngspice shared-library session tests"""

import json

import numpy as np
import pytest

from sim import ngspice, session
from sim.harness import SESSION, read_raw, reference_commands

try:
    session.library_path()
    HAVE_LIBRARY = True
except ngspice.SpiceError:
    HAVE_LIBRARY = False
needs_library = pytest.mark.skipif(not HAVE_LIBRARY, reason="no ngspice shared library")

RC = """* rc behind a delayed pulse
.param t_ref=1 t_stop=20n
vrefp src 0 pulse(0 1 {t_ref-50p} 100p 100p 1.5n 3.2n)
vrefn srcn 0 pulse(1 0 {t_ref-50p} 100p 100p 1.5n 3.2n)
vrst rst 0 pwl(0 1 {t_ref-1.6n} 1 {t_ref-1.5n} 0)
r1 src out 1k
c1 out 0 1p
r2 rst out 10k
.options method=trap
.tran 3p {t_stop} 0 3p
.control
save v(out) v(src)
run
wrdata out.txt v(out) v(src)
.endc
.end
"""


def test_split_deck_takes_the_control_block_out():
    text, commands = session.split_deck(RC)
    assert ".control" not in text and ".endc" not in text and "r1 src out 1k" in text
    assert commands == ["save v(out) v(src)", "run", "wrdata out.txt v(out) v(src)"]
    with pytest.raises(ngspice.SpiceError):
        session.split_deck("* no control\nr1 a 0 1k\n.end\n")


def test_near_allows_for_rounding_onto_a_breakpoint():
    assert session.near(7.4e-9, 7.4e-9)
    assert session.near(7.4e-9 * (1 - 1e-12), 7.4e-9)
    assert not session.near(7.397e-9, 7.4e-9)


@needs_library
def test_forked_run_goes_on_as_a_run_of_its_own(tmp_path):
    shared = RC.replace("t_stop=20n", "t_stop=1u")
    fork = session.Fork(shared, tmp_path, "first", 2e-9, 4e-9)
    first = np.loadtxt(tmp_path / "out.txt")
    assert fork.fork_time >= 2e-9 and first[-1, 0] == pytest.approx(4e-9, rel=1e-12)

    # move the reference to 6 ns and run the held copy to 20 ns
    own = RC.replace("t_ref=1", "t_ref=6e-09")
    fork.resume("second", reference_commands(own, fork.fork_time, 20e-9), 20e-9)
    second = np.loadtxt(tmp_path / "out.txt")
    assert fork.second_cpu >= 0.0

    # the same deck run alone, with the reference at 6 ns from the start
    alone = tmp_path / "alone"
    ngspice.run(own, alone, "alone")
    reference = np.loadtxt(alone / "out.txt")
    assert second.shape == reference.shape
    assert np.abs(second - reference).max() < 1e-12


@needs_library
def test_power_up_phases_cap_the_step_and_end_on_levels(tmp_path):
    deck = """* ramp into an rc
vin in 0 pwl(0 0 1u 1)
r1 in out 1k
c1 out 0 1p
.options method=gear
.control
tran 2n 3u 0 25n uic
set filetype=binary
write power_up.raw
.endc
.end
"""
    phases = [{"step": 4e-9, "until": [["v(out)", 0.25]], "by": 2e-6},
              {"step": 0.25e-9, "until": [["v(out)", 0.3]], "by": 2e-6}, {"step": 25e-9}]
    ngspice.run(deck, tmp_path, "ramp", program=[*SESSION, "power-up"], arguments=[json.dumps(phases)])
    ends = json.loads((tmp_path / "power_up_phases.json").read_text())["ends"]
    assert 0.25e-6 < ends[0] < ends[1] < 0.32e-6
    _, values = read_raw(tmp_path / "power_up.raw")
    steps = np.diff(values[:, 0])
    times = values[1:, 0]
    assert steps[times <= ends[0]].max() <= 4e-9 * (1 + 1e-9)
    assert steps[(times > ends[0] + 1e-12) & (times <= ends[1])].max() <= 0.25e-9 * (1 + 1e-9)
    assert steps[times > ends[1] + 1e-9].max() > 4e-9

