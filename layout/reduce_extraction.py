# Extraction reduced for the loop's runs

import sys
from collections import defaultdict
from pathlib import Path

# Magic writes every finger of a MOSFET as a device of its own: the vco's varactors and bank
# switches come out as 295 devices, which run the oscillator's transients about ten times slower
# than the schematic's 13. Fingers that share their nets and size become one finger with the
# kit's multiplier m set to their count, which keeps each finger's own model (the RF model gives
# a single finger 40 nm more charge length than a device of many). A finger's source and drain
# may be swapped, since the devices are symmetric. The junction areas and perimeters on each net
# are shared out evenly.
#
# Coupling capacitors under 0.2 fF, about 680 of the vco's 830, go to the ground net at both
# ends. They add little, but every one fills the circuit matrix, and together they doubled the
# time of the model bench's oscillator transients and tripled its noise runs.
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "l", "ng", "m", "rfmode", "pre_layout")
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
GROUND = "vss"
COUPLING_LIMIT = 0.2e-15


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def parse(words):
    """Nets, model and parameters of a MOSFET line, or None for any other line."""
    if len(words) < 6 or words[5] not in MOSFETS:
        return None
    values = dict(word.split("=", 1) for word in words[6:])
    if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
        raise ValueError(f"{words[0]} is not a single finger")
    return words[1:5], words[5], values


def is_small_coupling(words):
    """A capacitor between two nets other than ground, under the coupling limit."""
    return (len(words) >= 4 and words[0][0] in "cC" and GROUND not in words[1:3]
            and number(words[3]) < COUPLING_LIMIT)


def merge(lines):
    """The lines with each set of parallel fingers as one device."""
    groups = defaultdict(list)
    kept = []
    for line in lines:
        device = parse(line.split())
        if device:
            (drain, gate, source, bulk), model, values = device
            ends = tuple(sorted((drain, source)))
            size = tuple(values.get(key, "") for key in SIZES)
            groups[(model, ends, gate, bulk, size)].append((drain, values))
        elif is_small_coupling(line.split()):
            name, first, second, value = line.split()[:4]
            kept += [f"{name}a {first} {GROUND} {value}", f"{name}b {second} {GROUND} {value}"]
        elif line.lower().startswith(".ends") and groups:
            kept += merged(groups)
            kept.append(line)
            yield from kept
            kept = []
            groups.clear()
        else:
            kept.append(line)
    if groups:
        raise ValueError("MOSFETs outside a subcircuit")
    yield from kept


def merged(groups):
    """One finger for each set, multiplied by the set's count."""
    lines = []
    for index, ((model, (drain, source), gate, bulk, size), fingers) in enumerate(groups.items()):
        count = len(fingers)
        area = {"d": 0.0, "s": 0.0}
        perimeter = {"d": 0.0, "s": 0.0}
        for finger_drain, values in fingers:
            swapped = finger_drain != drain
            for suffix, side in (("d", "s" if swapped else "d"), ("s", "d" if swapped else "s")):
                area[side] += number(values.get(f"a{suffix}", "0"))
                perimeter[side] += number(values.get(f"p{suffix}", "0"))
        sizes = " ".join(f"{key}={value}" for key, value in zip(SIZES, size) if value and key not in ("ng", "m"))
        lines.append(f"Xmos{index} {drain} {gate} {source} {bulk} {model} {sizes} ng=1 m={count} "
                     f"ad={area['d'] / count:.6g} as={area['s'] / count:.6g} "
                     f"pd={perimeter['d'] / count:.6g} ps={perimeter['s'] / count:.6g}")
    return lines


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = Path(source).read_text().splitlines()
    before = sum(1 for line in lines if parse(line.split()))
    merged_lines = list(merge(lines))
    after = sum(1 for line in merged_lines if line.startswith("Xmos"))
    grounded = sum(1 for line in lines if is_small_coupling(line.split()))
    target.write_text("\n".join(merged_lines) + "\n")
    print(f"wrote {target}: {before} MOSFET fingers as {after} devices, "
          f"{grounded} coupling capacitors under {COUPLING_LIMIT * 1e15:g} fF to {GROUND}")


if __name__ == "__main__":
    main()
