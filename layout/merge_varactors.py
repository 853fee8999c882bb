# vco extraction with merged varactor fingers

import sys
from collections import defaultdict
from pathlib import Path

# Magic gives every varactor finger its own device, 235 in all, which runs the oscillator's
# transients about six times slower. Each group's fingers share all four nets and the length, so
# they become one device with the summed width and a finger count, as in the schematic. The
# diffusion areas and perimeters add up, and every capacitor stays as extracted. The kit's RF
# model gives a device of fewer than three fingers 40 nm more charge length, so the merged core
# has less varactor capacitance and runs 0.3 to 0.4% faster than the finger-by-finger one.
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    """The lines with each group of parallel varactor fingers as one device, and the group sizes."""
    groups = defaultdict(list)
    kept = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and "rfmode=1" in words:
            values = dict(word.split("=", 1) for word in words[6:])
            groups[(*words[1:5], values["l"])].append(values)
        elif line.lower().startswith(".ends") and groups:
            kept += merged(groups)
            kept.append(line)
            yield from kept
            kept = []
            groups.clear()
        else:
            kept.append(line)
    if groups:
        raise ValueError("varactor fingers outside a subcircuit")
    yield from kept


def merged(groups):
    """One device for each group, with the summed sizes."""
    lines = []
    for index, ((drain, gate, source, bulk, length), fingers) in enumerate(groups.items()):
        sizes = {key: sum(number(finger[key]) for finger in fingers) for key in SUMMED}
        lines.append(f"Xvar{index} {drain} {gate} {source} {bulk} sg13_lv_nmos w={sizes['w']:.6g} l={length} "
                     f"ng={len(fingers)} as={sizes['as']:.6g} ad={sizes['ad']:.6g} ps={sizes['ps']:.6g} "
                     f"pd={sizes['pd']:.6g} pre_layout=0 rfmode=1")
        print(f"  {gate}: {len(fingers)} fingers, w {sizes['w'] * 1e6:.3f} um")
    return lines


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"merging the varactor fingers of {source}")
    lines = list(merge(source.read_text().splitlines()))
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
