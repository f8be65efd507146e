"""Reading ngspice wrdata tables and measuring on them."""

import bisect
import math


class WaveformError(Exception):
    pass


class Waveforms:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, columns):
        self.names = names
        self.columns = columns
        self.time = columns["time"]

    def __contains__(self, name):
        return name in self.columns

    def column(self, name):
        if name not in self.columns:
            raise WaveformError(f"no column {name}; have {', '.join(self.names)}")
        return self.columns[name]

    def at(self, name, when):
        """Linear interpolation of a column at a time inside the run."""
        time = self.time
        if when < time[0] or when > time[-1]:
            raise WaveformError(f"time {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
        values = self.column(name)
        index = bisect.bisect_left(time, when)
        if time[index] == when or index == 0:
            return values[index]
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (when - t0) / (t1 - t0)

    def mean(self, name, start, stop):
        """Time average over [start, stop] by the trapezoid rule."""
        if stop <= start:
            raise WaveformError("empty averaging window")
        return self.integral(name, start, stop) / (stop - start)

    def integral(self, name, start, stop):
        time = self.time
        values = self.column(name)
        points = [(start, self.at(name, start))]
        first = bisect.bisect_right(time, start)
        last = bisect.bisect_left(time, stop)
        points += [(time[i], values[i]) for i in range(first, last)]
        points.append((stop, self.at(name, stop)))
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))

    def last_crossing(self, name, level, start, stop):
        """Time of the last crossing of level in (start, stop], or None."""
        time = self.time
        values = self.column(name)
        first = max(bisect.bisect_left(time, start), 1)
        last = bisect.bisect_right(time, stop)
        found = None
        for i in range(first, last):
            v0, v1 = values[i - 1], values[i]
            if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
                found = time[i - 1] + (level - v0) * (time[i] - time[i - 1]) / (v1 - v0)
        return found

    def first_crossing(self, name, level, start, stop, rising):
        time = self.time
        values = self.column(name)
        first = max(bisect.bisect_left(time, start), 1)
        last = bisect.bisect_right(time, stop)
        for i in range(first, last):
            v0, v1 = values[i - 1], values[i]
            if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
                return time[i - 1] + (level - v0) * (time[i] - time[i - 1]) / (v1 - v0)
        return None


def load(path):
    try:
        handle = open(path)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    with handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveformError(f"{path}: first line must name the columns, starting with time")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from error
            if any(math.isnan(value) for value in values):
                raise WaveformError(f"{path}:{number}: not a number")
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    time = columns["time"]
    if any(t1 < t0 for t0, t1 in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return Waveforms(header, columns)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
