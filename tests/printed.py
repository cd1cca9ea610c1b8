import csv
import math
import tomllib
from pathlib import Path


def read_values(table, config):
    """Every figure that `config`'s rows judge, as `signoff sim` wrote it to values.csv, by the
    figure's name without its bench; an unknown row, a missing or garbled value, or two values
    for one figure fail."""
    rows = {row["name"]: row["figure"].split(".", 1)[1] for row in tomllib.loads(Path(config).read_text())["spec"]}
    values = {}
    with open(table, newline="") as stream:
        for record in csv.DictReader(stream):
            name = rows.get(record.get("row"))
            if name is None:
                raise ValueError(f"values.csv holds a row the configuration does not: {record!r}")
            try:
                value = float(record.get("value"))
            except (TypeError, ValueError):
                raise ValueError(f"{name} has no number: {record!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite: {record!r}")
            if values.get(name, value) != value:
                raise ValueError(f"{name} has two values: {values[name]} and {value}")
            values[name] = value
    missing = sorted(set(rows.values()) - set(values))
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return values
