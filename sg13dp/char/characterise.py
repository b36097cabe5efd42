# ------------------------------------------------------------------------
# characterise.py  screening, full tables and the cell model
# ------------------------------------------------------------------------
"""Every side state of every input is run once at the screening point.
For each arc the slowest state of each output edge is then run over the
whole 7 x 7 grid, and its delay, slew and energy fill the tables."""

import os
from dataclasses import dataclass, field

from sg13dp.abstract import AbstractError, outline
from sg13dp.char import CharError, deck, grid, logic
from sg13dp.char.run import Job, run_all

# an output counts as settled within this share of the supply, and
# within the voltage at which its load still holds this much energy
SETTLED = 0.02
SETTLED_ENERGY_J = 0.1e-15
# two 50 % crossings closer than this are one crossing
ONE_CROSSING_S = 0.1e-12


@dataclass
class Table:
    rows: list           # rows[slew index][load index]


@dataclass
class TimingGroup:
    output: str
    pin: str
    sense: str
    when: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table
    rise_state: tuple
    fall_state: tuple


@dataclass
class InputPin:
    name: str
    rise: list           # pF, one per side state
    fall: list


@dataclass
class CellModel:
    name: str
    area: float
    function: logic.Function
    inputs: list
    leakage: list        # (when, pW)
    timing: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    function: logic.Function
    netlist: str
    ports: list
    area: float


def prepare(name, netlists, functions, layouts):
    """A cell's function, extracted netlist, port order and drawn area."""
    function = logic.read_function(os.path.join(functions, f"{name}.func.v"), name)
    netlist = os.path.abspath(os.path.join(netlists, f"{name}.spice"))
    ports = deck.subckt_ports(netlist, name)
    expected = function.ports + ["VDD", "VSS"]
    if sorted(ports) != sorted(expected):
        raise CharError(f"{netlist}: ports {ports} differ from the function's {expected}")
    return Cell(name, function, netlist, ports, layout_area(os.path.join(layouts, f"{name}.gds"), name))


def layout_area(gds, name):
    """Area in um2 of the cell's prBoundary."""
    if not os.path.isfile(gds):
        raise CharError(f"no layout {gds}")
    try:
        layout, _, box = outline(gds, name)
    except AbstractError as error:
        raise CharError(str(error)) from None
    return round(box.width() * layout.dbu * box.height() * layout.dbu, 6)


def state_code(state):
    return "".join(f"{name}{value}" for name, value in state) or "none"


def edge_of(sense, output_rises):
    """Edge 1 raises the input, edge 2 lowers it."""
    return 1 if (sense == "positive_unate") == output_rises else 2


# ========================================================================
# Jobs
# ========================================================================
def transient_job(cell, corner, pin, state, slew_index, load_indices, stage):
    outputs = logic.switching(cell.function, pin, state)
    loads = [(index, grid.LOADS_PF[index]) for index in load_indices]
    text, names = deck.transient(cell.name, cell.netlist, cell.ports, corner, cell.function,
                                 pin, state, grid.SLEWS_NS[slew_index], loads, outputs)
    key = f"{corner.name}.{cell.name}.{stage}.{pin}.{state_code(state)}.s{slew_index}"
    return Job(key, text, names, len(loads))


def leakage_job(cell, corner):
    states = logic.states(cell.function)
    text, names = deck.leakage(cell.name, cell.netlist, cell.ports, corner, cell.function, states)
    return Job(f"{corner.name}.{cell.name}.leakage", text, names, len(states))


# ========================================================================
# Figures of one run
# ========================================================================
def supply_leakage(cell, values):
    """{input state: W} drawn from VDD alone, from the leakage deck."""
    return {state: values[f"ls{index}"] for index, state in enumerate(logic.states(cell.function))}


