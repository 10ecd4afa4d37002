"""The converged transient setting from a table of runs over reltol and the step cap."""

import dataclasses
import math

from .errors import MeasureError

__all__ = ["Cell", "finer", "pick"]

CHARGE_WITHIN_AC = 3.0
ERROR_WITHIN_PS = 0.2

# Two runs with the same time points took 13.6 and 16.2 minutes on a loaded machine, so closer costs count as equal.
SAME_COST = 0.2


@dataclasses.dataclass(frozen=True)
class Cell:
    reltol: float
    step: float
    charge: float
    error: float
    minutes: float


def _cell(found):
    try:
        cell = Cell(*(float(found[key]) for key in ("reltol", "step", "charge", "error", "minutes")))
    except KeyError as missing:
        raise MeasureError(f"a run lacks its {missing.args[0]}") from None
    except (TypeError, ValueError):
        raise MeasureError("a run holds a figure that is not a number") from None
    if not all(math.isfinite(value) for value in dataclasses.astuple(cell)):
        raise MeasureError(f"the run at reltol {cell.reltol:g}, cap {cell.step:g} s holds a figure that is not finite")
    if cell.reltol <= 0 or cell.step <= 0 or cell.minutes < 0:
        raise MeasureError(f"the run at reltol {cell.reltol:g}, cap {cell.step:g} s has no valid setting or time")
    return cell


def _next_below(value, grid):
    smaller = [point for point in grid if point < value * (1 - 1e-9)]
    return max(smaller) if smaller else None


def _at(cells, reltol, step):
    for cell in cells:
        if math.isclose(cell.reltol, reltol, rel_tol=1e-6) and math.isclose(cell.step, step, rel_tol=1e-6):
            return cell
    return None


def finer(cells, cell, reltols, steps):
    """The runs one grid step finer in the cap and in reltol, or None where the grid or the table has none."""
    step = _next_below(cell.step, steps)
    reltol = _next_below(cell.reltol, reltols)
    return (_at(cells, cell.reltol, step) if step else None,
            _at(cells, reltol, cell.step) if reltol else None)


def pick(runs, reltols, steps, charge_within=CHARGE_WITHIN_AC, error_within=ERROR_WITHIN_PS, same_cost=SAME_COST):
    """The cheapest run whose charge per REF cycle and PFD error move by less than the given amounts when its cap and,
    separately, its reltol go one grid step finer. A run whose finer neighbours were not both run cannot be picked.
    Passing runs within same_cost of the cheapest one's minutes count as equally cheap, and the loosest of them (the
    largest reltol, then the largest cap) is taken."""
    cells = [_cell(run) for run in runs]
    if not cells:
        raise MeasureError("no runs to pick a setting from")
    for index, cell in enumerate(cells):
        if _at(cells[:index], cell.reltol, cell.step) is not None:
            raise MeasureError(f"two runs at reltol {cell.reltol:g}, cap {cell.step:g} s")

    passing = []
    for cell in cells:
        neighbours = finer(cells, cell, reltols, steps)
        if None in neighbours:
            continue
        if all(abs(other.charge - cell.charge) < charge_within and abs(other.error - cell.error) < error_within
               for other in neighbours):
            passing.append(cell)
    if not passing:
        raise MeasureError(f"no run stays within {charge_within:g} aC and {error_within:g} ps of both finer runs")
    cheapest = min(cell.minutes for cell in passing)
    equal = [cell for cell in passing if cell.minutes <= cheapest * (1 + same_cost)]
    return max(equal, key=lambda cell: (cell.reltol, cell.step))
