"""Reads the tables that the benches write with ngspice's wrdata (wr_singlescale and wr_vecnames set)."""

import math


class MeasureError(Exception):
    pass


def read(path, needed):
    """{name: list of floats} for time and every needed vector; anything missing or garbled raises."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time")
    absent = [name for name in needed if name.lower() not in names]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {word} in {name}")
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return {name: columns[name.lower()] for name in ["time", *needed]}
