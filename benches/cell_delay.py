#!/usr/bin/env python3
"""Delay of rotation_switch plus delay_cell against vctrl at the SG13G2 corners."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "cell_delay.sp"
RUN_DECK = BENCHES / "run_deck.sh"

CORNERS = {
    "tt": ("mos_tt", 1.20, 27),
    "ss_hot": ("mos_ss", 1.08, 125),
    "ff_cold": ("mos_ff", 1.32, -40),
}

WINDOW_MARGIN = 0.30
VCTRL_STEP = 0.05
START = 0.1e-9
TAIL = 20e-12
SHORTEST_HALF = 1e-9
LONGEST_HALF = 300e-9
BENCH_TRANSISTORS = 4
MEASURE_FAILED = 3


class BenchError(Exception):
    pass


def window(vdd):
    high = round(vdd - WINDOW_MARGIN, 3)
    points = []
    vctrl = WINDOW_MARGIN
    while vctrl < high - 1e-6:
        points.append(round(vctrl, 3))
        vctrl += VCTRL_STEP
    return points + [high]


def subcircuits(netlists):
    cells = {}
    cell = None
    for path in netlists:
        for line in Path(path).read_text().splitlines():
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                cell = words[1]
                cells[cell] = []
            elif words[0] == ".ends":
                cell = None
            elif cell:
                cells[cell].append(words)
    return cells


def count_transistors(cells):
    per_cell = {name: sum(1 for words in lines if words[0][0] in "xm"
                          and any(w.startswith("sg13_lv_") for w in words))
                for name, lines in cells.items()}
    for name in ("rotation_switch", "delay_cell"):
        if not per_cell.get(name):
            raise BenchError(f"no sg13_lv transistors found in subcircuit {name}")
    return 3 * (per_cell["rotation_switch"] + per_cell["delay_cell"]) + BENCH_TRANSISTORS


def stage_path(cells):
    # stage outputs n1, n2, ... alternate in polarity, and a cell that does not invert has an odd number
    found = {int(word[1:]) for words in cells.get("delay_cell", [])
             for word in words[1:] if re.fullmatch(r"n[1-9][0-9]*", word)}
    count = len(found)
    if not found or found != set(range(1, count + 1)) or count % 2 == 0:
        raise BenchError("--stages needs a delay_cell with internal nodes n1 to nK, K odd,"
                         f" found {sorted(found) or 'none'}")
    nodes = [("tap0", False), ("in1", False)]
    nodes += [(f"xcell.n{k}", k % 2 == 1) for k in range(1, count + 1)]
    nodes.append(("tap1", False))
    names = ["switch"] + [f"stage{k}" for k in range(1, count + 2)]
    return list(zip(names, nodes, nodes[1:]))


def stage_measures(vdd, stages):
    lines = []
    for edge in ("rise", "fall"):
        for name, start, end in stages:
            directions = ["fall" if (edge == "rise") == inverted else "rise" for _, inverted in (start, end)]
            lines.append(f".meas tran {name}_{edge} trig v({start[0]}) val={vdd / 2} {directions[0]}=1"
                         f" targ v({end[0]}) val={vdd / 2} {directions[1]}=1")
    return lines


def run_point(folder, netlists, corner, vctrl, half, stages):
    section, vdd, temp = CORNERS[corner]
    lines = [f".lib cornerMOSlv.lib {section}", f".temp {temp}"]
    lines += [f".include {Path(n).resolve()}" for n in netlists]
    stop = START + 2 * half + TAIL
    lines.append(f".param vsupply={vdd} vctrl={vctrl} start={START:.6g} half={half:.6g} stop={stop:.6g}")
    if stages:
        lines += stage_measures(vdd, stages)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.spice").write_text("\n".join(lines) + "\n")

    result = subprocess.run([str(RUN_DECK), str(DECK), str(folder)], capture_output=True, text=True)
    if result.returncode not in (0, MEASURE_FAILED):
        raise BenchError(f"{corner} vctrl={vctrl}: {result.stderr.strip()}")
    log = (folder / "ngspice.log").read_text()
    values = {name: float(number) for name, number in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    cpu = re.search(r"^Transient analysis time\s*=\s*(\S+)", log, re.MULTILINE)
    values["cpu"] = float(cpu.group(1)) if cpu else float("nan")
    values["sim_ns"] = stop * 1e9
    return values


def settled(values, vdd):
    # the falling edge only counts when tap1 had reached the rail before it and is back at the end
    return ("delay_rise" in values and "delay_fall" in values
            and values.get("tap1_before_fall", 0.0) > 0.9 * vdd
            and values.get("tap1_at_end", vdd) < 0.1 * vdd)


def sweep(corner, run_root, netlists, points, stages):
    vdd = CORNERS[corner][1]
    rows = []
    longest = 0.0
    for vctrl in sorted(points or window(vdd), reverse=True):
        half = max(SHORTEST_HALF, 4 * longest)
        folder = run_root / corner / f"vctrl_{vctrl:.3f}"
        while True:
            values = run_point(folder, netlists, corner, vctrl, half, stages)
            if settled(values, vdd):
                break
            half *= 4
            if half > LONGEST_HALF:
                raise BenchError(f"{corner} vctrl={vctrl}: tap1 did not settle within a half period of"
                                 f" {LONGEST_HALF * 1e9:.0f} ns, see {folder / 'ngspice.log'}")
        if stages and not all(f"{name}_{edge}" in values for name, _, _ in stages for edge in ("rise", "fall")):
            raise BenchError(f"{corner} vctrl={vctrl}: a stage delay was not measured, see {folder / 'ngspice.log'}")
        if values["delay_rise"] <= 0 or values["delay_fall"] <= 0:
            raise BenchError(f"{corner} vctrl={vctrl}: delay not positive, so tap1 does not follow tap0 (an inverting cell?)")
        longest = max(values["delay_rise"], values["delay_fall"])
        values["vctrl"] = vctrl
        rows.append(values)
    return sorted(rows, key=lambda row: row["vctrl"])


def table(corner, rows, transistors, stages):
    section, vdd, temp = CORNERS[corner]
    text = [f"corner {corner}: {section}, vdd {vdd:.2f} V, {temp} C, {transistors} transistors",
            f"{'vctrl_v':>8} {'rise_ps':>8} {'fall_ps':>8} {'diff_ps':>8} {'sim_ns':>8} {'cpu_s':>7}"]
    for row in rows:
        rise, fall = row["delay_rise"] * 1e12, row["delay_fall"] * 1e12
        text.append(f"{row['vctrl']:8.3f} {rise:8.1f} {fall:8.1f} {rise - fall:8.1f}"
                    f" {row['sim_ns']:8.2f} {row['cpu']:7.2f}")
    if stages:
        text.append("")
        text.append(f"stage delays of {corner} in ps, rise / fall of the cell input")
        names = [name for name, _, _ in stages]
        text.append(f"{'vctrl_v':>8} " + " ".join(f"{name:>13}" for name in names))
        for row in rows:
            cells = [f"{row[name + '_rise'] * 1e12:6.1f}/{row[name + '_fall'] * 1e12:6.1f}" for name in names]
            text.append(f"{row['vctrl']:8.3f} " + " ".join(f"{cell:>13}" for cell in cells))
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="files that define rotation_switch and delay_cell")
    parser.add_argument("--out", default="build/cell_delay/cell_delay.txt", help="table file")
    parser.add_argument("--run-dir", default="build/cell_delay", help="folder for the ngspice runs")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run, repeatable (default: all)")
    parser.add_argument("--vctrl", type=float, action="append",
                        help="control voltage to run, repeatable (default: the window in 50 mV steps)")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at the same time")
    parser.add_argument("--stages", action="store_true",
                        help="also measure the stage delays through the schematic nodes n1, n2, ... of delay_cell")
    args = parser.parse_args()

    out = Path(args.out)
    out.unlink(missing_ok=True)
    run_root = Path(args.run_dir).resolve()
    corners = args.corner or list(CORNERS)

    try:
        cells = subcircuits(args.netlists)
        transistors = count_transistors(cells)
        stages = stage_path(cells) if args.stages else None
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {corner: pool.submit(sweep, corner, run_root, args.netlists, args.vctrl, stages)
                    for corner in corners}
            results = {corner: jobs[corner].result() for corner in corners}
    except (BenchError, OSError) as error:
        sys.exit(f"cell_delay: {error}")

    sources = ", ".join(os.path.relpath(Path(n).resolve()) for n in args.netlists)
    text = (f"cells: {sources}\n"
            "delay from the switch input at vdd/2 to the cell output at vdd/2, prev input selected\n\n")
    text += "\n".join(table(corner, results[corner], transistors, stages) for corner in corners)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
