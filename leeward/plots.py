"""Datasheet plots."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from leeward.spice import PROJECT_ROOT, SimulationError, read_wrdata
from leeward.bench import TURN_ONS
from leeward.model import TRIM_TEMPERATURE
from leeward.trim import OUTPUTS, pick_code

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


def runs(root):
    """Bench commands of the plots, longest first."""
    commands = []
    for corner in CORNERS:
        commands.append(["python3", "-m", "leeward.bench", "compliance", "--extracted",
                         "--corner", corner])
        commands.append(["python3", "-m", "leeward.model", "--record", "--extracted",
                         "--corner", corner])
        commands.append(["python3", "-m", "leeward.model", "--extracted", "--corner", corner])
        for bench in ("drift", "ripple_ac", "startup", "wakeup", "enables"):
            commands.append(["python3", "-m", "leeward.bench", bench, "--extracted",
                             "--corner", corner])
    return commands


def run_all(root, jobs):
    """Run every bench, each in its own folder, and stop on the first failure."""
    def one(command):
        print("plots: running " + " ".join(command[2:]), flush=True)
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationError(f"{' '.join(command)} failed:\n{result.stderr[-2000:]}")
        for line in result.stdout.splitlines():
            print(f"plots: {' '.join(command[2:])}: {line}", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(one, command) for command in runs(root)]:
            future.result()


# Readers

def bench_file(root, bench, corner, name):
    return root / "build" / "run" / bench / corner / bench / name


def read_record(path):
    """Record rows as temperature, code and the eight outputs."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["temperature", "code", *OUTPUTS]:
        raise SimulationError(f"{path}: unexpected header")
    return np.array(lines[1:], dtype=float)


# Figures

def figure(plt, title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    print(f"plots: wrote {path}", flush=True)


def plot_trim_code(plt, root, out):
    fig, axes = figure(plt, "Output current against trim code, mid-rail",
                       "trim code", "src0 current (uA)")
    for corner in CORNERS:
        folder = root / "build" / "run" / "model" / corner / "model"
        transistors = read_wrdata(folder / "transistors" / "model_sweep.dat")
        model = read_wrdata(folder / "model" / "model_sweep.dat")
        axes.plot(transistors["code"], transistors["src0"] * 1e6, "o", ms=3,
                  color=COLOURS[corner], label=f"{corner}, extracted")
        axes.plot(model["code"], model["src0"] * 1e6, "-", lw=1, color=COLOURS[corner],
                  label=f"{corner}, model")
    axes.axhline(10, color="grey", lw=0.8, ls=":")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out / "trim_code.png")


def plot_drift(plt, root, out):
    fig, axes = figure(plt, "Worst output over temperature after the 27 C trim, 1.8 V",
                       "temperature (C)", "error against 10 uA (%)")
    for corner in CORNERS:
        data = read_wrdata(bench_file(root, "drift", corner, "drift.dat"))
        currents = np.array([data[name] for name in OUTPUTS])
        worst = currents[np.argmax(np.abs(currents - 10e-6), axis=0), np.arange(currents.shape[1])]
        axes.plot(data["temperature"], (worst - 10e-6) / 10e-6 * 100, "o-", ms=3,
                  color=COLOURS[corner], label=f"{corner}, extracted")

        # Model at the code that it picks itself at 27 C
        rows = read_record(root / "build" / "run" / "model_record" / corner / "record.dat")
        trim = rows[rows[:, 0] == TRIM_TEMPERATURE]
        code = pick_code({"code": trim[:, 1], **{name: trim[:, 2 + index]
                                                 for index, name in enumerate(OUTPUTS)}})
        picked = rows[rows[:, 1] == code]
        axes.plot(picked[:, 0], (picked[:, 2] - 10e-6) / 10e-6 * 100, "--", lw=1,
                  color=COLOURS[corner], label=f"{corner}, model (code {code})")
    for limit in (-3, 3):
        axes.axhline(limit, color="grey", lw=0.8, ls=":")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out / "drift.png")


