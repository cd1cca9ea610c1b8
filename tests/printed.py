import math
import re


def read_figures(text, names):
    """The value of every name in `names` printed as "name = number"; anything else fails."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, words = match.group(1), match.group(2).split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            raise ValueError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line.strip()!r}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return values
