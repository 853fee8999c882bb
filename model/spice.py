"""ngspice runs on the IHP SG13G2 kit"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tauwake.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

ERROR_PATTERNS = (
    re.compile(r"^\s*error\b(?!\w*\s*=)", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (sub)?circuit", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"analysis .* failed", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
)


class SpiceError(RuntimeError):
    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header_text(corner):
    """Corner header for a corner of the limits file, by name, or for a corner given as a dict."""
    if isinstance(corner, str):
        name, corner = corner, corners()[corner]
    else:
        name = corner["name"]
    process = corner.get("process", "tt")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit_text():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    return "\n".join(lines) + "\n"


def cells_text(cells):
    parts = []
    for cell in cells:
        parts.append((ROOT / "ip" / f"{cell}.sp").read_text())
    return "\n".join(parts)


def compose(deck_body, header, cells_netlist):
    """Put the header and cells after the deck's title line."""
    title, _, rest = deck_body.partition("\n")
    rest = rest.replace("$PDK_ROOT", str(PDK_ROOT))
    return f"{title}\n{header}\n{cells_netlist}\n{rest}"


def check_log(log):
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SpiceError(line.strip())


def run(deck_text, workdir, name="run"):
    """Run one ngspice batch job in workdir; return (log, cpu_seconds)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (workdir / ".spiceinit").write_text(spiceinit_text())
        env["SPICE_USERINIT_DIR"] = str(workdir)
    env.setdefault("PDK", "ihp-sg13g2")
    env.setdefault("PDK_ROOT", str(PDK_ROOT))
    env["ROOT"] = str(ROOT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=workdir, env=env, capture_output=True, text=True,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}", cpu)
    try:
        check_log(log)
    except SpiceError as error:
        raise SpiceError(str(error), cpu) from error
    return log, cpu


def measures(log):
    """Read 'name = value' lines that .meas and echo print."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck by hand at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default="", help="comma-separated ip/ cells to include")
    parser.add_argument("--dir", default=None, help="run folder (default runs/DECK_CORNER)")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    cells = [cell for cell in args.cells.split(",") if cell]
    workdir = Path(args.dir or ROOT / "runs" / f"{deck.stem}_{args.corner}")
    text = compose(deck.read_text(), header_text(args.corner), cells_text(cells))
    try:
        log, cpu = run(text, workdir, deck.stem)
    except SpiceError as error:
        print(f"FAILED: {error} (see {workdir})", file=sys.stderr)
        return 1
    print(log)
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
