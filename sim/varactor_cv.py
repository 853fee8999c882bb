"""Varactor gate capacitance, schematic against the drawn core's extraction"""

import argparse
import sys

from sim import ngspice

SCHEMATIC = ngspice.ROOT / "ip" / "vco.sp"
EXTRACTED = ngspice.ROOT / "build" / "extracted" / "vco.spice"
RUNS = ngspice.ROOT / "runs" / "varactor_cv"
GROUPS = ("lo", "mid", "hi", "top")
TUNE_VAR = 0.6  # source and drain, mid-window
STEPS = [round(-0.4 + 0.1 * n, 1) for n in range(21)]  # gate above tune_var, V
FREQUENCY = 1e9

# The extraction puts the whole tune_var diffusion on one finger; it lies between tune_var and vss,
# so it carries no gate current here and is left out.
AREAS = ("as=", "ad=", "ps=", "pd=")


def sizes(group):
    """The p half's varactor of a group: the schematic's sizes, and each extracted finger's."""
    gate = f"var_{group}_p"
    line = next(text for text in SCHEMATIC.read_text().splitlines() if text.startswith(f"xvar_{group}_p "))
    drawn = line.split(";")[0].split()[6:]
    fingers = []
    for text in EXTRACTED.read_text().splitlines():
        words = text.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == gate:
            fingers.append([word for word in words[6:] if not word.startswith(AREAS)])
    if not fingers:
        raise ngspice.SpiceError(f"no extracted finger has its gate on {gate}; run signoff extract")
    return drawn, fingers


def deck(corner):
    """Both forms of each group on one tune_var source, an ac probe on every gate."""
    lines = ["* varactor gate capacitance", ngspice.header_text(corner), f"vsd sd 0 dc {TUNE_VAR}"]
    counts = {}
    for group in GROUPS:
        drawn, fingers = sizes(group)
        counts[group] = len(fingers)
        lines += [f"vs_{group} gs_{group} sd dc 0 ac 1", f"xs_{group} sd gs_{group} sd 0 sg13_lv_nmos {' '.join(drawn)}",
                  f"vx_{group} gx_{group} sd dc 0 ac 1"]
        lines += [f"xx_{group}_{n} sd gx_{group} sd 0 sg13_lv_nmos {' '.join(finger)}" for n, finger in enumerate(fingers)]

    # step the gates and read each capacitance from the imaginary gate current
    control = [".control"]
    for step, volts in enumerate(STEPS):
        control += [f"alter v{form}_{group} dc = {volts}" for group in GROUPS for form in "sx"]
        control.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        for group in GROUPS:
            for form in "sx":
                control.append(f"let c = -imag(i(v{form}_{group})) / (2 * pi * {FREQUENCY}) * 1e15")
                control.append(f"echo c{form}_{group}_{step} = $&c")
        control.append("destroy all")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="varactor C-V of the schematic against the extracted fingers")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    # run the sweep
    text, counts = deck(args.corner)
    print(f"varactor C-V at {args.corner}, tune_var at {TUNE_VAR} V, {FREQUENCY / 1e9:g} GHz: "
          + ", ".join(f"{group} {count} fingers" for group, count in counts.items()))
    try:
        log, cpu = ngspice.run(text, RUNS, f"cv_{args.corner}")
    except ngspice.SpiceError as error:
        print(f"FAILED: {error} (see {RUNS})", file=sys.stderr)
        return 1
    values = ngspice.measures(log)

    # print the table and the two ends of the curve
    print("Vgs (V)  " + "  ".join(f"{group:>6s} sch  {group:>6s} ext" for group in GROUPS))
    for step, volts in enumerate(STEPS):
        print(f"{volts:7.1f}  " + "  ".join(f"{values[f'cs_{group}_{step}']:10.2f}  {values[f'cx_{group}_{step}']:10.2f}"
                                           for group in GROUPS))
    for name, step in (("lowest", 0), ("highest", len(STEPS) - 1)):
        print(f"extracted against schematic at the {name} step: " + ", ".join(
            f"{group} {100 * (values[f'cx_{group}_{step}'] / values[f'cs_{group}_{step}'] - 1):+.1f}%" for group in GROUPS))
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
