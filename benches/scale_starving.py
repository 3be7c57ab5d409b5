#!/usr/bin/env python3
"""Copy a netlist with the starving devices of delay_cell widened or narrowed by one factor."""

import argparse
import re
import sys
from pathlib import Path

STARVING = re.compile(r"^x?m[np]_bias\d+$")
FINGER_MIN = 0.30
FINGER_MAX = 2.00


def fingers(width, keep):
    if FINGER_MIN <= width / keep <= FINGER_MAX:
        return keep
    count = 1
    while width / count > FINGER_MAX:
        count += 2
    if width / count < FINGER_MIN:
        raise ValueError(f"no odd finger count puts {width:.3f} um within"
                         f" {FINGER_MIN:.2f} to {FINGER_MAX:.2f} um per finger")
    return count


def scale_line(line, factor):
    width = re.search(r"\bw=([0-9.]+)u", line)
    count = re.search(r"\bng=(\d+)", line)
    if not width or not count:
        raise ValueError(f"starving device without w= in um and ng=: {line}")
    new_width = round(float(width.group(1)) * factor, 2)
    new_count = fingers(new_width, int(count.group(1)))
    line = line[:width.start()] + f"w={new_width:g}u" + line[width.end():]
    return re.sub(r"\bng=\d+", f"ng={new_count}", line)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("factor", type=float)
    parser.add_argument("out")
    args = parser.parse_args()

    lines = []
    cell = None
    scaled = 0
    try:
        for line in Path(args.netlist).read_text().splitlines():
            words = line.lower().split()
            if words and words[0] == ".subckt":
                cell = words[1]
            elif words and words[0] == ".ends":
                cell = None
            elif cell == "delay_cell" and words and STARVING.match(words[0]):
                line = scale_line(line, args.factor)
                scaled += 1
            lines.append(line)
    except (OSError, ValueError) as error:
        sys.exit(f"scale_starving: {error}")
    if scaled == 0:
        sys.exit(f"scale_starving: no starving devices found in delay_cell of {args.netlist}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