def leakage_groups(cell, corner, values):
    """(when, pW) of every input state, from the power of all sources."""
    groups = []
    for index, state in enumerate(logic.states(cell.function)):
        value = values[f"lk{index}"]
        if value <= 0:
            raise CharError(f"{cell.name} at {corner.name}: leakage of {logic.condition(state)} "
                            f"is {value:.3g} W, not positive")
        groups.append((logic.condition(state), value * 1e12))
    return groups


def edge_figures(values, corner, cell, pin, state, slew_index, load_index, edge, leakage):
    """Delay, slew and energy of each switching output, and the input charge.

    leakage maps every input state to the power that VDD gives it at DC.
    Every switching output carries the load, and where an edge switches
    several outputs each holds an equal share of the internal energy, so
    that a tool adding the groups of all of them counts it once.
    """
    vdd = corner.vdd
    load = grid.LOADS_PF[load_index]
    _, window, _, _ = deck.timeline(grid.SLEWS_NS[slew_index], load)
    tag = f"{edge}_{load_index}"
    before = logic.full_state(cell.function, pin, 0 if edge == 1 else 1, state)
    after = logic.full_state(cell.function, pin, 1 if edge == 1 else 0, state)
    supply = -vdd * values[f"qdd{tag}"]
    leak = (leakage[before] + leakage[after]) / 2 * window
    charge = values[f"qin{tag}"]
    capacitance = (-charge if edge == 1 else charge) / vdd
    outputs = {}
    where = f"{cell.name} {pin} edge {edge} under {deck.state_text(state)}, " \
            f"slew {grid.SLEWS_NS[slew_index]} ns, load {load} pF at {corner.name}"
    settled = min(SETTLED * vdd, SETTLED_ENERGY_J / (load * 1e-12 * vdd))
    switching = logic.switching(cell.function, pin, state)
    rising = [output for output, sense in switching.items() if edge_of(sense, True) == edge]
    internal = supply - leak - len(rising) * load * 1e-12 * vdd * vdd
    for position, (output, sense) in enumerate(switching.items()):
        name = f"o{position}_{tag}"
        rises = edge_of(sense, True) == edge
        start, end = values[f"vs{name}"], values[f"ve{name}"]
        if abs(start - (0 if rises else vdd)) > SETTLED * vdd:
            raise CharError(f"{output} starts at {start:.4f} V, not at its rail: {where}")
        if abs(end - (vdd if rises else 0)) > settled:
            raise CharError(f"{output} ends at {end:.4f} V, not settled within "
                            f"{settled * 1000:.3g} mV: {where}")
        if abs(values[f"xl{name}"] - values[f"xf{name}"]) > ONE_CROSSING_S:
            raise CharError(f"{output} crosses {grid.DELAY_PCT} % more than once: {where}")
        slew = values[f"sl{name}"]
        if slew <= 0:
            raise CharError(f"{output} has a slew of {slew:.3g} s: {where}")
        outputs[output] = {"rises": rises, "delay": values[f"dly{name}"], "slew": slew,
                           "energy": internal / len(switching), "supply": supply}
    return {"capacitance": capacitance, "outputs": outputs}


def slowest(candidates):
    """The state with the largest delay; the first of equals wins."""
    if not candidates:
        raise CharError("no state to choose from")
    best = candidates[0]
    for state, delay in candidates[1:]:
        if delay > best[1]:
            best = (state, delay)
    return best[0]


def choose(cells, screen):
    """Slowest side state of each arc and output edge at the screening point.

    screen maps (cell, pin, side state) to the figures of both edges.
    """
    chosen = {}
    for cell in cells:
        for arc in logic.arcs(cell.function):
            for rises in (True, False):
                edge = edge_of(arc.sense, rises)
                candidates = [(state, screen[(cell.name, arc.pin, state)][edge]["outputs"][arc.output]["delay"])
                              for state in arc.states]
                chosen[(cell.name, arc.output, arc.pin, arc.sense, rises)] = slowest(candidates)
    return chosen


