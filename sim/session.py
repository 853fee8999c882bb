"""ngspice shared-library sessions"""

import argparse
import ctypes
import ctypes.util
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from sim import ngspice

# ngspice calls the step hook with this location after its breakpoint handling, just before
# each new time step, with the last accepted time and the step it is about to take
BEFORE_STEP = 0

CONTROL = re.compile(r"^\.control\s*\n(.*?)^\.endc\s*$\n?", re.S | re.M | re.I)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
GET_SYNC_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                                 ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


def library_path():
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
        if Path(folder, "libngspice.so").exists():
            return str(Path(folder, "libngspice.so"))
    raise ngspice.SpiceError("no ngspice shared library (libngspice.so)")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def split_deck(text):
    """The deck without its .control block, and the block's command lines."""
    match = CONTROL.search(text)
    if not match:
        raise ngspice.SpiceError("deck has no .control block")
    commands = [line.strip() for line in match.group(1).splitlines()
                if line.strip() and not line.strip().startswith("*")]
    return CONTROL.sub("", text, count=1), commands


def init_lines():
    """Start-up commands that the shared library does not read on its own.

    The library reads .spiceinit from the working folder only, while signoff points
    SPICE_USERINIT_DIR at a folder of its own.
    """
    if Path(".spiceinit").exists():
        return []
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and Path(folder, ".spiceinit").exists():
        return Path(folder, ".spiceinit").read_text().splitlines()
    return ngspice.spiceinit_text().splitlines()


class Session:
    """One circuit in ngspice's shared library, in this process, its output going to log."""

    def __init__(self, log=sys.stderr):
        self.log = log
        self.library = ctypes.CDLL(library_path())
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.on_step = None
        self._ident = ctypes.c_int(0)
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status), CONTROLLED_EXIT(self._exit),
                           GET_SYNC_DATA(self._sync))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None,
                                  None)
        self.library.ngSpice_Init_Sync(None, None, self._callbacks[3], ctypes.byref(self._ident), None)
        for line in init_lines():
            if line.strip():
                self.command(line.strip())

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(re.sub(r"^std(out|err) ", "", line) + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def _sync(self, now, delta, old_delta, redo, ident, location, user):
        # A hook that raises must stop the run, because ctypes would only print the error.
        if location == BEFORE_STEP and self.on_step is not None:
            try:
                self.on_step(now, delta)
            except BaseException as error:
                self.log.write(f"error: step hook failed at {now:.6g} s: {error!r}\n")
                self.log.flush()
                os._exit(2)
        return 0

    def command(self, line):
        self.log.write(f"> {line}\n")
        self.library.ngSpice_Command(line.encode())

    def load(self, text):
        lines = [line.encode() for line in text.splitlines()] + [None]
        self.library.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines))

    def breakpoint(self, time):
        self.library.ngSpice_SetBkpt(time)

    def last(self, vector):
        """Last value of a vector of the running plot, or None before its first point."""
        info = self.library.ngGet_Vec_Info(vector.encode())
        if not info or info.contents.length == 0 or not info.contents.real:
            return None
        return info.contents.real[info.contents.length - 1]

    def finish(self, status=0):
        self.log.flush()
        sys.stdout.flush()
        os._exit(status)


def near(now, time):
    """Whether an accepted time is at or past time, allowing for the rounding of a step onto it."""
    return now >= time - 1e-9 * abs(time)


def power_up(deck, phases):
    """Run a power-up deck whose largest step changes in phases, and write the phases' ends.

    Each phase caps the step until every (vector, level) of its until list is above its level,
    and must end by its deadline. The deck's .tran runs once, so no phase starts from a held
    state of its own. The ends go to power_up_phases.json, with a missed phase's vectors if one
    ran out of time.
    """
    text, commands = split_deck(Path(deck).read_text())
    session = Session()
    session.load(text)
    ends = []

    def write(result):
        Path("power_up_phases.json").write_text(json.dumps(result))

    def step(now, delta):
        phase = phases[len(ends)] if len(ends) < len(phases) else {}
        until = phase.get("until", [])
        if until:
            values = [session.last(vector) for vector, _ in until]
            if all(value is not None and value > level for value, (_, level) in zip(values, until)):
                ends.append(now)
                phase = phases[len(ends)] if len(ends) < len(phases) else {}
            elif now > phase["by"]:
                low = [(vector, value) for value, (vector, level) in zip(values, until)
                       if value is None or value <= level]
                write({"ends": ends, "missed": len(ends), "at": now, "low": low})
                print(f"phase {len(ends)} not over by {phase['by']:.6g} s: {len(low)} vectors under "
                      f"their levels, first {low[0][0]}", file=sys.stderr)
                session.finish(0)
        cap = phase.get("step")
        if cap and delta[0] > cap:
            delta[0] = cap

    session.on_step = step
    for line in commands:
        session.command(line)
    write({"ends": ends})
    session.finish(0)


def send(message):
    print(message, flush=True)


