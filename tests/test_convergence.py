import math

import pytest

from omega_measure import MeasureError
from omega_measure.convergence import finer, pick, _cell

RELTOLS = (1e-3, 5e-4, 1e-4)
CAPS = (10e-12, 5e-12, 2.5e-12)


def run(reltol, step, charge, error=0.0, minutes=None):
    # cost rises as either term tightens
    if minutes is None:
        minutes = (1e-3 / reltol) * (10e-12 / step)
    return {"reltol": reltol, "step": step, "charge": charge, "error": error, "minutes": minutes}


def grid(charge, error=lambda reltol, step: 0.0):
    return [run(reltol, step, charge(reltol, step), error(reltol, step)) for reltol in RELTOLS for step in CAPS]


# picks
def test_cap_error_picks_the_cap_where_it_falls_below_the_bound():
    # 1 aC per ps of cap: halving 10 ps moves 5 aC, halving 5 ps moves 2.5 aC
    table = grid(lambda reltol, step: step * 1e12)
    picked = pick(table, RELTOLS, CAPS)
    assert (picked.reltol, picked.step) == (1e-3, 5e-12)


def test_a_doubled_error_moves_the_pick_one_cap_finer():
    table = grid(lambda reltol, step: 2 * step * 1e12)
    with pytest.raises(MeasureError):
        pick(table, RELTOLS, CAPS)


def test_reltol_error_counts_in_either_sign():
    # 7, 3.5 and 0.7 aC: only the step from 5e-4 to 1e-4 stays below 3 aC
    table = grid(lambda reltol, step: -7e3 * reltol)
    assert pick(table, RELTOLS, CAPS).reltol == 5e-4
    assert pick(grid(lambda reltol, step: 7e3 * reltol), RELTOLS, CAPS).reltol == 5e-4
    with pytest.raises(MeasureError):
        pick(grid(lambda reltol, step: 14e3 * reltol), RELTOLS, CAPS)


def test_pfd_error_bound():
    table = grid(lambda reltol, step: 0.0, lambda reltol, step: 0.025 * step * 1e12)
    assert pick(table, RELTOLS, CAPS).step == 10e-12
    table = grid(lambda reltol, step: 0.0, lambda reltol, step: 0.05 * step * 1e12)
    assert pick(table, RELTOLS, CAPS).step == 5e-12


def test_cheapest_passing_run_in_either_order():
    table = grid(lambda reltol, step: 0.0)
    for cell in table:
        cell["minutes"] = 30.0
    table[4]["minutes"] = 7.0
    table[0]["minutes"] = 9.0
    assert (pick(table, RELTOLS, CAPS).reltol, pick(table, RELTOLS, CAPS).step) == (5e-4, 5e-12)
    assert pick(list(reversed(table)), RELTOLS, CAPS).minutes == 7.0


@pytest.mark.parametrize("backwards", [False, True])
def test_equal_costs_go_to_the_loosest_run(backwards):
    # 5e-4 and 5 ps is 5% cheaper than 1e-3 and 10 ps, within the machine's spread
    table = grid(lambda reltol, step: 0.0)
    for cell in table:
        cell["minutes"] = 30.0
    table[4]["minutes"] = 7.0
    table[0]["minutes"] = 7.35
    table[1]["minutes"] = 7.2
    table = table[::-1] if backwards else table
    picked = pick(table, RELTOLS, CAPS)
    assert (picked.reltol, picked.step) == (1e-3, 10e-12)
    picked = pick(table, RELTOLS, CAPS, same_cost=0.0)
    assert (picked.reltol, picked.step) == (5e-4, 5e-12)


# missing runs
def test_run_without_both_finer_runs_is_not_picked():
    table = [run(1e-3, 10e-12, 0.0), run(1e-3, 5e-12, 0.0)]
    with pytest.raises(MeasureError):
        pick(table, RELTOLS, CAPS)
    table.append(run(5e-4, 10e-12, 0.0))
    assert pick(table, RELTOLS, CAPS).step == 10e-12


def test_finer_neighbours():
    cells = [_cell(cell) for cell in grid(lambda reltol, step: 0.0)]
    by_cap, by_reltol = finer(cells, cells[0], RELTOLS, CAPS)
    assert (by_cap.reltol, by_cap.step) == (1e-3, 5e-12)
    assert (by_reltol.reltol, by_reltol.step) == (5e-4, 10e-12)
    assert finer(cells, cells[-1], RELTOLS, CAPS) == (None, None)


@pytest.mark.parametrize("table", [
    [],
    [{"reltol": 1e-3, "step": 5e-12, "charge": 1.0, "minutes": 3.0}],
    [run(1e-3, 5e-12, math.nan)],
    [run(1e-3, 5e-12, "a")],
    [run(1e-3, 5e-12, 1.0), run(1e-3, 5e-12, 2.0)],
])
def test_bad_tables_fail(table):
    with pytest.raises(MeasureError):
        pick(table, RELTOLS, CAPS)
