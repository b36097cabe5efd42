# ------------------------------------------------------------------------
# characterise.py  full tables of every side state and the cell model
# ------------------------------------------------------------------------
"""Every side state under which an input switches an output is run over
the whole grid, and a timing group that covers several states takes the
largest delay, slew and energy of them at each point, each separately."""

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

# Where one edge switches two outputs, each output's tables are run with
# the other output at the smallest load of the grid, where the full
# adder's S is slowest.  The sweeps then share the run with both outputs
# at that load, so the second sweep leaves it out.
OTHER_LOAD_PF = grid.LOADS_PF[0]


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
    states: list         # side states merged into the tables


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


def edge_of(sense, output_rises):
    """Edge 1 raises the input, edge 2 lowers it."""
    return 1 if (sense == "positive_unate") == output_rises else 2


# ========================================================================
# Jobs
# ========================================================================
def state_code(state):
    return "".join(f"{name}{value}" for name, value in state) or "none"


def sweep_code(state, swept):
    return f"{state_code(state)}.{swept or 'all'}"


def sweeps(cell, pin):
    """Sweeps of one input: the whole grid under every side state in which
    it switches an output, and the capacitance point under the others.

    An edge that switches one output sweeps every output's load together;
    an edge that switches two is swept once for each, and only the first
    of those sweeps runs the smallest load.
    """
    every_slew = tuple(enumerate(grid.SLEWS_NS))
    every_load = tuple(enumerate(grid.LOADS_PF))
    slew, load = capacitance_point()
    found = []
    for state in logic.side_states(cell.function, pin):
        outputs = logic.switching(cell.function, pin, state)
        if not outputs:
            found.append(deck.Sweep(sweep_code(state, None), state, outputs,
                                    ((slew, grid.SLEWS_NS[slew]),), ((load, grid.LOADS_PF[load]),)))
        elif len(outputs) == 1:
            found.append(deck.Sweep(sweep_code(state, None), state, outputs, every_slew, every_load))
        else:
            found += [deck.Sweep(sweep_code(state, output), state, outputs, every_slew,
                                 every_load if place == 0 else every_load[1:], output, OTHER_LOAD_PF)
                      for place, output in enumerate(outputs)]
    return found


def transient_job(cell, corner, pin, pin_sweeps, stage="table"):
    key = f"{corner.name}.{cell.name}.{stage}.{pin}"
    text, measures = deck.transient(cell.name, cell.netlist, cell.ports, corner, cell.function,
                                    pin, pin_sweeps, key)
    return Job(key, text, [], sum(len(sweep.loads) for sweep in pin_sweeps), measures)


def leakage_job(cell, corner):
    states = logic.states(cell.function)
    text, names = deck.leakage(cell.name, cell.netlist, cell.ports, corner, cell.function, states)
    return Job(f"{corner.name}.{cell.name}.leakage", text, names, len(states))


def capacitance_point():
    slew, load = grid.CAPACITANCE_POINT
    return grid.SLEWS_NS.index(slew), grid.LOADS_PF.index(load)


def figures_of(values, code):
    """The figures of one sweep in a job's values, without its prefix."""
    prefix = f"{code}/"
    found = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    if not found:
        raise CharError(f"no figures of sweep {code}")
    return found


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


def edge_figures(values, corner, cell, pin, state, slew_index, load_index, edge, leakage, swept=None,
                 fixed_pf=None):
    """Delay, slew and energy of each switching output, and the input charge.

    leakage maps every input state to the power that VDD gives it at DC.
    The swept output carries the grid load and any other switching output
    fixed_pf; without swept every switching output carries the load.
    Where an edge switches several outputs each holds an equal share of
    the internal energy, so that a tool adding the groups of all of them
    counts it once.
    """
    vdd = corner.vdd
    load = grid.LOADS_PF[load_index]
    switching = logic.switching(cell.function, pin, state)
    if swept is not None and fixed_pf is None:
        raise CharError(f"{cell.name}: {pin} sweeps {swept} with no load on the other output")
    loads = {output: (load if swept in (None, output) else fixed_pf) for output in switching}
    window = deck.window_s(grid.SLEWS_NS[slew_index], max(loads.values(), default=load))
    label = deck.tag(edge, slew_index, load_index)
    before = logic.full_state(cell.function, pin, 0 if edge == 1 else 1, state)
    after = logic.full_state(cell.function, pin, 1 if edge == 1 else 0, state)
    supply = -vdd * values[f"qdd{label}"]
    leak = (leakage[before] + leakage[after]) / 2 * window
    charge = values[f"qin{label}"]
    capacitance = (-charge if edge == 1 else charge) / vdd
    where = f"{cell.name} {pin} edge {edge} under {deck.state_text(state)}, " \
            f"slew {grid.SLEWS_NS[slew_index]} ns, load {load} pF at {corner.name}"
    rising = [output for output, sense in switching.items() if edge_of(sense, True) == edge]
    internal = supply - leak - sum(loads[output] * 1e-12 * vdd * vdd for output in rising)
    outputs = {}
    for place, (output, sense) in enumerate(switching.items()):
        name = f"o{place}_{label}"
        rises = edge_of(sense, True) == edge
        settled = min(SETTLED * vdd, SETTLED_ENERGY_J / (loads[output] * 1e-12 * vdd))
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


