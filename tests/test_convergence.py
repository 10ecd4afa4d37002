"""The converged setting's pick over a grid of reltol and step cap."""

import math

import pytest

from omega_measure import MeasureError
from omega_measure.convergence import Cell, converged_cell, halving_changes, loop_cell


def grid(error, skew_share=0.01):
    """A grid whose charge error grows with the step cap and the tolerance, and whose cost grows the other way."""
    cells = []
    for reltol in (1e-3, 1e-4, 1e-5):
        for step in (25e-12, 10e-12, 5e-12):
            offset = error(reltol, step)
            points = round(1000 * 25e-12 / step * (1e-3 / reltol) ** 0.3)
            cells.append(Cell(reltol, step, (-80 + offset, offset, 80 + offset), -8 + skew_share * offset, points, 1.0))
    return cells


def test_converged_cell_picks_the_cheapest():
    cells = grid(lambda reltol, step: 0.4e12 * step)
    found = converged_cell(cells, 3.0, 0.2)
    assert (found.reltol, found.step) == (1e-3, 10e-12)
    assert halving_changes(cells, found) == [pytest.approx((2.0, 0.02)), pytest.approx((0.0, 0.0))]


def test_converged_cell_needs_the_tolerance_halving_too():
    cells = grid(lambda reltol, step: 0.4e12 * step + 5e3 * reltol)
    found = converged_cell(cells, 3.0, 0.2)
    assert (found.reltol, found.step) == (1e-4, 10e-12)


def test_converged_cell_needs_a_steady_zero():
    with pytest.raises(MeasureError):
        converged_cell(grid(lambda reltol, step: 0.4e12 * step, skew_share=0.5), 3.0, 0.2)


def test_finest_cells_cannot_pass_and_empty_grid_fails():
    cells = grid(lambda reltol, step: 0.0)
    assert halving_changes(cells, cells[-1]) == [None, None]
    with pytest.raises(MeasureError):
        converged_cell([], 3.0, 0.2)
    with pytest.raises(MeasureError):
        converged_cell(grid(lambda reltol, step: 2e12 * step), 3.0, 0.2)


def test_equal_points_go_to_the_looser_tolerance():
    cells = [Cell(reltol, step, (0.0,), -8.0, 1000 if step == 5e-12 else 2000, minutes)
             for reltol, minutes in ((1e-3, 0.96), (5e-4, 0.92), (1e-4, 1.0)) for step in (5e-12, 2.5e-12)]
    found = converged_cell(cells, 3.0, 0.2)
    assert (found.reltol, found.step) == (1e-3, 5e-12)
    cells = [Cell(reltol, step, (0.0,), -8.0, 1000 if step == 5e-12 else 2000, 1.0)
             for reltol in (1e-4, 5e-4, 1e-3, 5e-5) for step in (2.5e-12, 5e-12)]
    found = converged_cell(cells, 3.0, 0.2)
    assert (found.reltol, found.step) == (1e-3, 5e-12)


def test_two_cells_at_one_setting_fail():
    cells = grid(lambda reltol, step: 0.0)
    with pytest.raises(MeasureError):
        converged_cell(cells + [cells[0]], 3.0, 0.2)


def test_a_cell_not_finite_fails():
    cells = grid(lambda reltol, step: 0.0)
    cells[3] = Cell(cells[3].reltol, cells[3].step, (math.nan,), -8.0, 100, 1.0)
    with pytest.raises(MeasureError):
        converged_cell(cells, 3.0, 0.2)


def loop_run(reltol, step, charge, error=3.9, points=None):
    points = points or round(75000 * (5e-12 / step))
    return {"reltol": reltol, "step": step, "charge": charge, "error": error, "points": points, "minutes": 8.0}


def test_loop_table_picks_as_the_loop_deck_did():
    # the loop deck's halvings at tt (convergence note): 1e-3 with a 5 ps cap
    table = [loop_run(1e-3, 25e-12, 5.96, 2.432, 15710), loop_run(1e-3, 10e-12, 3.18, 4.097, 37818),
             loop_run(1e-3, 5e-12, -0.68, 3.896, 75179), loop_run(1e-3, 2.5e-12, -1.26, 3.855, 149899),
             loop_run(5e-4, 5e-12, -0.71, 3.897, 75179), loop_run(5e-4, 2.5e-12, -1.29, 3.855, 149899),
             loop_run(1e-4, 5e-12, -0.73, 3.895, 75179), loop_run(5e-5, 5e-12, 0.51, 3.909, 75558),
             loop_run(1e-5, 5e-12, -0.10, 3.961, 83987)]
    for order in (table, table[::-1]):
        found = converged_cell([loop_cell(run) for run in order], 3.0, 0.2)
        assert (found.reltol, found.step) == (1e-3, 5e-12)


def test_a_doubled_cap_error_moves_the_loop_pick():
    # 1e-3 at 10 ps is 3.86 aC from 5 ps; at half that error it would be picked, being cheaper
    runs = [loop_run(1e-3, 10e-12, 1.25), loop_run(1e-3, 5e-12, -0.68), loop_run(1e-3, 2.5e-12, -1.26),
            loop_run(5e-4, 10e-12, 1.25), loop_run(5e-4, 5e-12, -0.71), loop_run(5e-4, 2.5e-12, -1.29),
            loop_run(1e-4, 10e-12, 1.25), loop_run(1e-4, 5e-12, -0.73), loop_run(1e-4, 2.5e-12, -1.3)]
    assert converged_cell([loop_cell(run) for run in runs], 3.0, 0.2).step == 10e-12
    runs[0]["charge"] = runs[3]["charge"] = runs[6]["charge"] = 3.18
    assert converged_cell([loop_cell(run) for run in runs], 3.0, 0.2).step == 5e-12


@pytest.mark.parametrize("run", [
    {"reltol": 1e-3, "step": 5e-12, "charge": 1.0, "minutes": 3.0},
    {"reltol": 1e-3, "step": 5e-12, "charge": "a", "error": 0.0, "points": 10, "minutes": 3.0},
], ids=["missing", "text"])
def test_bad_loop_runs_fail(run):
    with pytest.raises(MeasureError):
        loop_cell(run)
