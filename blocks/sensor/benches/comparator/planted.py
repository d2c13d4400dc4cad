"""Comparator offset with planted threshold shifts."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
CONFIG = "signoff/sensor.toml"
BENCH = "offset"
CORNERS = ("tt", "ss", "ff")
TEMPS_C = (0.0, 60.0)
VPREV_V = (0.0, 0.001, -0.001)
SHIFT_V = 0.015
# plant names of the offset deck: stage 1's pair and stage 2's input device
PLANTS = ("d_m1", "d_m2", "d_man")
LIMIT_UV = 100.0
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlantedError(ValueError):
    """A run failed, is missing, or its output is garbled."""


def command(plant):
    """The signoff sim command of one planted device, both signs, every corner and condition."""
    return ["signoff", "sim", CONFIG, BENCH, "--schematic", "--samples", "0",
            "--at", f"{plant}={-SHIFT_V:g},{SHIFT_V:g}",
            "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPS_C),
            "--at", "vprev=" + ",".join(f"{v:g}" for v in VPREV_V)]


def parse(text, plant):
    """{(corner, shift_v, temp_c, vprev_v): offset_uv} from one signoff sim output; raises PlantedError."""
    runs, problems = {}, []
    for line in text.splitlines():
        if not line.startswith(BENCH + " "):
            continue
        head, sep, body = line.partition(": ")
        m = re.fullmatch(rf"{BENCH} (\w+) {plant}=({NUM}) temp=({NUM}) vprev=({NUM})", head)
        if not sep or not m:
            problems.append(f"unread line: {line.strip()}")
            continue
        key = (m.group(1), float(m.group(2)), float(m.group(3)), float(m.group(4)))
        figures = dict(re.findall(rf"(\w+)=({NUM})(?:,|$)", body))
        if "offset_uv" not in figures:
            problems.append(f"{plant} run {key} failed or garbled: {body.strip()}")
            continue
        if key in runs:
            problems.append(f"{plant} run {key} printed twice")
            continue
        value = float(figures["offset_uv"])
        if not math.isfinite(value):
            problems.append(f"{plant} run {key} has offset_uv {value}")
            continue
        runs[key] = value
    for corner in CORNERS:
        for shift in (-SHIFT_V, SHIFT_V):
            for temp in TEMPS_C:
                for vprev in VPREV_V:
                    if (corner, shift, temp, vprev) not in runs:
                        problems.append(f"{plant}: no run at {corner}, {shift:+g} V, {temp:g} C, vprev {vprev:g} V")
    if "Not a sign-off." not in text:
        problems.append(f"{plant}: signoff sim printed no closing line")
    if problems:
        raise PlantedError("; ".join(problems))
    return runs


def worst(runs_by_plant):
    """(|offset_uv|, plant, key) of the run farthest from zero over every plant."""
    found = None
    for plant, runs in runs_by_plant.items():
        for key, value in runs.items():
            if found is None or abs(value) > found[0]:
                found = (abs(value), plant, key)
    if found is None:
        raise PlantedError("no runs")
    return found


def table(runs_by_plant):
    """Markdown rows: largest |offset_uv| per plant, shift and corner."""
    rows = ["| plant | shift (mV) | tt | ss | ff |", "|---|---|---|---|---|"]
    for plant, runs in runs_by_plant.items():
        for shift in (-SHIFT_V, SHIFT_V):
            cells = [max(abs(v) for k, v in runs.items() if k[0] == c and k[1] == shift) for c in CORNERS]
            rows.append(f"| {plant} | {shift * 1e3:+g} | " + " | ".join(f"{x:.0f}" for x in cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Residual offset of the comparator with planted threshold shifts")
    ap.add_argument("--jobs", type=int, default=None, help="cores for signoff sim (-j)")
    args = ap.parse_args(argv)
    runs_by_plant = {}
    try:
        for plant in PLANTS:
            cmd = command(plant) + (["-j", str(args.jobs)] if args.jobs else [])
            print("running: " + " ".join(cmd), flush=True)
            done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                raise PlantedError(f"{plant}: signoff sim exited {done.returncode}: {done.stdout[-500:]}{done.stderr[-500:]}")
            runs_by_plant[plant] = parse(done.stdout, plant)
            print(f"{plant}: {len(runs_by_plant[plant])} runs read", flush=True)
        value, plant, key = worst(runs_by_plant)
    except PlantedError as err:
        print(f"offset_planted: FAIL: {err}")
        return 1
    print(table(runs_by_plant))
    where = f"{plant} {key[1] * 1e3:+g} mV, {key[0]}, {key[2]:g} C, vprev {key[3] * 1e3:g} mV"
    verdict = "PASS" if value <= LIMIT_UV else "FAIL"
    print(f"offset_planted: {verdict}: largest |offset| {value:g} uV ({where}), limit {LIMIT_UV:g} uV")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