def largest(tables):
    """Point by point largest of tables of one shape."""
    if not tables:
        raise CharError("no table to merge")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise CharError("tables to merge differ in shape")
    return [[max(table[row][column] for table in tables) for column in range(width)]
            for row, width in enumerate(shape)]


# ========================================================================
# One corner
# ========================================================================
def characterise(cells, corner, work, workers=None):
    """CellModel of every cell at one corner, and the run count and CPU time."""
    pin_jobs, leak_jobs = {}, {}
    for cell in cells:
        leak_jobs[cell.name] = leakage_job(cell, corner)
        for pin in cell.function.inputs:
            pin_sweeps = sweeps(cell, pin)
            pin_jobs[(cell.name, pin)] = (pin_sweeps, transient_job(cell, corner, pin, pin_sweeps))
    jobs = [job for _, job in pin_jobs.values()] + list(leak_jobs.values())
    results = run_all(jobs, work, workers)

    models = []
    for cell in cells:
        leakage = supply_leakage(cell, results[leak_jobs[cell.name].key].values)
        figures = {}
        for pin in cell.function.inputs:
            pin_sweeps, job = pin_jobs[(cell.name, pin)]
            for sweep in pin_sweeps:
                values = figures_of(results[job.key].values, sweep.code)
                figures[(pin, sweep.state, sweep.swept if sweep.outputs else "input")] = {
                    (slew, load, edge): edge_figures(values, corner, cell, pin, sweep.state, slew,
                                                     load, edge, leakage, sweep.swept, sweep.fixed_pf)
                    for slew, _ in sweep.slews for load, _ in sweep.loads for edge in deck.EDGES}
        models.append(_model(cell, corner, figures, results[leak_jobs[cell.name].key].values))
    transients = sum(job.runs for _, job in pin_jobs.values())
    edges = sum(2 * len(sweep.slews) * len(sweep.loads)
                for pin_sweeps, _ in pin_jobs.values() for sweep in pin_sweeps)
    cpu = sum(result.cpu_s for result in results.values())
    return models, {"transients": transients, "edges": edges, "decks": len(results), "cpu_s": cpu}


def _run_of(figures, cell, pin, state):
    """Figures of any run of pin under state."""
    for (run_pin, run_state, _), run in figures.items():
        if run_pin == pin and run_state == state:
            return run
    raise CharError(f"{cell.name}: no run of {pin} under {deck.state_text(state)}")


def output_figures(figures, cell, pin, state, output):
    """{(slew, load, edge): figures} of output under one side state.

    Where the edge switches two outputs, the sweep of the other output
    gives the column of the smallest load, with both outputs there, when
    output's own sweep leaves it out.
    """
    runs = {swept: run for (run_pin, run_state, swept), run in figures.items()
            if run_pin == pin and run_state == state}
    own = runs.get(None) or runs.get(output)
    if own is None:
        raise CharError(f"{cell.name}: no run of {pin} under {deck.state_text(state)} loads {output}")
    found = {key: value["outputs"][output] for key, value in own.items()}
    for swept, run in runs.items():
        if swept not in (None, output):
            found.update({key: value["outputs"][output] for key, value in run.items()
                          if key[1] == 0 and key not in found})
    return found


def _model(cell, corner, figures, leak_values):
    point = capacitance_point()
    inputs = []
    for pin in cell.function.inputs:
        runs = [_run_of(figures, cell, pin, state) for state in logic.side_states(cell.function, pin)]
        inputs.append(InputPin(pin, [run[point + (1,)]["capacitance"] * 1e12 for run in runs],
                               [run[point + (2,)]["capacitance"] * 1e12 for run in runs]))

    model = CellModel(cell.name, cell.area, cell.function, inputs,
                      leakage_groups(cell, corner, leak_values))
    every_slew = range(len(grid.SLEWS_NS))
    every_load = range(len(grid.LOADS_PF))
    for arc in logic.arcs(cell.function):
        tables = {}
        for rises in (True, False):
            edge = edge_of(arc.sense, rises)
            per_state = {"delay": [], "slew": [], "energy": []}
            for state in arc.states:
                run = output_figures(figures, cell, arc.pin, state, arc.output)
                try:
                    rows = [[run[(slew, load, edge)] for load in every_load] for slew in every_slew]
                except KeyError as error:
                    raise CharError(f"{cell.name}: no figure of {arc.pin} to {arc.output} under "
                                    f"{deck.state_text(state)} at {error.args[0]}") from None
                if any(figure["rises"] != rises for row in rows for figure in row):
                    raise CharError(f"{cell.name}: the {'rise' if rises else 'fall'} tables of "
                                    f"{arc.pin} to {arc.output} came from the other edge")
                for quantity, scale in (("delay", 1e9), ("slew", 1e9), ("energy", 1e12)):
                    per_state[quantity].append([[figure[quantity] * scale for figure in row]
                                                for row in rows])
            tables[rises] = {quantity: Table(largest(values)) for quantity, values in per_state.items()}
        model.timing.append(TimingGroup(
            arc.output, arc.pin, arc.sense, arc.when,
            tables[True]["delay"], tables[True]["slew"], tables[False]["delay"], tables[False]["slew"],
            tables[True]["energy"], tables[False]["energy"], list(arc.states)))
    return model
