"""Logic cases around the loop plant"""

import functools
import json
import math

import cocotb
from cocotb.triggers import RisingEdge, Timer

from harness import (BAND, CONTROL, COUNT_HIGH, COUNT_LOW, DEFAULT_CONTROL, DIVIDE, LOSSES, OUTPUTS,
                     OVERRIDE, OVERRIDE_ON, RECAL, SEARCHES, STANDBY, STATUS, STEPS, Harness,
                     load_table, nearest_bands, record, require, results_path)

REF_10G = 312.5e6
REF_10G3125 = 322.265625e6
COLD_LOCK_LIMIT = 6000      # reference cycles
RELOCK_LIMIT = 2000
RESEARCH_LIMIT = 12000
RELOCK_TIME = 1.5e-6       # the specification's relock row
DRIFT_TIME = 20e-6
TABLE = load_table()


def case(title):
    """Run one case with its own plant, print its progress and record the outcome."""
    def decorate(function):
        @functools.wraps(function)
        async def run(dut):
            name = function.__name__
            print(f"case {name}: {title}", flush=True)
            harnesses = []

            def begin(fref):
                harness = Harness(dut, TABLE, fref)
                harnesses.append(harness)
                return harness

            try:
                detail = await function(dut, begin)
            except Exception as error:
                cycles = harnesses[-1].cycle if harnesses else 0
                record(name, False, f"{error} (after {cycles} reference cycles)")
                print(f"case {name}: FAIL, {error} (after {cycles} reference cycles)", flush=True)
                raise
            finally:
                for harness in harnesses:
                    harness.stop()
            record(name, True, detail)
            print(f"case {name}: pass, {detail}", flush=True)
        return cocotb.test()(run)
    return decorate


async def cold_start(begin, fref, limit=COLD_LOCK_LIMIT):
    harness = begin(fref)
    await harness.start()
    cycles = await harness.until(lambda: harness.locked, limit, "lock")
    return harness, cycles


async def hold_lock(harness, windows=4):
    """Lock must hold for a number of count windows."""
    for _ in range(windows):
        await harness.cycles(256)
        require(harness.locked, f"lock dropped at reference cycle {harness.cycle}")


def check_output(harness, fref):
    target = DIVIDE * fref
    error = harness.frequency_error_ppm(target)
    require(abs(error) < 100, f"output {harness.output_frequency() / 1e9:.6f} GHz is {error:.0f} ppm "
                              f"from {target / 1e9:.6f} GHz")
    require(0.33 < harness.plant.vtune < 0.85, f"vtune {harness.plant.vtune:.3f} V is outside the window")
    return error


