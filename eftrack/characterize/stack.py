"""python -m eftrack.characterize.stack: the output stack options of the three-state cells side by side."""

import argparse
import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import yaml

from eftrack import ROOT, RevisionError, commit, conditions, library, logic
from eftrack import rules as kit_rules
from eftrack import template as row_template
from eftrack.characterize import benches, run, spice, tristate
from eftrack.views import lefparse

KIT = "ihp-sg13g2"
SLEW, LOAD = run.SLEWS[run.PICK[0]], run.LOADS[run.PICK[1]]
BUS_SIZES = (1, 4, 8)
STAGGER = 1.0                # ns between release and turn-on in the handover without overlap
GENERATOR = "eftrack.characterize.stack"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Option:
    cell: str                # subcircuit in build/extracted
    function_of: str         # library entry whose function and enable it has
    order: str               # which devices sit next to the output
    placement: str = None    # our placement, for the area; None for a kit cell

    @property
    def kit(self):
        return self.placement is None


# each family's options, the kit's cell last
FAMILIES = {
    "eftrack_ebufn_2": [
        Option("eftrack_ebufn_2", "eftrack_ebufn_2", "enable", "cells/eftrack_ebufn_2.yaml"),
        Option("eftrack_ebufn_2_data_out", "eftrack_ebufn_2", "data", "cells/options/eftrack_ebufn_2_data_out.yaml"),
        Option("sg13g2_ebufn_2", "eftrack_ebufn_2", "data"),
    ],
    "eftrack_einvn_2": [
        Option("eftrack_einvn_2", "eftrack_einvn_2", "enable", "cells/eftrack_einvn_2.yaml"),
        Option("eftrack_einvn_2_narrow_enable", "eftrack_einvn_2", "enable",
               "cells/options/eftrack_einvn_2_narrow_enable.yaml"),
        Option("eftrack_einvn_2_data_out", "eftrack_einvn_2", "data", "cells/options/eftrack_einvn_2_data_out.yaml"),
        Option("eftrack_einvn_1", "eftrack_einvn_1", "enable", "cells/eftrack_einvn_1.yaml"),
        Option("sg13g2_einvn_2", "eftrack_einvn_2", "data"),
    ],
}


