"""Trim code search tests."""

from pathlib import Path

import numpy as np
import pytest

from leeward.trim import OUTPUTS, TrimError, pick_code, read_sweep, worst_deviation

CASES = Path(__file__).parent / "cases"


def table_from(rows):
    """Sweep table from rows of eight currents in uA, codes counted from 0."""
    currents = np.array(rows, dtype=float) * 1e-6
    table = {"code": np.arange(len(rows), dtype=float)}
    for index, name in enumerate(OUTPUTS):
        table[name] = currents[:, index]
    return table


# Known sweeps

def test_good_sweep_gives_known_code():
    # The mean of the outputs is nearest 10 uA at code 15, but the high
    # snk3 makes code 14 the best worst case
    table = read_sweep(CASES / "trim_sweep_good.dat")
    assert list(table["code"]) == list(range(32))
    assert pick_code(table) == 14


def test_shuffled_rows_give_same_code():
    table = read_sweep(CASES / "trim_sweep_shuffled.dat")
    assert list(table["code"]) == list(range(32))
    assert pick_code(table) == 14


def test_worst_output_ascending_and_descending():
    ascending = [9.90, 9.95, 10.0, 10.0, 10.0, 10.05, 10.10, 10.28]
    descending = [10.26, 10.10, 10.05, 10.0, 10.0, 10.0, 9.95, 9.99]
    flat = [10.27] * 8
    table = table_from([ascending, descending, flat])
    assert worst_deviation(table) == pytest.approx([0.28e-6, 0.26e-6, 0.27e-6], rel=1e-9)
    assert pick_code(table) == 1

    # Mirror the outputs so the worst sits at the other end
    mirrored = table_from([ascending[::-1], descending[::-1], flat])
    assert pick_code(mirrored) == 1


def test_low_output_counts_as_much_as_high():
    table = table_from([[9.70] + [10.0] * 7, [10.25] + [10.0] * 7])
    assert pick_code(table) == 1


def test_tie_goes_to_lower_code():
    rows = [[10.4] * 8] * 5
    rows[1] = [10.1] * 8
    rows[3] = [10.1] * 8
    assert pick_code(table_from(rows)) == 1

    # Same tie with the rows stored in reverse
    table = table_from(rows)
    reverse = {name: values[::-1] for name, values in table.items()}
    assert pick_code(reverse) == 1


# Bad sweeps

@pytest.mark.parametrize("name, message", [
    ("trim_sweep_missing_code.dat", "missing \\[17\\]"),
    ("trim_sweep_unfilled.dat", "missing \\[20\\]"),
    ("trim_sweep_nan.dat", "non-finite"),
    ("trim_sweep_bad_columns.dat", "expected exactly"),
    ("trim_sweep_garbled.dat", "line 11 has"),
    ("trim_sweep_bad_number.dat", "unreadable number"),
    ("trim_sweep_empty.dat", "empty"),
    ("no_such_sweep.dat", "not found"),
])
def test_bad_sweep_is_rejected(name, message):
    with pytest.raises(TrimError, match=message):
        read_sweep(CASES / name)


def test_table_with_nan_is_rejected():
    rows = [[10.0] * 8] * 3
    table = table_from(rows)
    table["snk2"][1] = np.nan
    with pytest.raises(TrimError, match="NaN"):
        pick_code(table)


def test_table_without_an_output_is_rejected():
    table = table_from([[10.0] * 8] * 3)
    del table["src3"]
    with pytest.raises(TrimError, match="src3"):
        pick_code(table)