# reset


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit known during reset and after its release."""
    print("case reset_outputs: unknown output bits in reset and after", flush=True)
    unknown = set()

    def sample():
        for name in OUTPUTS:
            text = str(getattr(dut.dut, name).value)
            for bit, level in enumerate(reversed(text)):
                if level not in "01":
                    unknown.add((name, bit))

    dut.rst_n.value = 0
    for _ in range(2):
        await RisingEdge(dut.ref_clk)
    await Timer(100, unit="ps")
    sample()
    for _ in range(16):
        await RisingEdge(dut.ref_clk)
    sample()
    dut.rst_n.value = 1
    for count in (4, 16, 64):
        for _ in range(count):
            await RisingEdge(dut.ref_clk)
        await Timer(100, unit="ps")
        sample()
    names = sorted(f"{name}[{bit}]" for name, bit in unknown)
    with results_path().open("a") as handle:
        handle.write(json.dumps({"reset_unknown_bits": len(unknown), "bits": names}) + "\n")
    print(f"case reset_outputs: {len(unknown)} unknown output bits {names}", flush=True)


# cases


@case("cold start at 312.5 MHz, lock at 10.0 GHz")
async def cold_start_10g(dut, begin):
    harness, cycles = await cold_start(begin, REF_10G)
    expected = nearest_bands(TABLE, DIVIDE * REF_10G)
    require(harness.band in expected, f"band {harness.band}, expected one of {sorted(expected)}")
    await hold_lock(harness)
    error = check_output(harness, REF_10G)
    harness.check_releases()
    require(not harness.state["cal_fail"], "cal_fail raised")
    count = await harness.read(COUNT_LOW) | (await harness.read(COUNT_HIGH)) << 8
    require(255 <= count <= 257, f"count register reads {count} in lock")
    return (f"lock after {cycles} reference cycles in band {harness.band}, vtune {harness.plant.vtune:.3f} V, "
            f"{error:+.2f} ppm")


@case("cold start at 322.265625 MHz, lock at 10.3125 GHz")
async def cold_start_10g3125(dut, begin):
    harness, cycles = await cold_start(begin, REF_10G3125)
    expected = nearest_bands(TABLE, DIVIDE * REF_10G3125)
    require(harness.band in expected, f"band {harness.band}, expected one of {sorted(expected)}")
    await hold_lock(harness)
    error = check_output(harness, REF_10G3125)
    harness.check_releases()
    return (f"lock after {cycles} reference cycles in band {harness.band}, vtune {harness.plant.vtune:.3f} V, "
            f"{error:+.2f} ppm")


@case("references no band reaches raise cal_fail and never lock")
async def no_band(dut, begin):
    details = []
    below = TABLE(0, 0.0) * 0.97 / DIVIDE
    above = TABLE(15, 1.2) * 1.03 / DIVIDE
    for fref, end in ((below, 0), (above, 15)):
        harness = begin(fref)
        await harness.start()
        cycles = await harness.until(lambda: harness.state.get("cal_fail"), COLD_LOCK_LIMIT, "cal_fail")
        await harness.cycles(1024)
        require(not harness.lock_changes, f"lock claimed at {fref / 1e6:.1f} MHz: {harness.lock_changes}")
        require(harness.state["cal_fail"], "cal_fail dropped")
        require(harness.band == end, f"band {harness.band} at {fref / 1e6:.1f} MHz, expected end code {end}")
        status = await harness.read(STATUS)
        require(status & 0x03 == 0x02, f"status reads {status:#04x}, expected cal_fail without lock")
        harness.stop()
        details.append(f"{fref / 1e6:.1f} MHz: cal_fail after {cycles} cycles at band {end}")
    return ", ".join(details)


@case("a target between two band centres and at each end code")
async def band_edges(dut, begin):
    middle = math.sqrt(TABLE(10, 0.6) * TABLE(11, 0.6))
    details = []
    for label, target in (("between 10 and 11", middle), ("band 0", TABLE(0, 0.6)),
                          ("band 15", TABLE(15, 0.6))):
        fref = target / DIVIDE
        harness, cycles = await cold_start(begin, fref)
        expected = nearest_bands(TABLE, target)
        require(harness.band in expected, f"{label}: band {harness.band}, expected one of {sorted(expected)}")
        await hold_lock(harness, 2)
        check_output(harness, fref)
        require(not harness.state["at_end"], f"{label}: at_end raised in lock")
        details.append(f"{label}: band {harness.band} at {harness.plant.vtune:.3f} V after {cycles} cycles")
        if label != "band 15":
            harness.stop()

    # drift past the top band: flag at the end code, then fail once no band reaches
    target = TABLE(15, 0.6)
    flagged = shift_for(15, 1.0, target)
    beyond = shift_for(15, 1.2, target) - 0.012
    await ramp(harness, 0.0, flagged, 4000)
    await harness.until(lambda: harness.state["at_end"], 1024, "at_end")
    await harness.cycles(1024)
    require(harness.locked and harness.band == 15, f"lock {harness.locked} in band {harness.band} at the end code")
    await ramp(harness, flagged, beyond, 2000)
    await harness.until(lambda: harness.state["cal_fail"], RESEARCH_LIMIT, "cal_fail beyond the top band")
    require(harness.band == 15 and not harness.locked, f"band {harness.band}, lock {harness.locked} at cal_fail")
    details.append(f"drift past band 15: at_end at {flagged * 100:+.2f}%, cal_fail at {beyond * 100:+.2f}%")
    return ", ".join(details)


def shift_for(band, vtune, target):
    """Temperature shift that puts the lock point of a band at a given vtune."""
    return target / TABLE(band, vtune) - 1.0


async def ramp(harness, start, end, cycles):
    steps = cycles // 16
    for index in range(1, steps + 1):
        harness.plant.temperature_shift = start + (end - start) * index / steps
        await harness.cycles(16)


@case("temperature drift walks vtune out of the window, the band steps and lock returns")
async def drift(dut, begin):
    harness, _ = await cold_start(begin, REF_10G)
    target = DIVIDE * REF_10G
    first = harness.band
    details = []
    for vtune, band, direction in ((0.95, first, 1), (0.25, first + 1, -1)):
        end = shift_for(band, vtune, target)
        await ramp(harness, harness.plant.temperature_shift, end, 10000)
        await harness.until(lambda: harness.locked and harness.band != band, RELOCK_LIMIT * 2,
                            "band step and lock")
        require(harness.band == band + direction, f"band {harness.band} after drift from {band}")
        await hold_lock(harness, 2)
        check_output(harness, REF_10G)
        details.append(f"shift {end * 100:+.2f}%: band {band} to {harness.band}, vtune {harness.plant.vtune:.3f} V")
    steps = await harness.read(STEPS)
    require(steps == 2, f"step counter reads {steps}, expected 2")
    harness.check_releases()
    return ", ".join(details)


@case("a loss of lock before the window flags hold leaves the monitor armed, and it steps in lock wait")
async def monitor_after_loss(dut, begin):
    # In the plant the flags always hold before a drift drops lock, so they are held low until
    # the loss to reach that order.
    harness, _ = await cold_start(begin, REF_10G)
    band = harness.band
    target = DIVIDE * REF_10G
    harness.held_low = {"vt_lo", "vt_hi"}
    beyond = target * (1 - 0.009) / TABLE(band, 1.2) - 1.0
    await ramp(harness, 0.0, beyond, 2000)
    lost = await harness.until(lambda: not harness.locked, 4000, "loss of lock at the rail")
    rail = harness.plant.c0

    # bring the lock point into the next band's window and let the flags through
    changes = len(harness.lock_changes)
    harness.plant.temperature_shift = shift_for(band + 1, 0.6, target)
    harness.held_low = set()
    stepped = await harness.until(lambda: harness.band != band, 1000, "monitor step in lock wait")
    require(len(harness.lock_changes) == changes, f"lock changed before the step: {harness.lock_changes[changes:]}")
    require(harness.band == band + 1, f"band {harness.band} after the step from {band}")
    relock = await harness.until(lambda: harness.locked, RELOCK_LIMIT, "lock after the step")
    await hold_lock(harness, 1)
    check_output(harness, REF_10G)
    counters = [await harness.read(address) for address in (STEPS, LOSSES, SEARCHES)]
    require(counters == [1, 1, 1], f"steps, losses and searches read {counters}, expected 1, 1 and 1")
    return (f"loss {lost} cycles into the drift with c0 at {rail:.3f} V, band {band} to {band + 1} "
            f"{stepped} cycles after the flags came through, lock {relock} cycles later")


async def park(harness, band):
    """Enter standby and check the park: pump and bias held, band kept."""
    await harness.write(CONTROL, DEFAULT_CONTROL | STANDBY)
    await harness.until(lambda: not harness.state["en_vco"], 64, "parking")
    await harness.cycles(400)
    state = harness.state
    require(not (state["en_div"] or state["run"] or state["preset"] or state["lock"] or state["en_out"]),
            f"not parked: {state}")
    require(state["en_cp"] and state["en_bias"] and state["pfd_rst"], f"pump or bias not held: {state}")
    require(harness.band == band, f"band {harness.band} in standby, expected {band}")


@case("standby and wake in each zone, band kept, detector released mid-cycle")
async def standby_zones(dut, begin):
    harness, _ = await cold_start(begin, REF_10G)
    band = harness.band
    details = []
    for point, zone, level in ((0.6, 1, (True, False)), (0.42, 0, (False, False)), (0.78, 2, (False, True))):
        shift = shift_for(band, point, DIVIDE * REF_10G)
        await ramp(harness, harness.plant.temperature_shift, shift, 2000)
        await harness.until(lambda: harness.locked, RELOCK_LIMIT, "lock before standby")
        await harness.cycles(64)
        vtune = harness.plant.vtune

        # enter standby
        await park(harness, band)
        status = await harness.read(STATUS)
        require(status & 0x08, f"status {status:#04x} does not show standby")
        require((status >> 5) & 3 == zone, f"zone {(status >> 5) & 3} recorded at {vtune:.3f} V, expected {zone}")

        # wake and relock
        harness.releases.clear()
        harness.preset_levels.clear()
        await harness.write(CONTROL, DEFAULT_CONTROL)
        start = harness.cycle
        cycles = await harness.until(lambda: harness.locked, RELOCK_LIMIT, "relock")
        levels = {(lvl0, lvl1) for _, lvl0, lvl1 in harness.preset_levels}
        require(levels == {level}, f"preset levels {levels} on wake, expected {level}")
        require(len(harness.releases) == 1, f"{len(harness.releases)} detector releases on wake")
        harness.check_releases()
        require(harness.band == band, f"band {harness.band} after wake, expected {band}")
        check_output(harness, REF_10G)
        settled = harness.settled(start, DIVIDE * REF_10G)
        details.append(f"zone {zone} at {vtune:.3f} V: settled {settled} and locked {cycles} cycles after "
                       f"wake, detector released at {harness.releases[0]:.2f} T")
    return ", ".join(details)


async def wake_at(harness, band, level, delay, flag):
    """Park, wake with the divider's first edge moved by delay, and check the relock."""
    await harness.until(lambda: harness.locked, RELOCK_LIMIT, "lock before standby")
    await harness.cycles(1024)
    steps = await harness.read(STEPS)
    await park(harness, band)

    # wake with the first edge moved
    harness.plant.start_delay = delay
    harness.releases.clear()
    harness.preset_levels.clear()
    harness.first_errors.clear()
    harness.watch()
    await harness.write(CONTROL, DEFAULT_CONTROL)
    cycles = await harness.until(lambda: harness.locked, RELOCK_LIMIT, "relock")
    c0, vtune, held = harness.extremes["c0"], harness.extremes["vtune"], harness.flag_runs[flag]
    harness.plant.start_delay = 0.0

    # check the wake and the relock
    levels = {(lvl0, lvl1) for _, lvl0, lvl1 in harness.preset_levels}
    require(levels == {level}, f"preset levels {levels} on wake, expected {level}")
    require(len(harness.releases) == 1, f"{len(harness.releases)} detector releases on wake")
    harness.check_releases()
    require(harness.first_errors, "no detector error after the release")
    await hold_lock(harness, 1)
    require(harness.band == band, f"band {harness.band} after wake, expected {band}")
    moved = await harness.read(STEPS)
    require(moved == steps, f"step counter moved from {steps} to {moved} on wake")
    error = check_output(harness, REF_10G)
    return (f"first error {harness.first_errors[0] * 1e12:+.1f} ps, c0 {c0[0]:.4f} to {c0[1]:.4f} V, "
            f"vtune {vtune[0]:.3f} to {vtune[1]:.3f} V, {flag} held {held} cycles at most, detector released "
            f"at {harness.releases[0]:.2f} T, lock {cycles} cycles after wake, {error:+.2f} ppm")


