# ------------------------------------------------------------------------
# measure.py  figures of ngspice logs and raw files
# ------------------------------------------------------------------------
import bisect
import os
import re
import sys
from array import array
from dataclasses import dataclass

from sg13dp.char import CharError

_VALUE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(\S+)(?:\s+(?:targ|from|at)=.*)?\s*$")
_ERROR = re.compile(r"^\s*(?:error\b|fatal\b)|error:|failed!|timestep too small|"
                    r"simulation\(s\) aborted|no such vector|not available or has zero length|"
                    r"unable to open|undefined parameter|too (?:few|many) parameters|"
                    r"could not find a valid modelname|unknown (?:subckt|model)", re.I)
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def parse(text, names):
    """{name: value} of every expected name; anything wrong raises CharError."""
    if "ngspice" not in text and "Circuit:" not in text:
        raise CharError("the log is not an ngspice log")
    problems = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if problems:
        raise CharError("ngspice reported: " + " | ".join(problems[:3]))
    if not re.search(r"ngspice-\S+ done\s*$", text):
        raise CharError("the log ends before ngspice finished")
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match.group(1) in names:
            word = match.group(2)
            if not _NUMBER.match(word):
                raise CharError(f"{match.group(1)} is printed as {word!r}, not a number")
            values[match.group(1)] = float(word)
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise CharError(f"{len(missing)} figures missing from the log: {shown}")
    return values


# ========================================================================
# Raw files of the transients
# ========================================================================
@dataclass(frozen=True)
class Measure:
    """One figure taken from a raw file.

    kind and args:
      delay  (trigger vector, level, direction, target vector, level, direction, after)
      first  (vector, level, after)            first crossing after a time
      last   (vector, level, after, before)    last crossing between two times
      find   (vector, time)                    value at a time
      integ  (vector, after, before)           trapezoidal integral
    Directions are rise, fall or cross.  A crossing of a vector in curved
    is read off the parabola through the solver's points about it, and of
    any other vector off the straight line between them.
    """
    name: str
    raw: str
    kind: str
    args: tuple
    curved: tuple = ()


def read_raw(path, axis="time"):
    """{vector: array of values} of a binary ngspice raw file of real data.

    axis names the rising vector that the run stepped: time, or a DC
    sweep's v(v-sweep).
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CharError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("ascii", "replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.M))
    if fields.get("Flags", "").strip() != "real":
        raise CharError(f"{path} does not hold real data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CharError(f"{path} has no variable or point count") from None
    names = re.findall(r"^\s+(\d+)\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[-1], re.M)
    if [int(index) for index, _ in names] != list(range(count)) or count < 2:
        raise CharError(f"{path} lists its variables out of order")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise CharError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = array("d")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    waves = {name.lower(): values[position::count] for position, (_, name) in enumerate(names)}
    steps = waves.get(axis)
    if steps is None or any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise CharError(f"{path} has no rising {axis} vector")
    return waves


def _parabola(time, wave, index, level):
    """Time at which the parabola through three points about the segment
    ending at index meets level, within that segment."""
    if index + 1 < len(time) and (index < 2 or time[index + 1] - time[index]
                                  < time[index - 1] - time[index - 2]):
        points = (index - 1, index, index + 1)
    elif index >= 2:
        points = (index - 2, index - 1, index)
    else:
        return None

    def value(moment):
        total = 0.0
        for this in points:
            term = wave[this]
            for other in points:
                if other != this:
                    term *= (moment - time[other]) / (time[this] - time[other])
            total += term
        return total - level

    low, high = time[index - 1], time[index]
    if len(set(time[point] for point in points)) < 3 or value(low) * value(high) > 0:
        return None
    for _ in range(50):
        middle = (low + high) / 2
        if value(low) * value(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def crossings(time, wave, level, direction, after, before, curved=False):
    """Times at which wave crosses level in the direction, from after to before."""
    start = max(1, bisect.bisect_left(time, after))
    for index in range(start, len(time)):
        if time[index - 1] > before:
            return
        low, high = wave[index - 1], wave[index]
        rising = low < level <= high
        falling = low > level >= high
        if (rising and direction != "fall") or (falling and direction != "rise"):
            at = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
            if curved:
                closer = _parabola(time, wave, index, level)
                at = at if closer is None else closer
            if after <= at <= before:
                yield at


def _first(time, wave, level, direction, after, what, curved=False):
    for at in crossings(time, wave, level, direction, after, time[-1], curved):
        return at
    raise CharError(f"{what} never crosses {level:g} V ({direction}) after {after:.6g} s")


def _at(time, wave, moment, what):
    if not time[0] <= moment <= time[-1]:
        raise CharError(f"{what} is not simulated at {moment:.6g} s")
    index = max(1, bisect.bisect_left(time, moment))
    if time[index] == time[index - 1]:
        return wave[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return wave[index - 1] + share * (wave[index] - wave[index - 1])


def _integral(time, wave, after, before, what):
    if not time[0] <= after < before <= time[-1]:
        raise CharError(f"{what} is not simulated from {after:.6g} to {before:.6g} s")
    points = [(after, _at(time, wave, after, what))]
    first = bisect.bisect_right(time, after)
    last = bisect.bisect_left(time, before)
    points += [(time[index], wave[index]) for index in range(first, last)]
    points.append((before, _at(time, wave, before, what)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def evaluate(measure, waves):
    """The figure of one Measure from the waves of its raw file."""
    time = waves["time"]

    def wave(name):
        if name not in waves:
            raise CharError(f"{measure.raw} has no vector {name}")
        return waves[name]

    what = f"{measure.name} in {measure.raw}"
    args = measure.args
    if measure.kind == "delay":
        trigger, trigger_level, trigger_direction, target, target_level, target_direction, after = args
        start = _first(time, wave(trigger), trigger_level, trigger_direction, after,
                       f"{trigger} of {what}", trigger in measure.curved)
        end = _first(time, wave(target), target_level, target_direction, after,
                     f"{target} of {what}", target in measure.curved)
        return end - start
    if measure.kind == "first":
        vector, level, after = args
        return _first(time, wave(vector), level, "cross", after, f"{vector} of {what}",
                      vector in measure.curved)
    if measure.kind == "last":
        vector, level, after, before = args
        found = list(crossings(time, wave(vector), level, "cross", after, before,
                                vector in measure.curved))
        if not found:
            raise CharError(f"{vector} of {what} never crosses {level:g} V between "
                            f"{after:.6g} and {before:.6g} s")
        return found[-1]
    if measure.kind == "find":
        vector, moment = args
        return _at(time, wave(vector), moment, what)
    if measure.kind == "integ":
        vector, after, before = args
        return _integral(time, wave(vector), after, before, what)
    raise CharError(f"{what}: unknown kind {measure.kind}")


def take(measures, folder):
    """{name: value} of every Measure, each raw file read once."""
    values, cache = {}, {}
    for measure in measures:
        if measure.raw not in cache:
            cache[measure.raw] = read_raw(os.path.join(folder, measure.raw))
        values[measure.name] = evaluate(measure, cache[measure.raw])
    return values
