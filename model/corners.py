"""The worst corner of a figure: the corner whose value is highest (or lowest) of all."""

import math

# the locked corners in the order in which the specification lists them; a tie goes to the earliest
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
WORSE = ("higher", "lower")


class CornerError(ValueError):
    """A set of figures from which no worst corner can be chosen."""


def worst_corner(figures, worse, order=CORNERS):
    """Return the corner of order whose figure is worst: the highest for worse="higher", the lowest for "lower".

    figures maps corner name to value and must hold a finite number for every corner of order, and no
    other corner. Corners with equal values go to the one first in order, whatever the order of figures.
    """
    if worse not in WORSE:
        raise CornerError(f"worse must be one of {WORSE}, not {worse!r}")
    order = tuple(order)
    if not order:
        raise CornerError("no corners to choose from")
    if len(set(order)) != len(order):
        raise CornerError(f"corners repeated in the order {order}")
    missing = [corner for corner in order if corner not in figures]
    if missing:
        raise CornerError(f"no figure for corners {missing}")
    unknown = sorted(set(figures) - set(order))
    if unknown:
        raise CornerError(f"figures for corners outside the order: {unknown}")
    values = {}
    for corner in order:
        value = figures[corner]
        if isinstance(value, bool):
            raise CornerError(f"{corner}: {value!r} is not a number")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise CornerError(f"{corner}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise CornerError(f"{corner}: figure {value!r} is not finite")
        values[corner] = number
    extreme = max(values.values()) if worse == "higher" else min(values.values())
    return next(corner for corner in order if values[corner] == extreme)
