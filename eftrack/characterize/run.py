"""Characterise the drawn cells at every corner: plan the runs, spread them over a pool, gather tables."""

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from eftrack import logic
from eftrack.characterize import benches, spice

# the kit's own 7 x 7 template, so that our tables compare with the kit's point by point
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)       # ns, 20 to 80%
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)               # pF
PICK = (1, 1)                # grid point at which the slowest side state is found
MIN_DRIVEN = 1e-6            # A; an enabled output held at half the supply drives at least this


def _simulate(deck):
    """Pool worker: run one deck; an error comes back as its parts, since CharError does not pickle."""
    try:
        return spice.run(deck), None
    except spice.CharError as error:
        return None, (error.cell, error.corner, error.arc, error.message)


class Pool:
    """A fixed number of worker processes; every deck run is counted."""

    def __init__(self, workers):
        if workers < 1:
            raise ValueError("at least one worker is needed")
        self.workers = workers
        self.runs = 0

    def map(self, decks):
        decks = list(decks)
        self.runs += len(decks)
        if self.workers == 1 or len(decks) == 1:
            results = [_simulate(deck) for deck in decks]
        else:
            with ProcessPoolExecutor(max_workers=self.workers) as executor:
                results = list(executor.map(_simulate, decks, chunksize=1))
        errors = [error for _, error in results if error]
        if errors:
            cell, corner, arc, message = errors[0]
            more = f" ({len(errors) - 1} more failed runs)" if len(errors) > 1 else ""
            raise spice.CharError(cell, corner, arc, message + more)
        return [values for values, _ in results]


class Job:
    """One cell at one corner: its logic, its netlist's ports and its run folder."""

    def __init__(self, name, entry, corner, netlist, folder):
        self.name = name
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        if not self.netlist.is_file():
            raise spice.CharError(name, corner.name, "every arc",
                                  f"no extracted netlist {self.netlist}; run signoff extract first")
        subcircuit, self.ports = spice.ports(self.netlist)
        if subcircuit != name:
            raise spice.CharError(name, corner.name, "every arc", f"{self.netlist} holds {subcircuit}")
        self.logic = logic.cell(name, entry)
        missing = (set(self.logic.inputs) | set(self.logic.outputs)) - set(self.ports)
        if missing:
            raise spice.CharError(name, corner.name, "every arc",
                                  f"{self.netlist} has no port {', '.join(sorted(missing))}")

    def run(self, arc, state, slew, load):
        if arc.kind == "three_state_disable":
            return benches.disable(self.logic, self.ports, arc, state, slew, self.corner, self.netlist,
                                   self.folder)
        return benches.transition(self.logic, self.ports, arc, state, slew, load, self.corner,
                                  self.netlist, self.folder)

    def edges(self, deck, values, slew, load):
        """Delay, slew, energy and input charge of each output edge of a run, keyed 'rise' and 'fall'."""
        vdd = self.corner.vdd
        if "disable" in values:
            return self._released(deck, values, slew)
        found = {}
        for index, output_rises, input_rises, begin, end in deck.edges:
            level = values[f"level{index}"]
            target = vdd if output_rises else 0.0
            if abs(level - target) > benches.SETTLED * vdd:
                raise spice.CharError(self.name, self.corner.name, deck.arc,
                                      f"output ends at {level:.4g} V, not within {benches.SETTLED:.0%} "
                                      f"of {target:g} V, at {slew:g} ns and {load:g} pF")
            delay = values[f"delay{index}"] * 1e9
            leak = -values[f"leak{index}"] * vdd * (end - begin) * 1e-9
            load_energy = load * 1e-12 * vdd * vdd if output_rises else 0.0
            energy = -values[f"supply{index}"] * vdd - leak - load_energy
            found["rise" if output_rises else "fall"] = {
                "delay": delay, "slew": values[f"slew{index}"] * 1e9, "energy": energy * 1e12,
                "capacitance": abs(values[f"input{index}"]) / vdd * 1e12, "input_rises": input_rises}
        return found

    def toggle(self, pin, state, slew, load):
        return benches.toggle(self.logic, self.ports, pin, state, slew, load, self.corner, self.netlist,
                              self.folder)

    def quiet(self, deck, values, state, slew):
        """Energy and input charge of each edge of a toggle run, keyed by the pin's edge."""
        vdd = self.corner.vdd
        found = {}
        for index, _, input_rises, begin, end in deck.edges:
            levels = {**state, deck.pin: int(input_rises)}
            for output in self.logic.outputs:
                level = self.logic.level(output, levels)
                value = values[f"level{index}{output}"]
                if level != "z" and abs(value - level * vdd) > benches.SETTLED * vdd:
                    raise spice.CharError(self.name, self.corner.name, deck.arc,
                                          f"{output} ends at {value:.4g} V, not at {level * vdd:g} V, "
                                          f"at {slew:g} ns")
            leak = -values[f"leak{index}"] * vdd * (end - begin) * 1e-9
            found["rise" if input_rises else "fall"] = {
                "energy": (-values[f"supply{index}"] * vdd - leak) * 1e12,
                "capacitance": abs(values[f"input{index}"]) / vdd * 1e12, "input_rises": input_rises}
        return found

    def _released(self, deck, values, slew):
        """A disable run: an output leaving 0 for Z counts as its rise, as Liberty's cell_rise has it."""
        (_, output_rises, input_rises, _, _), = deck.edges
        driven, rest = abs(values["driven"]), abs(values["rest"])
        if driven < MIN_DRIVEN:
            raise spice.CharError(self.name, self.corner.name, deck.arc,
                                  f"the output drives only {driven:.3g} A before the disable edge at {slew:g} ns")
        if rest > benches.RELEASED * driven:
            raise spice.CharError(self.name, self.corner.name, deck.arc,
                                  f"the output still drives {rest:.3g} A after the disable edge at {slew:g} ns")
        return {"rise" if output_rises else "fall": {
            "delay": values["disable"] * 1e9, "slew": values["fade"] * 1e9,
            "capacitance": abs(values["input"]) / self.corner.vdd * 1e12, "input_rises": input_rises}}


