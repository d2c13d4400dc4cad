"""Figures a bench printed"""

import math


class LogError(ValueError):
    """A run's log lacks or garbles a figure."""


def printed(text, line, lower=False):
    """{name: [value text]} of every line that the pattern `line` matches (groups: name, value)."""
    found = {}
    for row in text.splitlines():
        match = line.match(row)
        if match:
            name = match[1].lower() if lower else match[1]
            found.setdefault(name, []).append(match[2])
    return found


def number(found, name):
    """The value of figure `name` in `found`, printed exactly once as a finite number."""
    texts = found.get(name, [])
    if len(texts) != 1:
        raise LogError(f"{name} printed {len(texts)} times, not once")
    try:
        value = float(texts[0])
    except ValueError:
        raise LogError(f"{name} = {texts[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{name} = {texts[0]!r} is not a finite number")
    return value
