"""ngspice runs on the IHP SG13G2 kit"""

import argparse
import os
import re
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

KIT_RESISTORS = {"rppd", "rhigh", "rsil"}
STAMPING = set("rcldqm")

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


def drawn_cells():
    """Netlists of the cells that the loop's configuration simulates from their drawn layout."""
    with open(ROOT / "signoff" / "tauwake.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {cell["name"]: ROOT / cell.get("extracted", f"build/extracted/{cell['name']}.spice")
            for cell in table.get("cell", []) if cell.get("layout")}


def cells_text(cells, schematic=False):
    """Cell netlists as signoff gives them: a drawn cell from its extraction, unless schematic."""
    drawn = {} if schematic else drawn_cells()
    parts = []
    for cell in cells:
        path = drawn.get(cell, ROOT / "ip" / f"{cell}.sp")
        if not path.exists():
            raise SpiceError(f"no extracted netlist of {cell}; run make extract")
        parts.append(path.read_text())
    return "\n".join(parts)


def compose(deck_body, header, cells_netlist):
    """Put the header and cells after the deck's title line."""
    title, _, rest = deck_body.partition("\n")
    rest = rest.replace("$PDK_ROOT", str(PDK_ROOT))
    return f"{title}\n{header}\n{cells_netlist}\n{rest}"


def logical_lines(text):
    """Deck lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if control:
            control = not word.startswith(".endc")
            continue
        if not word or word.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element_nodes(line):
    """Kind and nodes of one element line; kind is the subcircuit's name for an instance."""
    tokens = line.lower().split()
    letter = tokens[0][0]
    if letter == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        return positional[-1], positional[:-1]
    if letter in "rclvibdefgh":
        return letter, tokens[1:3]
    if letter == "q":
        return letter, tokens[1:4]
    if letter == "m":
        return letter, tokens[1:5]
    return None, []


def stamped_nodes(text):
    """Nodes of a composed deck, by their ngspice names, whose diagonal a device stamps.

    Instances of the project's own subcircuits are expanded. A kit device counts as a leaf,
    except that a node between the kit's resistors alone has no diagonal of its own, nor has
    a resistor's thermal node, while the internal nodes of the other kit devices do.
    """
    def project_lines(text):
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
                yield from project_lines(Path(words[1]).read_text())
            else:
                yield line

    subckts, top, current = {}, [], None
    for line in project_lines(text.replace("$ROOT", str(ROOT))):
        word = line.lower().split()
        if word[0] == ".subckt":
            current = word[1]
            subckts[current] = ([token for token in word[2:] if "=" not in token], [])
        elif word[0] == ".ends":
            current = None
        elif not word[0].startswith("."):
            (subckts[current][1] if current else top).append(line)

    stamped = set()

    def expand(lines, prefix, ports):
        for line in lines:
            kind, nodes = element_nodes(line)
            if kind is None:
                continue
            name = prefix + line.split()[0].lower()
            nodes = [ports.get(node, node if node == "0" else prefix + node) for node in nodes]
            if kind in subckts:
                inner, body = subckts[kind]
                expand(body, f"{name}.", dict(zip(inner, nodes)))
            elif kind in STAMPING or (len(kind) > 1 and kind not in KIT_RESISTORS):
                # a kit device's own internal nodes count too, under its name and a dot
                stamped.update(nodes)
                if len(kind) > 1:
                    stamped.add(f"{name}.")

    expand(top, "", {})
    return stamped


def with_klu(text):
    """The deck with its matrix factored by KLU.

    KLU can't add a matrix element after setup, so a start value may only go on a node whose
    diagonal some device stamps (see startable). It also lacks Sparse's absolute pivot
    tolerance, and operating points found by gmin and source stepping failed under it (the band
    table at tt, the tuning port at ss_hot), so only runs that start from a held state use it.
    """
    title, _, rest = text.partition("\n")
    return f"{title}\n.options klu\n{rest}"


def startable(state, text):
    """The part of a node state that a deck can take as .ic or .nodeset under KLU."""
    stamped = stamped_nodes(text)
    return {node: value for node, value in state.items()
            if node.lower() in stamped or node.lower().rsplit(".", 1)[0] + "." in stamped}


def check_log(log):
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SpiceError(line.strip())


def environment(workdir):
    """Environment of a run in workdir, with the start-up file that ngspice reads."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (workdir / ".spiceinit").write_text(spiceinit_text())
        env["SPICE_USERINIT_DIR"] = str(workdir)
    env.setdefault("PDK", "ihp-sg13g2")
    env.setdefault("PDK_ROOT", str(PDK_ROOT))
    env["ROOT"] = str(ROOT)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    return env


def run(deck_text, workdir, name="run", program=("ngspice", "-b"), arguments=()):
    """Run one batch job on a deck in workdir; return (log, cpu_seconds).

    program and arguments go before and after the deck's name, so a job of sim.session can run
    the deck in ngspice's shared library instead.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    env = environment(workdir)
    # Reap the run itself, so its CPU time is its own while other runs go on beside it.
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen([*program, deck.name, *arguments], cwd=workdir, env=env,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text()
    if returncode != 0:
        raise SpiceError(f"ngspice exited {returncode} on {deck}", cpu)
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