@case("wake with the lock point near each window edge and the first feedback edge 200 ps early or late")
async def wake_window_edges(dut, begin):
    harness, _ = await cold_start(begin, REF_10G)
    band = harness.band
    details = []
    for point, flag, level in ((0.84, "vt_hi", (False, True)), (0.34, "vt_lo", (False, False))):
        await ramp(harness, harness.plant.temperature_shift, shift_for(band, point, DIVIDE * REF_10G), 4000)
        for delay in (-200e-12, 200e-12):
            detail = await wake_at(harness, band, level, delay, flag)
            details.append(f"{point:.2f} V, first edge {delay * 1e12:+.0f} ps: {detail}")
    return f"band {band} kept, " + ", ".join(details)


def first_run(entries):
    """The entries of consecutive reference cycles from the first one."""
    run = entries[:1]
    for entry in entries[1:]:
        if entry[0] != run[-1][0] + 1:
            break
        run.append(entry)
    return run


async def wake_after_drift(begin, before, after, level, direction):
    """Lock, drift in lock to one lock point, park, drift on past the window edge, and wake.

    The wake must step the band once toward the window without a new search, and the output must
    be within 100 ppm and 10 ps and stay there within the relock row's 1.5 us of the wake.
    """
    harness, _ = await cold_start(begin, REF_10G)
    band = harness.band
    target = DIVIDE * REF_10G

    # a slow drift in lock, 20 us long, that leaves the lock point inside the window
    await ramp(harness, 0.0, shift_for(band, before, target), round(DRIFT_TIME * REF_10G))
    await hold_lock(harness, 2)
    steps = await harness.read(STEPS)
    require(harness.band == band and steps == 0, f"band {harness.band} and {steps} steps after the drift in lock")
    parked_at = harness.plant.c0

    # park, and drift on while parked until the lock point is past the window edge
    await park(harness, band)
    await ramp(harness, harness.plant.temperature_shift, shift_for(band, after, target), 256)

    # wake, and follow the relock
    harness.releases.clear()
    harness.preset_levels.clear()
    await harness.write(CONTROL, DEFAULT_CONTROL)
    start = harness.cycle
    harness.watch()
    cycles = await harness.until(lambda: harness.locked, RESEARCH_LIMIT, "lock after the wake")
    await hold_lock(harness, 1)
    settled = harness.settled(start, target)
    steps, searches = await harness.read(STEPS), await harness.read(SEARCHES)
    wakes = first_run(harness.preset_levels)
    detail = (f"band {band} at {parked_at:.3f} V in standby, lock point {after:.3f} V at the wake: settled "
              f"{settled * 1e6 / REF_10G:.2f} us and locked {cycles * 1e6 / REF_10G:.2f} us after the wake in band "
              f"{harness.band}, {steps} steps, {searches} searches, c0 {harness.extremes['c0'][0]:.3f} to "
              f"{harness.extremes['c0'][1]:.3f} V")
    require(settled <= RELOCK_TIME * REF_10G, f"{detail}: settled later than {RELOCK_TIME * 1e6:.1f} us")
    require(harness.band == band + direction, f"{detail}: expected band {band + direction}")
    require(steps == 1 and searches == 1, f"{detail}: expected one step and one search")
    require({(lvl0, lvl1) for _, lvl0, lvl1 in wakes} == {level}, f"{detail}: wake preset levels {wakes[:1]}")
    harness.check_releases()
    check_output(harness, REF_10G)
    return detail