# ========================================================================
# One corner
# ========================================================================
def characterise(cells, corner, work, workers=None):
    """CellModel of every cell at one corner, and the run count and CPU time."""
    slew_screen, load_screen = grid.SCREEN
    screen_jobs, leak_jobs = {}, {}
    for cell in cells:
        leak_jobs[cell.name] = leakage_job(cell, corner)
        for pin in cell.function.inputs:
            for state in logic.side_states(cell.function, pin):
                screen_jobs[(cell.name, pin, state)] = transient_job(
                    cell, corner, pin, state, slew_screen, [load_screen], "screen")
    results = run_all(list(screen_jobs.values()) + list(leak_jobs.values()), work, workers)

    by_name = {cell.name: cell for cell in cells}
    leakage = {cell.name: supply_leakage(cell, results[leak_jobs[cell.name].key].values)
               for cell in cells}
    screen = {}
    for (name, pin, state), job in screen_jobs.items():
        values = results[job.key].values
        screen[(name, pin, state)] = {
            edge: edge_figures(values, corner, by_name[name], pin, state, slew_screen, load_screen,
                               edge, leakage[name])
            for edge in deck.EDGES}

    chosen = choose(cells, screen)

    full_jobs = {}
    for (name, _, pin, _, _), state in chosen.items():
        for slew_index in range(len(grid.SLEWS_NS)):
            key = (name, pin, state, slew_index)
            if key not in full_jobs:
                full_jobs[key] = transient_job(by_name[name], corner, pin, state, slew_index,
                                               range(len(grid.LOADS_PF)), "table")
    results.update(run_all(list(full_jobs.values()), work, workers))

    models = []
    for cell in cells:
        models.append(_model(cell, corner, screen, chosen, full_jobs, results,
                             results[leak_jobs[cell.name].key].values, leakage[cell.name]))
    transients = sum(job.runs for job in list(screen_jobs.values()) + list(full_jobs.values()))
    cpu = sum(result.cpu_s for result in results.values())
    return models, {"transients": transients, "decks": len(results), "cpu_s": cpu}


def _model(cell, corner, screen, chosen, full_jobs, results, leak_values, leakage):
    inputs = []
    for pin in cell.function.inputs:
        states = logic.side_states(cell.function, pin)
        inputs.append(InputPin(pin, [screen[(cell.name, pin, s)][1]["capacitance"] * 1e12 for s in states],
                               [screen[(cell.name, pin, s)][2]["capacitance"] * 1e12 for s in states]))

    model = CellModel(cell.name, cell.area, cell.function, inputs,
                      leakage_groups(cell, corner, leak_values))
    for arc in logic.arcs(cell.function):
        tables = {}
        for rises in (True, False):
            state = chosen[(cell.name, arc.output, arc.pin, arc.sense, rises)]
            edge = edge_of(arc.sense, rises)
            delay, slew, energy = [], [], []
            for slew_index in range(len(grid.SLEWS_NS)):
                job = full_jobs[(cell.name, arc.pin, state, slew_index)]
                values = results[job.key].values
                row = [edge_figures(values, corner, cell, arc.pin, state, slew_index, load, edge,
                                    leakage)["outputs"][arc.output]
                       for load in range(len(grid.LOADS_PF))]
                if any(figure["rises"] != rises for figure in row):
                    raise CharError(f"{cell.name}: the {'rise' if rises else 'fall'} tables of "
                                    f"{arc.pin} to {arc.output} came from the other edge")
                delay.append([figure["delay"] * 1e9 for figure in row])
                slew.append([figure["slew"] * 1e9 for figure in row])
                energy.append([figure["energy"] * 1e12 for figure in row])
            tables[rises] = (state, Table(delay), Table(slew), Table(energy))
        model.timing.append(TimingGroup(
            arc.output, arc.pin, arc.sense, arc.when,
            tables[True][1], tables[True][2], tables[False][1], tables[False][2],
            tables[True][3], tables[False][3], tables[True][0], tables[False][0]))
    return model
