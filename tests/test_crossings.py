"""Crossing run tests"""

from pathlib import Path

from leeward.crossings import limits, verdicts

ROOT = Path(__file__).resolve().parents[1]


def test_limits_keep_rows_bound_at_every_corner():
    bounds = limits(ROOT)
    rows = {row for entries in bounds.values() for row, _, _ in entries}
    assert {"psrr", "compliance", "stability", "wakeup", "ripple_band"} <= rows
    assert not rows & {"psrr_stretch", "matching", "power", "accuracy_typ", "compliance_mismatch"}


def test_verdicts_both_bounds():
    bounds = {"stability.phase_margin_deg": [("stability", 55, None)],
              "psrr.ripple_pct": [("psrr", None, 1)]}
    assert verdicts("stability", {"phase_margin_deg": 54.9, "ugf_mhz": 3.0}, bounds) == \
        [("stability", "phase_margin_deg", 54.9, "at least 55", "MISSED")]
    assert verdicts("psrr", {"ripple_pct": 0.99}, bounds)[0][-1] == "met"
    assert verdicts("psrr", {"ripple_pct": 1.01}, bounds)[0][-1] == "MISSED"


def test_verdicts_unbound_figures_give_nothing():
    assert verdicts("power", {"quiescent_ua": 66.9}, {}) == []
