# ------------------------------------------------------------------------
# libcheck.py  Liberty groups read back by the cross-check tests
# ------------------------------------------------------------------------
import os

import pytest

from sg13dp import libread

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def terms(when):
    """The side states of a when, such as (!A&B)|(A&!B)."""
    return {term.strip("() ") for term in when.split("|")}


class CellLiberty:
    def __init__(self, path, cell):
        self.path, self.cell = path, cell

    def _library(self):
        if not os.path.isfile(self.path):
            pytest.fail(f"{os.path.relpath(self.path, ROOT)} is missing")
        return libread.read(self.path)

    def group(self, kind, output, related, states):
        """The one kind group of output for related whose when holds exactly states."""
        pin = self._library().one("cell", self.cell).one("pin", output)
        found = [group for group in pin.each(kind)
                 if group.get("related_pin") == related and terms(group.get("when", "")) == set(states)]
        if len(found) != 1:
            pytest.fail(f"{output} has {len(found)} {kind} groups for {related} when "
                        f"{' or '.join(sorted(states))}, not one")
        return found[0]

    @staticmethod
    def value(group, table, slew, load):
        return libread.lookup(group.one(table), slew, load)


# Liberty agrees with ngspice within 5 % or 2 ps, as signoff's arcs check asks
TIME_TOLERANCE = 0.05
TIME_FLOOR_NS  = 0.002


def time_close(deck_ns, liberty_ns):
    return abs(deck_ns - liberty_ns) <= max(TIME_TOLERANCE * deck_ns, TIME_FLOOR_NS)


def not_below(deck_ns, liberty_ns):
    """The Liberty is not optimistic against the deck beyond time_close's tolerance."""
    return liberty_ns >= deck_ns - max(TIME_TOLERANCE * deck_ns, TIME_FLOOR_NS)


def worst(figures):
    """(instance, figure) of the largest of {instance: figure}: a group whose
    when covers several side states holds the largest of them at each point."""
    if not figures:
        pytest.fail("no deck figure to take the largest of")
    name = max(figures, key=figures.get)
    return name, figures[name]
