"""The converged transient setting from a grid of runs over reltol and the step cap.

A run is converged when its next finer step cap and, separately, its next finer reltol in the grid move each charge
it reads by less than a charge limit and its timing figure (a PFD error or a zero-charge skew) by less than a time
limit. The converged setting is the cheapest such run, counted in time points, with the looser reltol at equal
points, since it takes fewer Newton iterations. Minutes are left out, because they follow the machine's load."""

import dataclasses
import math

import numpy as np

from .errors import MeasureError

__all__ = ["Cell", "loop_cell", "halving_changes", "converged_cell", "CHARGE_WITHIN_AC", "ERROR_WITHIN_PS"]

# the rule of the design review (T2): halving the cap or the tolerance moves a charge by less than 3 aC per REF cycle
# and the PFD error by less than 0.2 ps
CHARGE_WITHIN_AC = 3.0
ERROR_WITHIN_PS = 0.2


@dataclasses.dataclass(frozen=True)
class Cell:
    reltol: float
    step: float
    charges: tuple  # aC per REF cycle, one for each point that the run reads
    error: float  # ps: the PFD error or the zero-charge skew
    points: int
    minutes: float


def loop_cell(run):
    """A cell from one run of the loop deck's table (a dict with reltol, step, charge, error, points and minutes)."""
    try:
        values = [float(run[key]) for key in ("reltol", "step", "charge", "error", "points", "minutes")]
    except KeyError as missing:
        raise MeasureError(f"a run lacks its {missing.args[0]}") from None
    except (TypeError, ValueError):
        raise MeasureError("a run holds a figure that is not a number") from None
    reltol, step, charge, error, points, minutes = values
    return Cell(reltol, step, (charge,), error, int(points), minutes)


def _check(cells):
    if not cells:
        raise MeasureError("no grid cells")
    for index, cell in enumerate(cells):
        if not all(math.isfinite(value) for value in (cell.reltol, cell.step, cell.error, cell.points, *cell.charges)):
            raise MeasureError(f"the cell at reltol {cell.reltol:g}, step {cell.step:g} is not finite")
        if cell.reltol <= 0 or cell.step <= 0 or cell.points <= 0 or not cell.charges:
            raise MeasureError(f"the cell at reltol {cell.reltol:g}, step {cell.step:g} has no valid setting or reading")
        if any(math.isclose(other.reltol, cell.reltol, rel_tol=1e-6) and math.isclose(other.step, cell.step, rel_tol=1e-6)
               for other in cells[:index]):
            raise MeasureError(f"two cells at reltol {cell.reltol:g}, step {cell.step:g}")


def halving_changes(cells, cell):
    """The largest change of charge and the change of the timing figure from a cell to its next finer step cap and its
    next finer reltol in the grid, or None for a side that the grid does not hold."""
    changes = []
    for finer in (lambda other: other.reltol == cell.reltol and other.step < cell.step,
                  lambda other: other.step == cell.step and other.reltol < cell.reltol):
        candidates = [other for other in cells if finer(other)]
        if not candidates:
            changes.append(None)
            continue
        nearest = max(candidates, key=lambda other: (other.step, other.reltol))
        if len(nearest.charges) != len(cell.charges):
            raise MeasureError("grid cells read different numbers of points")
        changes.append((float(np.max(np.abs(np.subtract(nearest.charges, cell.charges)))),
                        abs(nearest.error - cell.error)))
    return changes


def converged_cell(cells, charge_limit, error_limit):
    """The cheapest cell at which both halvings change the charge and the timing figure by less than the limits."""
    cells = list(cells)
    _check(cells)
    passing = []
    for cell in cells:
        changes = halving_changes(cells, cell)
        if all(change is not None and change[0] < charge_limit and change[1] < error_limit for change in changes):
            passing.append(cell)
    if not passing:
        raise MeasureError("no cell of the grid has converged")
    return min(passing, key=lambda cell: (cell.points, -cell.reltol))
