"""Stock OpenROAD flow for tauwake_ctrl"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
THREADS = 2

STAGE = "ihp-sg13g2/tauwake_ctrl/base"
LIBRARY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


class FlowError(RuntimeError):
    pass


def flow_home():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return Path(home)


def run_flow(home):
    """Run every stage from synthesis to the final report, printing each stage as it starts."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    print(f"running the stock flow, log in {log}", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            output.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"  {stage.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped with exit code {process.returncode}:\n{tail}")


def metric(name, key):
    path = WORK / "logs" / STAGE / name
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"{key} can't be read from {path}: {error!r}") from error
    if not isinstance(value, int):
        raise FlowError(f"{key} in {path} is {value!r}, not a count")
    return value


def corner(home, name):
    """Run the timing script with one corner's Liberty loaded, and return its output."""
    results = WORK / "results" / STAGE
    environment = dict(os.environ,
                       TAUWAKE_LIB=str(home / "platforms" / "ihp-sg13g2" / "lib" / LIBRARY[name]),
                       TAUWAKE_ODB=str(results / "6_final.odb"),
                       TAUWAKE_SPEF=str(results / "6_final.spef"),
                       TAUWAKE_SDC=str(FLOW / "tauwake_ctrl.sdc"),
                       TAUWAKE_CORNER=name)
    for needed in ("TAUWAKE_ODB", "TAUWAKE_SPEF", "TAUWAKE_LIB"):
        if not Path(environment[needed]).is_file():
            raise FlowError(f"{environment[needed]} is missing")
    log = WORK / f"timing_{name}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(FLOW / "timing.tcl")]
    result = subprocess.run(command, env=environment, cwd=WORK, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.MULTILINE):
        raise FlowError(f"timing at {name} failed, see {log}")
    return result.stdout, log


def number(pattern, text, what, log):
    found = re.findall(pattern, text, re.MULTILINE)
    try:
        value = float(found[0]) if len(found) == 1 else None
    except ValueError:
        value = None
    # An unconstrained design reports an infinite slack, which is no figure.
    if value is None or not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} can't be read from {log}")
    return value


def main():
    started = time.monotonic()
    figures = {}
    try:
        home = flow_home()
        run_flow(home)

        print("reading the routing reports", flush=True)
        drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
        antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
        print(f"  {drc} violations after detailed routing, {antenna} nets that break the antenna rule")
        figures["route_violations"] = drc + antenna

        for name in ("slow", "fast"):
            print(f"timing at {name} with 5% derates, one corner loaded", flush=True)
            text, log = corner(home, name)
            figures[f"setup_slack_{name}_ns"] = round(number(r"^worst slack max (\S+)$", text, "setup slack", log), 4)
            figures[f"hold_slack_{name}_ns"] = round(number(r"^worst slack min (\S+)$", text, "hold slack", log), 4)

        print("area, cells and power at typical (1.2 V, 25 C), inputs at 0.1 transitions a ctrl_clk cycle,"
              " fb at 312.5 MHz", flush=True)
        text, log = corner(home, "typical")
        figures["area_um2"] = number(r"^area_um2 (\S+)$", text, "cell area", log)
        figures["cells"] = int(number(r"^cells (\d+)$", text, "cell count", log))
        figures["power_mw"] = round(number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, "total power", log) * 1e3, 4)
        print("  cells counts every instance but fill: logic, flops, port buffers, clock tree and hold delays")
    except FlowError as error:
        print(f"flow bench can't run: {error}", flush=True)
        return 2

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = round(children.ru_utime + children.ru_stime, 1)
    figures["wall_seconds"] = round(time.monotonic() - started, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