def forked(deck, fork_at, first_stop):
    """Run a deck to fork_at, then continue it in two processes from that same state.

    The child runs to first_stop and writes the deck's data. The parent reports the child's end,
    then takes lines on stdin (ngspice commands, "log FILE" for its own output, "breakpoint TIME"
    and a last "resume STOP") and runs to STOP, writing the data again. Both write the deck's data
    at their exact stop, which each sets as a breakpoint. A parent that reads the end of stdin
    before its resume line stops there.
    """
    text, commands = split_deck(Path(deck).read_text())
    before = [line for line in commands if line.lower().startswith("save")]
    after = [line for line in commands if not line.lower().startswith(("save", "run", "tran"))]
    session = Session()
    session.load(text)
    state = {"role": "shared", "stop": math.inf}

    def child():
        state.update(role="first", stop=first_stop)
        session.breakpoint(first_stop)

    def parent(pid, forked_at):
        _, status, usage = os.wait4(pid, 0)
        if os.waitstatus_to_exitcode(status) != 0:
            send(f"failed the first part stopped with status {os.waitstatus_to_exitcode(status)}")
            session.finish(1)
        send(f"first {state['fork']:.12g} {forked_at:.6g} {usage.ru_utime + usage.ru_stime:.6g}")
        state.update(role="second", cpu=forked_at)
        for line in sys.stdin:
            words = line.split()
            if not words:
                continue
            if words[0] == "log":
                session.log = open(words[1], "w")
            elif words[0] == "breakpoint":
                session.breakpoint(float(words[1]))
            elif words[0] == "resume":
                state["stop"] = float(words[1])
                session.breakpoint(state["stop"])
                return
            else:
                session.command(line.strip())
        session.finish(0)

    def step(now, delta):
        if state["role"] == "shared" and now >= fork_at:
            state["fork"] = now
            forked_at = cpu_seconds()
            session.log.flush()
            pid = os.fork()
            if pid == 0:
                child()
            else:
                parent(pid, forked_at)
        elif state["role"] != "shared" and near(now, state["stop"]):
            for line in after:
                session.command(line)
            if state["role"] == "second":
                send(f"second {cpu_seconds() - state['cpu']:.6g}")
            session.finish(0)

    session.on_step = step
    for line in before:
        session.command(line)
    session.command("run")
    print(f"error: the {state['role']} part ended before its stop", file=sys.stderr)
    if state["role"] != "first":
        send(f"failed the {state['role']} part ended before its stop")
    session.finish(1)


class Fork:
    """A deck run to first_stop, with a copy held at fork_at in a helper process for a second part.

    The shared start and the first part write name.log in workdir. The CPU seconds of both are in
    first_cpu, and those of the second part, once it has run, in second_cpu.
    """

    def __init__(self, text, workdir, name, fork_at, first_stop):
        self.workdir, self.name = Path(workdir), name
        self.workdir.mkdir(parents=True, exist_ok=True)
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.process = subprocess.Popen(
            [sys.executable, "-m", "sim.session", "fork", deck.name, f"{fork_at:.12g}", f"{first_stop:.12g}"],
            cwd=self.workdir, env=ngspice.environment(self.workdir), stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=self.log, text=True)
        words = self._reply("first", self.name)
        self.fork_time = float(words[1])
        self.first_cpu = float(words[2]) + float(words[3])
        self.second_cpu = None
        ngspice.check_log((self.workdir / f"{name}.log").read_text())

    def _reply(self, word, part):
        line = self.process.stdout.readline()
        words = line.split()
        if not words or words[0] != word:
            self.close()
            raise ngspice.SpiceError(f"the {part} part of {self.name}.sp stopped: "
                                     f"{line.strip() or 'no reply from the session'}")
        return words

    def resume(self, name, lines, stop):
        """Run the held copy to stop after lines (ngspice commands or "breakpoint TIME"), logging to name.log."""
        if self.process.poll() is not None:
            raise ngspice.SpiceError(f"the held copy of {self.name}.sp has already ended")
        self.process.stdin.write("\n".join([f"log {name}.log", *lines, f"resume {stop:.12g}"]) + "\n")
        self.process.stdin.flush()
        words = self._reply("second", name)
        self.second_cpu = float(words[1])
        self.close()
        ngspice.check_log((self.workdir / f"{name}.log").read_text())

    def close(self):
        """End the helper; a held copy that was never resumed stops at the end of its input."""
        if not self.process.stdin.closed:
            self.process.stdin.close()
        self.process.wait()
        self.log.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck in ngspice's shared library")
    jobs = parser.add_subparsers(dest="job", required=True)
    job = jobs.add_parser("power-up", help="a power-up whose largest step changes in phases")
    job.add_argument("deck")
    job.add_argument("phases", help="JSON list of {step, until, by}")
    job = jobs.add_parser("fork", help="a run that goes on in two processes from one state")
    job.add_argument("deck")
    job.add_argument("fork_at", type=float)
    job.add_argument("first_stop", type=float)
    args = parser.parse_args(argv)
    if args.job == "power-up":
        power_up(args.deck, json.loads(args.phases))
    else:
        forked(args.deck, args.fork_at, args.first_stop)


if __name__ == "__main__":
    sys.exit(main())