def area(option, template=None):
    """um2: sites times the site for ours, the LEF SIZE for the kit's."""
    if option.kit:
        path = kit_rules.kit_file(KIT, "cell_lef")
        macros = [block for block in lefparse.read(path).blocks("MACRO") if block.name == option.cell]
        if len(macros) != 1:
            raise StudyError(f"{path} has {len(macros)} macros {option.cell}")
        width, height = lefparse.size(macros[0], path)
        return float(width) * float(height)
    template = template or row_template.load()
    path = ROOT / option.placement
    try:
        sites = yaml.safe_load(path.read_text())["sites"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the sites of {path}: {error}") from None
    return sites * template.site_width * template.height


def plan(option, entry, corner, netlist, folder):
    """Every deck of one option at one corner, keyed by what it measures."""
    job = run.Job(option.cell, entry, corner, netlist, folder)
    view = job.logic
    output = next(iter(view.three_state))
    decks = {}
    for arc in view.arcs:
        for state in arc.rise_states + arc.fall_states:
            key = (arc.kind, logic.condition(state) or "none")
            if key not in decks:
                decks[key] = job.run(arc, state, SLEW, LOAD)
    for state in logic.states(view.inputs):
        decks[("leakage", logic.condition(state))] = benches.leakage(view, job.ports, state, corner, netlist, folder)
        if view.three_state[output](state):
            decks[("released", state_key(state))] = benches.released_capacitance(
                view, job.ports, output, state, SLEW, corner, netlist, folder)
    text, stages = tristate.split_supply(Path(netlist).read_text(), option.cell)
    decks[("split", tuple(stages))] = tristate.supply_split(view, job.ports, output, stages, SLEW, corner, text,
                                                            folder)
    for stagger in (0.0, STAGGER):
        decks[("handover", stagger)] = tristate.handover(view, job.ports, output, corner, netlist, folder,
                                                         stagger=stagger)
    return job, output, decks


def bus_decks(job, output, held, corner, folder):
    return {("bus", size): tristate.bus(job.logic, job.ports, output, size, held, SLEW, corner, job.netlist, folder)
            for size in BUS_SIZES}


def off_capacitance(decks, values, vdd):
    """fF: the greatest charge over swing of the released states' decks, with its state."""
    released = {key[1]: max(abs(values[key]["rise"]), abs(values[key]["fall"])) / vdd * 1e15
                for key in decks if key[0] == "released"}
    state = logic.greatest([(dict(key), capacitance) for key, capacitance in released.items()])
    return released[state_key(state)], state


def figures(job, output, decks, values, corner):
    """The option's figures at one corner from the values of its decks."""
    vdd = corner.vdd
    found = {"delay": {}, "energy": {}, "enable": {}, "disable": {}}
    for (kind, state), deck in decks.items():
        value = values[(kind, state)]
        if kind == "combinational":
            for edge, figure in job.edges(deck, value, SLEW, LOAD).items():
                found["delay"][edge] = figure["delay"]
                found["energy"][edge] = figure["energy"]
        elif kind == "three_state_enable":
            for edge, figure in job.edges(deck, value, SLEW, LOAD).items():
                found["enable"][edge] = figure["delay"]
        elif kind == "three_state_disable":
            for edge, figure in job.edges(deck, value, SLEW, LOAD).items():
                found["disable"][edge] = figure["delay"]
    for group in ("delay", "energy", "enable", "disable"):
        if set(found[group]) != {"rise", "fall"}:
            raise StudyError(f"{job.name} at {corner.name}: {group} has edges {sorted(found[group])}")

    found["off_capacitance"], found["off_state"] = off_capacitance(decks, values, vdd)
    leakages = [values[key]["power"] * 1e12 for key in decks if key[0] == "leakage"]
    if not leakages:
        raise StudyError(f"{job.name} at {corner.name}: no leakage state")
    found["leakage"] = sum(leakages) / len(leakages)
    found["handover"] = {}
    for key in decks:
        if key[0] == "split":
            found["stages"] = tristate.stage_energies(decks[key], values[key], list(key[1]), vdd)
        if key[0] == "handover":
            charge = tristate.handover_charge(decks[key], values[key], vdd)
            found["handover"]["overlap" if key[1] == 0 else "apart"] = charge
    return found


def state_key(state):
    return tuple(sorted(state.items()))


def held_level(found, data_pin):
    """The data level of the released drivers on a bus: that of the greatest off capacitance."""
    return dict(found["off_state"])[data_pin]


def study(families, corners, extracted, folder, workers):
    entries = library.load()
    template = row_template.load()
    pool = run.Pool(workers)
    results = []
    for corner in corners:
        plans = []
        for family, options in families.items():
            for option in options:
                netlist = Path(extracted) / f"{option.cell}.spice"
                job, output, decks = plan(option, entries[option.function_of], corner, netlist,
                                          Path(folder) / corner.name / option.cell)
                plans.append((family, option, job, output, decks))
        keys = [(index, key) for index, item in enumerate(plans) for key in item[4]]
        answers = pool.map([plans[index][4][key] for index, key in keys])
        values = {}
        for (index, key), answer in zip(keys, answers):
            values.setdefault(index, {})[key] = answer

        found = []
        for index, (family, option, job, output, decks) in enumerate(plans):
            figure = figures(job, output, decks, values[index], corner)
            levels = tristate.Levels.of(job.logic, output)
            found.append(figure)
            figure["held"] = held_level(figure, levels.data)
        buses = [bus_decks(item[2], item[3], figure["held"], corner, Path(folder) / corner.name / item[1].cell)
                 for item, figure in zip(plans, found)]
        keys = [(index, key) for index, decks in enumerate(buses) for key in decks]
        answers = pool.map([buses[index][key] for index, key in keys])
        for (index, key), answer in zip(keys, answers):
            edges = tristate.bus_edges(buses[index][key], answer, corner.vdd)
            found[index].setdefault("bus", {})[str(key[1])] = edges

        for (family, option, job, output, decks), figure in zip(plans, found):
            figure["off_state"] = logic.condition(figure["off_state"])
            results.append({"family": family, "cell": option.cell, "order": option.order, "kit": option.kit,
                            "corner": corner.name, "vdd": corner.vdd, "area": area(option, template), **figure})
    return results, pool.runs


def cycle(edges):
    return edges["rise"] + edges["fall"]


def ratio(value, kit):
    return f"{value / kit:.2f}" if kit else "-"


def report(results, command, revision):
    """The study's tables as Markdown, ours beside the kit's cell of each family."""
    lines = [f"<!-- Generated by python -m {GENERATOR}; do not edit. -->",
             "# Output stack options of the three-state cells", "",
             f"Run with `{command}` on {revision}. Every figure comes from ngspice on the netlist that "
             f"`signoff extract` writes, at {SLEW:g} ns input slew (20 to 80%) and {LOAD * 1000:g} fF, with the "
             "characteriser's own benches. Energies are from VDD, less leakage, and the A to Z energy also "
             "leaves out the load's C x VDD2, as Liberty's internal_power does. Its ratio to the kit's is that of "
             "the sum over a rise and a fall, since a falling edge's energy can be negative. The same edges are "
             "run again with the VDD terminal of each p-channel stage on a source of its own, which shows "
             "where the energy goes (the load's C x VDD2 included). The off capacitance is the "
             "greatest over the released states. A bus has the named number of drivers of one option on one "
             f"net with {tristate.BUS_LOAD * 1000:g} fF, one toggling A and the others released with A at the "
             "level of their greater off capacitance. Its energy is the whole supply energy of a transition, "
             "the mean of a rise and a fall, load included. The handover drives one net from two drivers of "
             "one option, one released on the edge that turns the other on (overlap) or "
             f"{STAGGER:g} ns before it (apart). Its charge is from VDD, against the net's own "
             f"C x VDD with C the load and both drivers' off capacitance.", ""]
    for corner in dict.fromkeys(item["corner"] for item in results):
        for family in dict.fromkeys(item["family"] for item in results):
            rows = [item for item in results if item["corner"] == corner and item["family"] == family]
            kit = next((item for item in rows if item["kit"]), None)
            if kit is None:
                raise StudyError(f"{family} has no kit cell at {corner}")
            lines += [f"## {family} options at {corner}", "",
                      "| cell | next to Z | area (um2) | A to Z rise / fall (ps) | A to Z energy rise / fall (fJ), ratio of the sum "
                      "| enable rise / fall (ps) | disable rise / fall (ps) | off capacitance (fF) | leakage (pW) |",
                      "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
            for item in rows:
                lines.append(
                    f"| {item['cell']} | {item['order']} | {item['area']:.3f} ({ratio(item['area'], kit['area'])}) "
                    f"| {item['delay']['rise'] * 1000:.1f} / {item['delay']['fall'] * 1000:.1f} "
                    f"({ratio(item['delay']['rise'], kit['delay']['rise'])} / "
                    f"{ratio(item['delay']['fall'], kit['delay']['fall'])}) "
                    f"| {item['energy']['rise'] * 1000:.2f} / {item['energy']['fall'] * 1000:.2f} "
                    f"({ratio(cycle(item['energy']), cycle(kit['energy']))}) "
                    f"| {item['enable']['rise'] * 1000:.1f} / {item['enable']['fall'] * 1000:.1f} "
                    f"| {item['disable']['rise'] * 1000:.1f} / {item['disable']['fall'] * 1000:.1f} "
                    f"| {item['off_capacitance']:.2f} | {item['leakage']:.1f} |")
            lines += ["", "| cell | bus | delay rise / fall (ps) | energy per transition (fJ) | against the kit's |",
                      "| --- | --- | --- | --- | --- |"]
            for size in BUS_SIZES[1:]:
                for item in rows:
                    edges, theirs = item["bus"][str(size)], kit["bus"][str(size)]
                    energy = (edges["rise"]["energy"] + edges["fall"]["energy"]) / 2
                    kit_energy = (theirs["rise"]["energy"] + theirs["fall"]["energy"]) / 2
                    lines.append(f"| {item['cell']} | {size} drivers | {edges['rise']['delay'] * 1000:.1f} / "
                                 f"{edges['fall']['delay'] * 1000:.1f} | {energy * 1000:.1f} | "
                                 f"delay {ratio(edges['rise']['delay'], theirs['rise']['delay'])} / "
                                 f"{ratio(edges['fall']['delay'], theirs['fall']['delay'])}, energy "
                                 f"{ratio(energy, kit_energy)} |")
            stages = list(dict.fromkeys(stage for item in rows for stage in item["stages"]["rise"]))
            lines += ["", "| cell | " + " | ".join(f"{stage} rise / fall (fJ)" for stage in stages) + " | sum |",
                      "| --- | " + " | ".join("---" for _ in stages) + " | --- |"]
            for item in rows:
                split = item["stages"]
                cells = [f"{split['rise'][stage]:.2f} / {split['fall'][stage]:.2f}" if stage in split["rise"] else "-"
                         for stage in stages]
                total = sum(split["rise"].values()) + sum(split["fall"].values())
                lines.append(f"| {item['cell']} | " + " | ".join(cells) + f" | {total:.2f} |")
            lines += ["", "| cell | handover rise / fall, overlap (fC) | apart (fC) | net C x VDD (fC) |",
                      "| --- | --- | --- | --- |"]
            for item in rows:
                overlap, apart = item["handover"]["overlap"], item["handover"]["apart"]
                own = (tristate.BUS_LOAD * 1e3 + 2 * item["off_capacitance"]) * item["vdd"]
                lines.append(f"| {item['cell']} | {overlap['rise']:.1f} / {overlap['fall']:.1f} | "
                             f"{apart['rise']:.1f} / {apart['fall']:.1f} | {own:.1f} |")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "stack"))
    parser.add_argument("--family", action="append", choices=sorted(FAMILIES),
                        help="a family to run (default: every family)")
    parser.add_argument("-o", "--report", default=str(ROOT / "build" / "reports" / "stack_study.md"))
    options = parser.parse_args(argv)

    families = {name: FAMILIES[name] for name in (options.family or FAMILIES)}
    started = time.monotonic()
    try:
        results, runs = study(families, conditions.corners(), options.extracted, options.out, options.workers)
        command = " ".join(["python -m", GENERATOR] + (argv if argv is not None else sys.argv[1:]))
        text = report(results, command, commit())
    except (StudyError, RevisionError, tristate.BenchError, spice.CharError, kit_rules.RuleError, lefparse.LefParseError,
            logic.LogicError, FileNotFoundError, ValueError) as error:
        print(f"stack study failed: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    Path(options.report).parent.mkdir(parents=True, exist_ok=True)
    Path(options.report).write_text(text)
    print(f"stack study: {runs} ngspice runs, {time.monotonic() - started:.0f} s -> {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
