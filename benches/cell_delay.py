#!/usr/bin/env python3
"""Delay of rotation_switch plus delay_cell against vctrl at the SG13G2 corners.

usage: benches/cell_delay.py [options] NETLIST [NETLIST ...]

The netlists must define rotation_switch (prev ref sel out vdd vss) and
delay_cell (in out vbn vbp vdd vss). Every point runs ngspice once, on one
thread, in its own folder under the run folder. The script exits non-zero
when a run fails or a delay cannot be measured, and then writes no table.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent / "cell_delay.sp"

CORNERS = {
    "tt": ("mos_tt", 1.20, 27),
    "ss_hot": ("mos_ss", 1.08, 125),
    "ff_cold": ("mos_ff", 1.32, -40),
}

WINDOW_MARGIN = 0.30
VCTRL_STEP = 0.05
START = 0.1e-9
FIRST_HALF = 1e-9
LONGEST_HALF = 2e-6
BENCH_TRANSISTORS = 4


class BenchError(Exception):
    pass


def window(vdd):
    low, high = WINDOW_MARGIN, round(vdd - WINDOW_MARGIN, 3)
    points = []
    k = 0
    while low + k * VCTRL_STEP < high - 1e-6:
        points.append(round(low + k * VCTRL_STEP, 3))
        k += 1
    points.append(high)
    return points


def count_transistors(netlists):
    per_cell = {}
    cell = None
    for path in netlists:
        for line in Path(path).read_text().splitlines():
            words = line.lower().split()
            if not words:
                continue
            if words[0] == ".subckt":
                cell = words[1]
                per_cell[cell] = 0
            elif words[0] == ".ends":
                cell = None
            elif cell and words[0][0] in "xm" and any(w.startswith("sg13_lv_") for w in words):
                per_cell[cell] += 1
    for name in ("rotation_switch", "delay_cell"):
        if not per_cell.get(name):
            raise BenchError(f"no transistors found in subcircuit {name}")
    return 3 * (per_cell["rotation_switch"] + per_cell["delay_cell"]) + BENCH_TRANSISTORS


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "\n".join([
        "set num_threads=1",
        "set rndseed=1",
        f"osdi {osdi / 'psp103.osdi'}",
        f"osdi {osdi / 'psp103_nqs.osdi'}",
        "",
    ])


def run_point(folder, pdk_root, netlists, corner, vctrl, half):
    section, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [f".lib {models} {section}", f".temp {temp}"]
    lines += [f".include {Path(n).resolve()}" for n in netlists]
    lines.append(f".param vsupply={vdd} vctrl={vctrl} start={START:.6g} half={half:.6g}")
    (folder / "run.spice").write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{corner} vctrl={vctrl}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    for line in log.splitlines():
        if "error" in line.lower() and "measure" not in line.lower():
            raise BenchError(f"{corner} vctrl={vctrl}: {line.strip()}")

    values = {}
    for name in ("delay_rise", "delay_fall", "tap1_before_fall", "tap1_at_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match:
            values[name] = float(match.group(1))
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    values["cpu"] = float(cpu.group(1)) if cpu else float("nan")
    return values


def settled(values, vdd):
    return (
        "delay_rise" in values and "delay_fall" in values
        and values.get("tap1_before_fall", 0.0) > 0.9 * vdd
        and values.get("tap1_at_end", vdd) < 0.1 * vdd
    )


def sweep(corner, run_root, pdk_root, netlists):
    vdd = CORNERS[corner][1]
    rows = []
    longest = 0.0
    for vctrl in reversed(window(vdd)):
        half = max(FIRST_HALF, 4 * longest)
        while True:
            folder = run_root / corner / f"vctrl_{vctrl:.3f}"
            values = run_point(folder, pdk_root, netlists, corner, vctrl, half)
            if settled(values, vdd):
                break
            half *= 4
            if half > LONGEST_HALF:
                raise BenchError(f"{corner} vctrl={vctrl}: no settled edge with a half period of {half / 4 * 1e9:.0f} ns, see {folder / 'ngspice.log'}")
        rise, fall = values["delay_rise"], values["delay_fall"]
        if not (rise > 0 and fall > 0):
            raise BenchError(f"{corner} vctrl={vctrl}: delay not positive (rise {rise}, fall {fall})")
        longest = max(rise, fall)
        rows.append((vctrl, rise, fall, values["cpu"], (START + 2 * half) * 1e9))
    return list(reversed(rows))


def table(corner, rows, transistors):
    section, vdd, temp = CORNERS[corner]
    text = [f"corner {corner} ({section}, vdd {vdd:.2f} V, {temp} C), {transistors} transistors",
            f"{'vctrl_v':>8} {'rise_ps':>9} {'fall_ps':>9} {'mean_ps':>9} {'diff_ps':>8} {'sim_ns':>8} {'cpu_s':>7}"]
    for vctrl, rise, fall, cpu, sim_ns in rows:
        text.append(f"{vctrl:8.3f} {rise * 1e12:9.1f} {fall * 1e12:9.1f} {(rise + fall) / 2 * 1e12:9.1f}"
                    f" {(rise - fall) * 1e12:8.1f} {sim_ns:8.1f} {cpu:7.2f}")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="delay of rotation_switch plus delay_cell against vctrl")
    parser.add_argument("netlists", nargs="+", help="files defining rotation_switch and delay_cell")
    parser.add_argument("--out", default="build/cell_delay/cell_delay.txt", help="table file")
    parser.add_argument("--run-dir", default="build/cell_delay", help="folder for the ngspice runs")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="corner to run, repeatable (default all)")
    parser.add_argument("--vctrl", type=float, action="append", help="run only this vctrl, repeatable")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("cell_delay: PDK_ROOT is not set")
    out = Path(args.out)
    out.unlink(missing_ok=True)
    run_root = Path(args.run_dir).resolve()
    corners = args.corner or list(CORNERS)

    global window
    if args.vctrl:
        chosen = sorted(set(args.vctrl))
        window = lambda vdd: chosen

    try:
        transistors = count_transistors(args.netlists)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {c: pool.submit(sweep, c, run_root, pdk_root, args.netlists) for c in corners}
            results = {c: jobs[c].result() for c in corners}
    except (BenchError, OSError) as error:
        sys.exit(f"cell_delay: {error}")

    sources = ", ".join(os.path.relpath(Path(n).resolve()) for n in args.netlists)
    text = f"cells from {sources}\ndelay from the switch input to the cell output, both at vdd/2\n\n"
    text += "\n".join(table(c, results[c], transistors) for c in corners)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
