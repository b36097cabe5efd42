# ------------------------------------------------------------------------
# measure.py  read figures out of an ngspice log
# ------------------------------------------------------------------------
import re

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