def characterize(jobs, pool):
    """Tables and figures of every job, as plain data."""
    slew, load = SLEWS[PICK[0]], LOADS[PICK[1]]
    results = {id(job): {"cell": job.name, "corner": job.corner.name, "vdd": job.corner.vdd,
                         "temp": job.corner.temp, "slews": list(SLEWS), "loads": list(LOADS),
                         "arcs": [], "pins": {}, "leakage": []} for job in jobs}

    # every side state of every arc at one grid point, the leakage states, and three-state pins
    picks, leaks, released = [], [], []
    for job in jobs:
        for arc in job.logic.arcs:
            for state in _unique(arc.rise_states + arc.fall_states):
                picks.append((job, arc, state, job.run(arc, state, slew, load)))
        for state in logic.states(job.logic.inputs):
            leaks.append((job, state, benches.leakage(job.logic, job.ports, state, job.corner, job.netlist,
                                                      job.folder)))
        for output, disabled in job.logic.three_state.items():
            for state in logic.states(job.logic.inputs):
                if disabled(state):
                    released.append((job, output, benches.released_capacitance(
                        job.logic, job.ports, output, state, slew, job.corner, job.netlist, job.folder)))
    quiet = []
    for job in jobs:
        for pin in job.logic.inputs:
            for state in job.logic.quiet_states(pin):
                quiet.append((job, pin, state, job.toggle(pin, state, slew, load)))
    values = pool.map([item[-1] for item in picks + leaks + released + quiet])

    candidates = {}
    for (job, arc, state, deck), found in zip(picks, values):
        edges = job.edges(deck, found, slew, load)
        entry = candidates.setdefault((id(job), id(arc)), {"rise": [], "fall": []})
        for edge in ("rise", "fall"):
            if edge in edges and state in (arc.rise_states if edge == "rise" else arc.fall_states):
                entry[edge].append((state, edges[edge]["delay"]))
        _capacitance(results[id(job)], arc.pin, edges)
    values = values[len(picks):]

    for (job, state, deck), found in zip(leaks, values):
        results[id(job)]["leakage"].append({"state": state, "power": found["power"] * 1e12})
    values = values[len(leaks):]

    for (job, output, deck), found in zip(released, values):
        pin = results[id(job)]["pins"].setdefault(output, {"rise": [], "fall": []})
        pin["rise"].append(abs(found["rise"]) / job.corner.vdd * 1e12)
        pin["fall"].append(abs(found["fall"]) / job.corner.vdd * 1e12)
    values = values[len(released):]

    # the quiet state that costs most energy is swept over the slews
    costs = {}
    for (job, pin, state, deck), found in zip(quiet, values):
        edges = job.quiet(deck, found, state, slew)
        _capacitance(results[id(job)], pin, edges)
        energy = edges["rise"]["energy"] + edges["fall"]["energy"]
        costs.setdefault((id(job), pin), []).append((state, energy))
    toggles = []
    for job in jobs:
        for pin in job.logic.inputs:
            if (id(job), pin) not in costs:
                continue
            chosen = logic.greatest(costs[(id(job), pin)])
            others = [other for other in job.logic.inputs if other != pin]
            record = {"when": logic.cover(job.logic.quiet_states(pin), others), "state": chosen,
                      "rise": [None] * len(SLEWS), "fall": [None] * len(SLEWS)}
            results[id(job)]["pins"][pin]["power"] = record
            for row, slew_value in enumerate(SLEWS):
                toggles.append((job, pin, chosen, row, record, job.toggle(pin, chosen, slew_value, load)))

    # only the slowest state of each arc and edge is swept over the grid
    sweeps = []
    for job in jobs:
        for arc in job.logic.arcs:
            entry = candidates[(id(job), id(arc))]
            chosen = {edge: logic.greatest(entry[edge]) for edge in ("rise", "fall")}
            record = {"output": arc.output, "pin": arc.pin, "kind": arc.kind, "sense": arc.sense,
                      "when": arc.when, "states": chosen,
                      "picked": {edge: [[state, delay] for state, delay in entry[edge]] for edge in entry},
                      "tables": {}}
            results[id(job)]["arcs"].append(record)
            loads = LOADS[:1] if arc.kind == "three_state_disable" else LOADS
            for state in _unique([chosen["rise"], chosen["fall"]]):
                edges = [edge for edge in ("rise", "fall") if chosen[edge] == state]
                for row, slew_value in enumerate(SLEWS):
                    for column, load_value in enumerate(loads):
                        sweeps.append((job, record, edges, row, column,
                                       job.run(arc, state, slew_value, load_value)))
    swept = pool.map([item[-1] for item in sweeps + toggles])

    for (job, record, edges, row, column, deck), found in zip(sweeps, swept[:len(sweeps)]):
        figures = job.edges(deck, found, SLEWS[row], LOADS[column])
        columns = range(len(LOADS)) if record["kind"] == "three_state_disable" else [column]
        for edge in edges:
            for name, key in (("cell", "delay"), ("transition", "slew"), ("power", "energy")):
                if key not in figures[edge]:
                    continue
                table = record["tables"].setdefault(f"{edge}_{name}", [[None] * len(LOADS) for _ in SLEWS])
                for each in columns:
                    table[row][each] = figures[edge][key]
        _capacitance(results[id(job)], record["pin"], figures)
    for (job, pin, state, row, record, deck), found in zip(toggles, swept[len(sweeps):]):
        edges = job.quiet(deck, found, state, SLEWS[row])
        for edge in ("rise", "fall"):
            record[edge][row] = edges[edge]["energy"]
        _capacitance(results[id(job)], pin, edges)
    return [results[id(job)] for job in jobs]


def _capacitance(result, pin, edges):
    """Input charge over swing of each edge, at the pin's own edge direction."""
    entry = result["pins"].setdefault(pin, {"rise": [], "fall": []})
    for edge in edges.values():
        entry["rise" if edge["input_rises"] else "fall"].append(edge["capacitance"])


def _unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen
