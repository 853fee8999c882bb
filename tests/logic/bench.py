"""Logic bench: cocotb in Icarus around the loop plant"""

import json
import os
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
sys.path.insert(0, str(ROOT))

from model.plant import TABLE_VARIABLE, BandTable, PlantError, table_path  # noqa: E402

CASES = ("cold_start_10g", "cold_start_10g3125", "no_band", "band_edges", "drift", "monitor_after_loss",
         "standby_zones", "wake_window_edges", "wake_after_drift_high", "wake_after_drift_low",
         "check_window_edges", "wake_new_rate", "loss_of_lock", "registers")
RESET = "reset_outputs"

# cases that fail today, kept in the bench and counted
KNOWN_MISSES = {}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate(work):
    """Build the RTL with the testbench, run every case, return the results file and cocotb's XML."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    table = table_path()
    try:
        BandTable.load(table)
    except PlantError as error:
        raise BenchError(str(error)) from error

    work.mkdir(parents=True, exist_ok=True)
    results = work / "logic_results.jsonl"
    report = work / "results.xml"
    for stale in (results, report):
        stale.unlink(missing_ok=True)

    print("building tauwake_ctrl and the testbench in Icarus", flush=True)
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "tb.sv"]
    runner.build(sources=sources, hdl_toplevel="tb", build_dir=work / "build", always=True,
                 timescale=("1ps", "1fs"), log_file=work / "build.log")

    print(f"running the cases with the band table {table}", flush=True)
    path = os.pathsep.join([str(ROOT), str(HERE), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="cases", hdl_toplevel="tb", build_dir=work / "build", test_dir=work,
                results_xml=str(report), seed=1,
                extra_env={"PYTHONPATH": path, "LOGIC_RESULTS": str(results), TABLE_VARIABLE: str(table),
                           "COCOTB_LOG_LEVEL": "WARNING"})
    if not report.is_file():
        raise BenchError("the simulator wrote no results")
    return results, report


def outcomes(report):
    """Pass or fail of each test in cocotb's XML report."""
    try:
        tree = ElementTree.parse(report)
    except (ElementTree.ParseError, OSError) as error:
        raise BenchError(f"results {report} can't be read: {error}") from error
    passed = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"results {report} hold a test without a name")
        failed = any(child.tag in ("failure", "error") for child in testcase)
        passed[name] = not failed and testcase.find("skipped") is None
    return passed


def reset_figure(results):
    if not results.is_file():
        raise BenchError("the reset test wrote no figure")
    for line in results.read_text().splitlines():
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"results line can't be read: {line!r}") from error
        if "reset_unknown_bits" in entry:
            unknown, bits = entry["reset_unknown_bits"], entry.get("bits")
            if not isinstance(unknown, int) or not isinstance(bits, list) or len(bits) != unknown:
                raise BenchError(f"the reset figure can't be read: {line}")
            return unknown, bits
    raise BenchError("the reset test wrote no figure")


def summary(passed, unknown, bits):
    """Report lines and the failure count; the reset test counts as a failure if it broke."""
    failed = [name for name in CASES if not passed[name]]
    if not passed[RESET]:
        failed.append(RESET)
    lines = ["results:"]
    for name in CASES:
        note = f" (listed miss: {KNOWN_MISSES[name]})" if name in KNOWN_MISSES else ""
        lines.append(f"  {name}: {'pass' if passed[name] else 'FAIL'}{note}")
    lines.append(f"  {RESET}: {'pass' if passed[RESET] else 'FAIL'}, unknown bits {', '.join(bits) or 'none'}")
    if failed:
        lines.append(f"misses: {', '.join(failed)}")
    lines += [f"failures = {len(failed)}", f"cases = {len(CASES)}", f"reset_unknown_bits = {unknown}"]
    return lines


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / "logic")
    started = time.monotonic()
    try:
        results, report = simulate(work)
        passed = outcomes(report)
        missing = [name for name in (RESET,) + CASES if name not in passed]
        if missing:
            raise BenchError(f"no result for {', '.join(missing)}")
        unknown, bits = reset_figure(results)
    except BenchError as error:
        print(f"logic bench can't run: {error}", flush=True)
        return 2

    print("\n".join(summary(passed, unknown, bits)), flush=True)
    print(f"cpu_seconds = {cpu_seconds():.1f}\nwall_seconds = {time.monotonic() - started:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
