import math

from model import ModelError


def worst(figures, highest=True):
    """(where, value) of the worst figure, figures keyed by corner and mode.

    For phase noise the worst is the highest dBc/Hz. Ties go to the first
    key in the order given.
    """
    figures = dict(figures)
    if not figures:
        raise ModelError("no figures to pick the worst from")
    for where, value in figures.items():
        try:
            figures[where] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"figure at {where} is {value!r}, not a number") from None
        if not math.isfinite(figures[where]):
            raise ModelError(f"figure at {where} is {value!r}, not a finite number")

    sign = 1 if highest else -1
    where = max(figures, key=lambda key: sign * figures[key])
    return where, float(figures[where])