def plot_compliance(plt, root, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for corner in CORNERS:
        source = read_wrdata(bench_file(root, "compliance", corner, "compliance_src.dat"))
        sink = read_wrdata(bench_file(root, "compliance", corner, "compliance_snk.dat"))
        left.plot(source["v"], source["src0"] * 1e6, color=COLOURS[corner], label=corner)
        right.plot(sink["v"], sink["snk0"] * 1e6, color=COLOURS[corner], label=corner)
    left.set_title("src0", fontsize=10)
    right.set_title("snk0", fontsize=10)
    left.set_xlabel("output voltage (V)")
    right.set_xlabel("output voltage (V)")
    left.set_ylabel("current (uA), extracted")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.set_ylim(0, 11)
    left.legend(fontsize=7)
    fig.suptitle("Output current against output voltage, trimmed", fontsize=10)
    save(fig, out / "compliance.png")


def plot_ripple(plt, root, out):
    fig, axes = figure(plt, "Output ripple, 20 mV on VDD (AC)", "frequency (Hz)",
                       "worst output ripple over DC (%)")
    for corner in CORNERS:
        finals = read_wrdata(bench_file(root, "ripple_ac", corner, "ripple_ac_op.dat"))
        data = read_wrdata(bench_file(root, "ripple_ac", corner, "ripple_ac.dat"))
        ratios = np.array([np.abs(data[name]) / abs(finals[name][0]) for name in OUTPUTS])
        axes.loglog(data["frequency"], ratios.max(axis=0) * 100, color=COLOURS[corner],
                    label=f"{corner}, extracted")
    axes.axhline(1, color="grey", lw=0.8, ls=":")
    axes.axvline(100e3, color="grey", lw=0.8, ls=":")
    axes.legend(fontsize=7)
    save(fig, out / "ripple.png")


def plot_settling(plt, root, out, bench, title, start):
    fig, axes = figure(plt, title, "time (us)", "current (uA), extracted")
    for corner in CORNERS:
        data = read_wrdata(bench_file(root, bench, corner, f"{bench}.dat"))
        time = (data["time"] - start) * 1e6
        axes.plot(time, data["src0"] * 1e6, color=COLOURS[corner], label=f"{corner} src0")
        axes.plot(time, data["snk0"] * 1e6, color=COLOURS[corner], ls="--", lw=1,
                  label=f"{corner} snk0")
    axes.set_xlim(-2, 20)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, ncol=3)
    save(fig, out / f"{bench}.png")


def plot_enables(plt, root, out):
    start = TURN_ONS[1][0]
    fig, (gates, currents) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4),
                                          dpi=DPI)
    gates.set_title("Enabling src0 and snk0 (time from the enable edge)", fontsize=10)
    gates.set_ylabel("switch gates (V)")
    currents.set_ylabel("current (uA), extracted")
    currents.set_xlabel("time (us)")
    for corner in CORNERS:
        data = read_wrdata(bench_file(root, "enables", corner, "enables.dat"))
        time = (data["time"] - start) * 1e6
        gates.plot(time, data["src_pass"], color=COLOURS[corner], label=f"{corner} src0 pass")
        gates.plot(time, data["src_dump"], color=COLOURS[corner], ls="--", lw=1,
                   label=f"{corner} src0 dump")
        currents.plot(time, data["src0"] * 1e6, color=COLOURS[corner], label=f"{corner} src0")
        currents.plot(time, data["snk0"] * 1e6, color=COLOURS[corner], ls="--", lw=1,
                      label=f"{corner} snk0")
    for axes in (gates, currents):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, ncol=3)
    currents.set_xlim(-0.2, 1.2)
    currents.set_ylim(bottom=0)
    save(fig, out / "enables.png")


def draw(root, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot_trim_code(plt, root, out)
    plot_drift(plt, root, out)
    plot_compliance(plt, root, out)
    plot_ripple(plt, root, out)
    plot_settling(plt, root, out, "startup", "Start-up, VDD ramped in 1 us (time from the ramp's end)",
                  2e-6)
    plot_settling(plt, root, out, "wakeup", "Wake-up (time from the fall of pd)", 10e-6)
    plot_enables(plt, root, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leeward.plots",
                                     description="Run the datasheet benches and draw the plots.")
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    parser.add_argument("--draw-only", action="store_true", help="draw from the last runs")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    parser.add_argument("--root", default=str(PROJECT_ROOT), help="project root")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()

    try:
        if not args.draw_only:
            run_all(root, args.jobs)
        draw(root, root / args.out)
    except (SimulationError, OSError, KeyError, ValueError) as error:
        print(f"leeward.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