@case("wake after a drift in standby past the high window edge: one band step, relock within 1.5 us")
async def wake_after_drift_high(dut, begin):
    return await wake_after_drift(begin, 0.84, 0.86, (False, True), 1)


@case("wake after a drift in standby past the low window edge: one band step, relock within 1.5 us")
async def wake_after_drift_low(dut, begin):
    return await wake_after_drift(begin, 0.34, 0.32, (False, False), -1)


@case("the check after the search keeps the end band with the lock point near its window edge")
async def check_window_edges(dut, begin):
    details = []
    for band, point, flag in ((15, 0.84, "vt_hi"), (0, 0.34, "vt_lo")):
        target = TABLE(band, 0.6)
        fref = target / DIVIDE
        harness = begin(fref)
        harness.plant.temperature_shift = shift_for(band, point, target)
        await harness.start()

        # follow C0 from the release after the search
        await harness.until(lambda: harness.state["preset"], COLD_LOCK_LIMIT, "preset")
        await harness.until(lambda: not harness.state["preset"], COLD_LOCK_LIMIT, "release after the search")
        harness.watch()
        cycles = await harness.until(lambda: harness.locked, COLD_LOCK_LIMIT, "lock")
        c0, held = harness.extremes["c0"], harness.flag_runs[flag]

        require(harness.band == band, f"band {harness.band}, expected {band}")
        require(not harness.state["cal_fail"], "cal_fail raised")
        steps = await harness.read(STEPS)
        require(steps == 0, f"step counter reads {steps} after the search, expected 0")
        await hold_lock(harness, 1)
        check_output(harness, fref)
        details.append(f"band {band} locking at {point:.2f} V: c0 {c0[0]:.4f} to {c0[1]:.4f} V from the "
                       f"release, {flag} held {held} cycles at most, no step, lock {cycles} cycles after the "
                       f"release")
        harness.stop()
    return ", ".join(details)


