import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from . import IteraError


@dataclass(frozen=True)
class Waves:
    source: str
    time: list
    columns: dict  # name -> values

    def __getitem__(self, name):
        if name not in self.columns:
            raise IteraError(f"{self.source} has no column {name}")
        return self.columns[name]


def column_name(word):
    """ngspice writes a source current as i(vname) or vname#branch."""
    word = word.lower()
    if word.endswith("#branch"):
        return f"i({word[:-len('#branch')]})"
    return word


def read(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise IteraError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise IteraError(f"{path} is empty")
    header = [column_name(word) for word in lines[0].split()]
    if header[:1] != ["time"]:
        raise IteraError(f"{path} does not begin with a time column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise IteraError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise IteraError(f"{path} line {number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise IteraError(f"{path} line {number} holds a value that is not finite")
        if rows and values[0] < rows[-1][0]:
            raise IteraError(f"{path} line {number} goes back in time")
        # ngspice can write a breakpoint's time twice at eight digits; the later row stands
        if rows and values[0] == rows[-1][0]:
            rows[-1] = values
            continue
        rows.append(values)
    if len(rows) < 2:
        raise IteraError(f"{path} holds fewer than two time points")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    return Waves(str(path), columns["time"], columns)


def crossings(time, values, level, start=-math.inf, stop=math.inf):
    """(moment, direction) of each pass through level in [start, stop], linearly interpolated; direction is rise
    or fall."""
    found = []
    for index in range(max(bisect.bisect_left(time, start), 1), len(time)):
        if time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (before - level) * (after - level) < 0 or (after == level and before != level):
            moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= moment <= stop:
                found.append((moment, "rise" if after > before else "fall"))
    return found


def last_crossing(time, values, level, edge, start, stop, what):
    """The last pass through level in the direction of edge, so that a glitch counts until it has settled."""
    found = [moment for moment, direction in crossings(time, values, level, start, stop) if direction == edge]
    if not found:
        raise IteraError(f"{what} never {'rises' if edge == 'rise' else 'falls'} through {level:.4g} V")
    return found[-1]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise IteraError(f"{moment:g} s lies outside the simulated {time[0]:g} to {time[-1]:g} s")
    index = bisect.bisect_right(time, moment)
    if index >= len(time):
        return values[-1]
    before, after = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - before) / (after - before)


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise IteraError(f"cannot integrate from {start:g} to {stop:g} s over {time[0]:g} to {time[-1]:g} s")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
