"""Trim code search."""

from pathlib import Path

import numpy as np

from leeward.spice import PROJECT_ROOT, SimulationError, compose, read_wrdata, run_deck

TARGET = 10e-6
CODE_COUNT = 32
OUTPUTS = ("src0", "src1", "src2", "src3", "snk0", "snk1", "snk2", "snk3")
COLUMNS = ("code",) + OUTPUTS
SWEEP_DECK = Path("benches") / "trim_sweep.spice"
SWEEP_FILE = "trim_sweep.dat"


class TrimError(Exception):
    """The trim sweep is missing, incomplete or unreadable."""


def read_sweep(path):
    """Sweep table from a wrdata file, one row per code in code order."""
    try:
        data = read_wrdata(path)
    except SimulationError as error:
        raise TrimError(f"trim sweep unreadable: {error}") from None

    # Check columns
    if sorted(data) != sorted(COLUMNS):
        raise TrimError(
            f"{path}: columns {' '.join(data)}, expected exactly {' '.join(COLUMNS)}"
        )
    for name in COLUMNS:
        if np.iscomplexobj(data[name]):
            raise TrimError(f"{path}: column {name} is complex")

    # Check codes
    codes = data["code"]
    if not np.all(codes == np.round(codes)):
        raise TrimError(f"{path}: code column holds fractions")
    present = sorted(int(code) for code in codes)
    if present != list(range(CODE_COUNT)):
        missing = sorted(set(range(CODE_COUNT)) - set(present))
        extra = len(present) - len(set(present))
        raise TrimError(
            f"{path}: codes must be 0 to {CODE_COUNT - 1} once each "
            f"(missing {missing or 'none'}, repeated {extra}, "
            f"outside {sorted(set(present) - set(range(CODE_COUNT))) or 'none'})"
        )

    order = np.argsort(codes)
    return {name: np.asarray(data[name][order], dtype=float) for name in COLUMNS}


def worst_deviation(table):
    """Largest |I - 10 uA| over the outputs, for each row of the table."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise TrimError(f"sweep table lacks {', '.join(missing)}")
    currents = np.array([np.asarray(table[name], dtype=float) for name in OUTPUTS])
    if currents.ndim != 2 or currents.shape[1] == 0:
        raise TrimError("sweep table has no rows")
    if not np.all(np.isfinite(currents)):
        raise TrimError("sweep table holds NaN or infinite currents")
    return np.max(np.abs(currents - TARGET), axis=0)


def pick_code(table):
    """Code whose worst output lies nearest 10 uA, the lower code on a tie."""
    deviation = worst_deviation(table)
    codes = np.asarray(table["code"], dtype=float)
    if codes.shape != deviation.shape:
        raise TrimError("code column and currents differ in length")

    # Break ties towards the lower code
    order = np.argsort(codes, kind="stable")
    best = order[np.argmin(deviation[order])]
    return int(codes[best])


def run_trim(header, netlist, folder, root=PROJECT_ROOT):
    """Run the sweep in folder and return the chosen code and the table."""
    text = compose(Path(root) / SWEEP_DECK, header, netlist, root=root)
    run_deck(text, folder, outputs=[SWEEP_FILE], name="trim_sweep.spice")
    table = read_sweep(Path(folder) / SWEEP_FILE)
    return pick_code(table), table