@case("wake after the reference changed rate reruns the search")
async def wake_new_rate(dut, begin):
    harness, _ = await cold_start(begin, REF_10G)
    band = harness.band
    await harness.write(CONTROL, DEFAULT_CONTROL | STANDBY)
    await harness.until(lambda: not harness.state["en_vco"], 64, "parking")
    harness.set_reference(REF_10G3125)
    await harness.cycles(200)
    await harness.write(CONTROL, DEFAULT_CONTROL)
    cycles = await harness.until(lambda: harness.locked and harness.band != band, RESEARCH_LIMIT,
                                 "lock at the new rate")
    expected = nearest_bands(TABLE, DIVIDE * REF_10G3125)
    require(harness.band in expected, f"band {harness.band}, expected one of {sorted(expected)}")
    await hold_lock(harness, 2)
    error = check_output(harness, REF_10G3125)
    searches = await harness.read(SEARCHES)
    require(searches == 2, f"search counter reads {searches}, expected 2")
    require(not harness.state["cal_fail"], "cal_fail raised")
    harness.check_releases()
    return f"band {band} to {harness.band}, lock {cycles} cycles after wake, {error:+.2f} ppm"


@case("loss of lock and its recovery with the band held by the override")
async def loss_of_lock(dut, begin):
    harness = begin(REF_10G)
    await harness.start()
    band = min(nearest_bands(TABLE, DIVIDE * REF_10G))
    await harness.write(OVERRIDE, band)
    await harness.write(CONTROL, DEFAULT_CONTROL | OVERRIDE_ON | RECAL)
    await harness.until(lambda: harness.locked, COLD_LOCK_LIMIT, "lock on the override band")
    await hold_lock(harness, 2)
    before = await harness.read(SEARCHES)

    # move the reference out of the band's reach
    harness.set_reference(REF_10G3125)
    lost = await harness.until(lambda: not harness.locked, 2048, "loss of lock")
    losses = await harness.read(LOSSES)
    require(losses == 1, f"loss counter reads {losses}, expected 1")

    # bring it back
    await harness.cycles(1024)
    require(not harness.locked, "lock claimed while the reference is out of reach")
    harness.set_reference(REF_10G)
    back = await harness.until(lambda: harness.locked, RELOCK_LIMIT * 2, "lock after the reference returns")
    await hold_lock(harness, 2)
    check_output(harness, REF_10G)
    require(harness.band == band, f"band {harness.band}, expected the override {band}")
    searches = await harness.read(SEARCHES)
    require(searches == before, f"search counter moved from {before} to {searches} under the override")
    return f"loss {lost} cycles after the move, lock {back} cycles after the return, band {band}"


