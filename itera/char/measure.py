import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from .. import IteraError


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
        if rows and values[0] <= rows[-1][0]:
            raise IteraError(f"{path} line {number} goes back in time")
        rows.append(values)
    if len(rows) < 2:
        raise IteraError(f"{path} holds fewer than two time points")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    return Waves(str(path), columns["time"], columns)


def crossings(time, values, level, start=-math.inf, stop=math.inf):
    """(moment, direction) of each pass through level, linearly interpolated; direction is rise or fall."""
    found = []
    for index in range(1, len(time)):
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


def delay(time, output, edge, vdd, trigger, stop, what):
    """From the related pin's 50% point to the output's last 50% crossing; negative values are kept."""
    return last_crossing(time, output, 0.5 * vdd, edge, trigger - 1e-9, stop, what) - trigger


def slew(time, output, edge, vdd, lower, upper, start, stop, what):
    """Time between the thresholds on the output's last transition."""
    low = last_crossing(time, output, lower * vdd, edge, start, stop, what)
    high = last_crossing(time, output, upper * vdd, edge, start, stop, what)
    return high - low if edge == "rise" else low - high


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


def settled(value, level, vdd, what, margin=0.1):
    """A level within margin of the rail that the function gives."""
    if abs(value - level * vdd) > margin * vdd:
        raise IteraError(f"{what} is {value:.4g} V, not within {margin:.0%} of {level * vdd:g} V")


def fit(rows, values):
    """Least squares of values against the columns of rows (small normal equations)."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    scale = [abs(matrix[index][index]) for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        if abs(matrix[pivot][column]) <= 1e-9 * scale[column]:
            raise IteraError("the loads do not separate the outputs' charges")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[index] / matrix[index][index] for index in range(size)]
