"""Waveform measurements shared by the trim procedure, the pattern bench and the model."""

import math


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [word.lower() for word in lines[0]]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number} has {len(words)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number} is not a number")
        for name in wanted:
            columns[name].append(values[header.index(name)])
    return columns


def read_table(path, names):
    """Waveform columns against time, which must run forward."""
    columns = read_columns(path, ["time", *names])
    time = columns["time"]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time is missing or runs backwards")
    return columns


def value_at(time, values, when):
    """Linear interpolation; a time outside the waveform is an error, since it means a truncated run."""
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"t = {when:.4g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(time, values, level, edge="rise", after=0.0, before=math.inf):
    """First time after `after` at which the waveform crosses `level` on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    for index in range(1, len(time)):
        if time[index] <= after or time[index - 1] >= before:
            continue
        low, high = values[index - 1], values[index]
        rising = low < level <= high
        falling = low > level >= high
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = (level - low) / (high - low)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if after < when < before:
                return when
    raise MeasureError(f"no {edge} through {level:.4g} between {after:.4g} and {before:.4g} s")


def window_min(time, values, start, stop):
    """Smallest value between start and stop; the window must lie inside the waveform."""
    if start >= stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform")
    inside = [value for when, value in zip(time, values) if start <= when <= stop]
    inside += [value_at(time, values, start), value_at(time, values, stop)]
    return min(inside)


def pulses(time, values, level, after=0.0, before=math.inf):
    """Rising crossings of `level` between two times."""
    found, start = [], after
    while True:
        try:
            when = crossing(time, values, level, "rise", start, before)
        except MeasureError:
            return found
        found.append(when)
        try:
            start = crossing(time, values, level, "fall", when, before)
        except MeasureError:
            return found


def nearest(levels, target):
    """Index of the level nearest the target; the lower index wins a tie."""
    if not levels:
        raise MeasureError("no levels to choose from")
    if any(not math.isfinite(level) for level in levels):
        raise MeasureError("a level is not a number")
    return min(range(len(levels)), key=lambda index: (abs(levels[index] - target), index))


def rising_nearest(level_of, count, target):
    """Code whose level is nearest the target, for levels that rise with the code.

    A bisection finds the first code at or above the target and the code below it, so only the
    codes it visits are simulated (the middle code always is). Returns the code and the levels
    that were simulated, by code."""
    if count < 1:
        raise MeasureError("no codes to choose from")
    levels = {}

    def level(code):
        if code not in levels:
            value = level_of(code)
            if not math.isfinite(value):
                raise MeasureError(f"the level of code {code} is not a number")
            levels[code] = value
        return levels[code]

    low, high = 0, count
    while low < high:
        middle = (low + high) // 2
        if level(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code < count]
    for code in candidates:
        level(code)
    seen = sorted(levels)
    if any(levels[upper] <= levels[lower] for lower, upper in zip(seen, seen[1:])):
        raise MeasureError("the levels do not rise with the code")
    return min(candidates, key=lambda code: (abs(levels[code] - target), code)), levels


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a margin, the highest for an error."""
    if not values:
        raise MeasureError("no figures to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a figure is not a number")
    return min(values) if lowest else max(values)
