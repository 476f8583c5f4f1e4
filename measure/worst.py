"""The worst of several named figures, for example a corner."""

import math

from measure import MeasureError


def lowest(figures):
    """Name and value of the lowest figure in a {name: value} mapping.

    Two names that share the lowest value leave no single worst, so they raise.
    """
    if not figures:
        raise MeasureError("there are no figures to pick the lowest from")
    values = {}
    for name, value in figures.items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"figure {name} is not finite")

    ranked = sorted(values.items(), key=lambda item: item[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise MeasureError(f"{ranked[0][0]} and {ranked[1][0]} share the lowest value {ranked[0][1]:g}")
    return ranked[0]
