"""Crossing runs outside sign-off."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from leeward.spice import CROSSINGS, PROJECT_ROOT

BENCHES = ["accuracy", "psrr", "ripple_ac", "compliance", "stability", "startup", "wakeup",
           "isolation", "power", "droop", "enables"]
SETTLING_ONLY = {"ss_hot_high_rc": ["startup", "wakeup", "droop"]}

# The accuracy row is bound at 27 C only, so its crossings keep process and supply.
FIXED_TEMP = {"accuracy": 27}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def limits(root):
    """Bounds of every row that binds at every corner, by figure."""
    bounds = {}
    for name in ("signoff/leeward_bias.limits.toml", "signoff/leeward_bias.toml"):
        with open(root / name, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if row.get("stretch") or row.get("samples") or row.get("corners"):
                continue
            bounds.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return bounds


def run_one(root, crossing, bench):
    """Figures of one bench at one crossing, or the reason it failed."""
    command = [sys.executable, "-m", "leeward.bench", bench, "--corner", crossing, "--extracted"]
    if bench in FIXED_TEMP:
        command += ["--temp", str(FIXED_TEMP[bench])]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or ["no message"]
        return None, lines[-1]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, ""


def verdicts(bench, figures, bounds):
    """Rows judged on the figures of one run."""
    rows = []
    for name, value in figures.items():
        for row, low, high in bounds.get(f"{bench}.{name}", []):
            met = (low is None or value >= low) and (high is None or value <= high)
            limit = f"at least {low:g}" if low is not None else f"at most {high:g}"
            rows.append((row, name, value, limit, "met" if met else "MISSED"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leeward.crossings",
                                     description="Run each row's bench at the crossings.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--root", default=str(PROJECT_ROOT))
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    bounds = limits(root)

    # Run every pair
    pairs = [(crossing, bench) for crossing in CROSSINGS
             for bench in SETTLING_ONLY.get(crossing, BENCHES)]
    print(f"crossings: {len(pairs)} runs on {args.jobs} workers", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pair: pool.submit(run_one, root, *pair) for pair in pairs}
        for pair, future in futures.items():
            results[pair] = future.result()
            print(f"crossings: {pair[1]} at {pair[0]} done", flush=True)

    # Write the record
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Crossing runs",
        "",
        f"Written by `make crossings` (leeward/crossings.py) on {stamp}. Every run is"
        " `python3 -m leeward.bench BENCH --corner CROSSING --extracted`: every leaf is its"
        " extracted netlist, joined by the top level's wire loads. Accuracy runs at 27 C, where"
        " its row is bound. Rows bound at tt only, stretch rows and mismatch rows are not"
        " judged here.",
        "",
        "| Crossing | Process | Passives | Temp (C) | VDD (V) |",
        "|---|---|---|---|---|",
    ]
    for name, corner in CROSSINGS.items():
        lines.append(f"| {name} | {corner.process} | {corner.rescap} | {corner.temp:g} | {corner.vdd:g} |")
    lines += ["", "| Crossing | Bench | Row | Figure | Value | Limit | Verdict |",
              "|---|---|---|---|---|---|---|"]
    misses = 0
    for (crossing, bench), (figures, error) in results.items():
        if figures is None:
            lines.append(f"| {crossing} | {bench} | | | | | FAILED: {error} |")
            misses += 1
            continue
        judged = verdicts(bench, figures, bounds)
        for row, name, value, limit, verdict in judged:
            lines.append(f"| {crossing} | {bench} | {row} | {name} | {value:.4g} | {limit} | {verdict} |")
            misses += verdict != "met"
        if not judged:
            shown = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
            lines.append(f"| {crossing} | {bench} | none bound here | {shown} | | | |")
    output = root / args.output
    output.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {output}, {misses} misses or failures", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
