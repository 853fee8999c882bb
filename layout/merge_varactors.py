# vco extraction with merged varactor fingers

import sys
from collections import defaultdict
from pathlib import Path

# Magic gives every varactor finger its own device, 235 in all, which runs the oscillator's
# transients about seven times slower. Each group's fingers share all four nets and the length,
# so they become one device with the summed width and a finger count, as in the schematic. The
# diffusion areas and perimeters add up; every capacitor stays as extracted.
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
        else:
            kept.append(line)

    # write each group before the subcircuit's end
    merged = []
    for index, ((drain, gate, source, bulk, length), fingers) in enumerate(groups.items()):
        sizes = {key: sum(number(finger[key]) for finger in fingers) for key in SUMMED}
        merged.append(f"Xvar{index} {drain} {gate} {source} {bulk} sg13_lv_nmos w={sizes['w']:.6g} l={length} "
                      f"ng={len(fingers)} as={sizes['as']:.6g} ad={sizes['ad']:.6g} ps={sizes['ps']:.6g} "
                      f"pd={sizes['pd']:.6g} pre_layout=0 rfmode=1")
    end = next(n for n, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:], {key[1]: len(fingers) for key, fingers in groups.items()}


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines, counts = merge(source.read_text().splitlines())
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}: " + ", ".join(f"{gate} {count}" for gate, count in counts.items()))


if __name__ == "__main__":
    main()