@case("register writes and reads, and the band override")
async def registers(dut, begin):
    harness = begin(REF_10G)
    await harness.start()
    expected = {CONTROL: DEFAULT_CONTROL, OVERRIDE: 0x08, STEPS: 0, LOSSES: 0}
    for address, value in expected.items():
        data = await harness.read(address)
        require(data == value, f"register {address} reads {data:#04x} after reset, expected {value:#04x}")

    # read back, read-only and self-clearing bits
    await harness.write(OVERRIDE, 0xAB)
    data = await harness.read(OVERRIDE)
    require(data == 0x0B, f"override reads {data:#04x}, expected 0x0b")
    await harness.write(STEPS, 0xFF)
    data = await harness.read(STEPS)
    require(data == 0, f"step counter reads {data:#04x} after a write")

    # force a band
    await harness.write(OVERRIDE, 7)
    await harness.write(CONTROL, DEFAULT_CONTROL | OVERRIDE_ON | RECAL)
    data = await harness.read(CONTROL)
    require(data == DEFAULT_CONTROL | OVERRIDE_ON, f"control reads {data:#04x}, recal should clear")
    await harness.until(lambda: harness.band == 7, 512, "override band")
    await harness.cycles(4000)
    require(harness.band == 7, f"band {harness.band} under the override")
    require(not harness.state["cal_fail"], "cal_fail raised under the override")
    data = await harness.read(BAND)
    require(data == 7, f"band register reads {data}")

    # release the override, then restart the search halfway through
    before = await harness.read(SEARCHES)
    await harness.write(CONTROL, DEFAULT_CONTROL | RECAL)
    await harness.cycles(600)
    status = await harness.read(STATUS)
    require(status & 0x10, f"status {status:#04x} does not show the search")
    await harness.write(CONTROL, DEFAULT_CONTROL | RECAL)
    await harness.until(lambda: harness.locked, COLD_LOCK_LIMIT, "lock after the override")
    searches = await harness.read(SEARCHES)
    require(searches == before + 2, f"search counter reads {searches}, expected {before + 2}")
    expected = nearest_bands(TABLE, DIVIDE * REF_10G)
    require(harness.band in expected, f"band {harness.band} after the search, expected one of {sorted(expected)}")

    # disable turns everything off
    await harness.write(CONTROL, DEFAULT_CONTROL & ~1)
    await harness.cycles(16)
    state = harness.state
    on = [name for name in ("en_bias", "en_vco", "en_div", "run", "en_cp", "en_out", "preset", "lock") if state[name]]
    require(not on, f"still on after disable: {on}")
    require(state["pfd_rst"], "detector not held after disable")
    return f"override to band 7 held for 4000 cycles, restarted search after release ends in band {harness.band}"
