"""Benches of three-state drivers beyond one cell: a shared bus, a handover, and an output held off."""

from dataclasses import dataclass
from pathlib import Path

from eftrack import conditions, logic
from eftrack.characterize import benches, spice

BUS_LOAD = 0.0234            # pF on the bus besides the drivers
HOLD_RESISTANCE = 10e3       # ohm from a rail to a released output
HANDOVER_SLEW = 0.0966       # ns, 20 to 80%


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Levels:
    """The input levels that drive a three-state output each way, and the one that releases it."""
    enable: str              # the enable pin
    driving: int             # enable level that drives the output
    data: str                # the data pin
    high: int                # data level that drives the output high

    @classmethod
    def of(cls, view, output):
        disabled = view.three_state.get(output)
        if disabled is None:
            raise BenchError(f"{view.name}: {output} is not a three-state output")
        if len(disabled.inputs) != 1 or len(view.outputs[output].inputs) != 1:
            raise BenchError(f"{view.name}: the bus benches take one data pin and one enable pin")
        enable, data = disabled.inputs[0], view.outputs[output].inputs[0]
        driving = [level for level in (0, 1) if not disabled({enable: level})]
        high = [level for level in (0, 1) if view.outputs[output]({data: level})]
        if len(driving) != 1 or len(high) != 1:
            raise BenchError(f"{view.name}: {output} must be driven at one enable level and follow its data pin")
        return cls(enable, driving[0], data, high[0])


def _instance(index, ports, cell, nets):
    return f"x{index} {' '.join(nets.get(port, port) for port in ports)} {cell}"


def _head(title, corner, netlist):
    return [title, spice.header(corner, netlist), f"vVDD VDD 0 {corner.vdd:g}", "vVSS VSS 0 0"]


def _supply_measures(lines, names, index, net, begin, end):
    """Supply charge, end leakage and the net's end level of one edge."""
    lines += [f".meas tran supply{index} integ i(vVDD) from={begin:.6g}n to={end:.6g}n",
              f".meas tran leak{index} avg i(vVDD) from={end - 0.2:.6g}n to={end:.6g}n",
              f".meas tran level{index} find v({net}) at={end:.6g}n"]
    names += [f"{name}{index}" for name in ("supply", "leak", "level")]


def _two_edges(slew, load):
    """Edge starts and the data ramp of a run in which a pin rises and then falls."""
    ramp = benches.full_ramp(slew)
    span = benches.window(slew, load)
    first = spice.SETTLE
    second = first + ramp + span
    stop = second + ramp + span
    return first, second, stop, [(first, 0), (first + ramp, 1), (second, 1), (second + ramp, 0)]


def _settled(deck, values, index, rises, vdd, what):
    level = values[f"level{index}"]
    target = vdd if rises else 0.0
    if abs(level - target) > benches.SETTLED * vdd:
        raise BenchError(f"{deck.cell} at {deck.corner}: {what} ends at {level:.4g} V, not at {target:g} V")


def bus(view, ports, output, drivers, held, slew, corner, netlist, folder, load=BUS_LOAD):
    """One driver of `drivers` on a shared net toggles its data pin; the others are released with
    their data pins at `held`. Each output edge gives its delay, the supply charge and the end level."""
    if drivers < 1:
        raise BenchError("a bus needs at least one driver")
    levels = Levels.of(view, output)
    first, second, stop, points = _two_edges(slew, load + 0.01 * drivers)
    vdd = corner.vdd

    lines = _head(f"* {view.name}: {drivers} drivers on one net, one toggling, {slew:g} ns, {load:g} pF",
                  corner, netlist)
    lines.append(f"vactive active 0 {spice.ramp(0, points, vdd)}")
    lines.append(f"von on 0 {levels.driving * vdd:g}")
    lines.append(f"voff off 0 {(1 - levels.driving) * vdd:g}")
    lines.append(f"vheld held 0 {held * vdd:g}")
    for index in range(1, drivers + 1):
        nets = {output: "bus", levels.data: "active" if index == 1 else "held",
                levels.enable: "on" if index == 1 else "off"}
        lines.append(_instance(index, ports, view.name, nets))
    lines.append(f"cload bus 0 {load:g}p")
    lines.append(f".tran {benches.TIME_STEP:g}n {stop + 0.1:.6g}n 0 {benches.TIME_STEP:g}n")

    half = conditions.DELAY_THRESHOLD * vdd
    edges, names = [], []
    for index, (pin_rises, begin, end) in enumerate(((True, first, second), (False, second, stop)), start=1):
        output_rises = pin_rises == bool(levels.high)
        pin_edge = "rise" if pin_rises else "fall"
        edge = "rise" if output_rises else "fall"
        lines.append(f".meas tran delay{index} trig v(active) val={half:g} {pin_edge}=1 td={begin:.6g}n "
                     f"targ v(bus) val={half:g} {edge}=1 td={begin:.6g}n")
        names.append(f"delay{index}")
        _supply_measures(lines, names, index, "bus", begin, end)
        edges.append((index, output_rises, pin_rises, begin, end))
    lines.append(".end")
    return spice.Deck(view.name, corner.name, f"bus of {drivers}, held {held}", "\n".join(lines) + "\n", names,
                      str(Path(folder) / f"bus_{drivers}_held{held}_{slew:g}"), tuple(edges))


def handover(view, ports, output, corner, netlist, folder, load=BUS_LOAD, stagger=0.0, slew=HANDOVER_SLEW):
    """Two drivers on one net take turns, x1 driving it low and x2 high. On each handover edge one
    enable releases its driver and the other turns its driver on `stagger` ns later. Each edge gives
    the supply charge and the net's end level."""
    if stagger < 0:
        raise BenchError("the second driver cannot turn on before the first is released")
    levels = Levels.of(view, output)
    ramp = benches.full_ramp(slew)
    span = benches.window(slew, load)
    vdd = corner.vdd
    first = spice.SETTLE
    second = first + ramp + stagger + span
    stop = second + ramp + stagger + span

    on, off = levels.driving, 1 - levels.driving
    released_first = [(first, on), (first + ramp, off), (second + stagger, off), (second + stagger + ramp, on)]
    driven_first = [(first + stagger, off), (first + stagger + ramp, on), (second, on), (second + ramp, off)]

    lines = _head(f"* {view.name}: two drivers hand one net over, {stagger:g} ns apart, {load:g} pF",
                  corner, netlist)
    lines += [f"vlow low 0 {(1 - levels.high) * vdd:g}", f"vhigh high 0 {levels.high * vdd:g}",
              f"venable1 enable1 0 {spice.ramp(on, released_first, vdd)}",
              f"venable2 enable2 0 {spice.ramp(off, driven_first, vdd)}",
              _instance(1, ports, view.name, {output: "net", levels.data: "low", levels.enable: "enable1"}),
              _instance(2, ports, view.name, {output: "net", levels.data: "high", levels.enable: "enable2"}),
              f"cload net 0 {load:g}p",
              f".ic v(net)=0",
              f".tran {benches.TIME_STEP:g}n {stop + 0.1:.6g}n 0 {benches.TIME_STEP:g}n"]
    names, edges = [], []
    for index, (rises, begin, end) in enumerate(((True, first, second), (False, second, stop)), start=1):
        _supply_measures(lines, names, index, "net", begin, end)
        edges.append((index, rises, None, begin, end))
    lines.append(".end")
    return spice.Deck(view.name, corner.name, f"handover, {stagger:g} ns apart", "\n".join(lines) + "\n", names,
                      str(Path(folder) / f"handover_{stagger:g}"), tuple(edges))


def handover_charge(deck, values, vdd):
    """Charge from VDD over each handover edge, less leakage, keyed 'rise' and 'fall' of the net, in fC.
    The net must end each edge at its new rail."""
    found = {}
    for index, rises, _, begin, end in deck.edges:
        _settled(deck, values, index, rises, vdd, "the net of a handover")
        leak = -values[f"leak{index}"] * (end - begin) * 1e-9
        found["rise" if rises else "fall"] = (-values[f"supply{index}"] - leak) * 1e15
    return found


def bus_edges(deck, values, vdd):
    """Delay (ns) and supply energy (pJ, load included, leakage left out) of each edge of a bus run."""
    found = {}
    for index, rises, _, begin, end in deck.edges:
        _settled(deck, values, index, rises, vdd, "the bus")
        leak = -values[f"leak{index}"] * vdd * (end - begin) * 1e-9
        found["rise" if rises else "fall"] = {"delay": values[f"delay{index}"] * 1e9,
                                              "energy": (-values[f"supply{index}"] * vdd - leak) * 1e12}
    return found


def hold(view, ports, output, rail, data, corner, netlist, folder, resistance=HOLD_RESISTANCE):
    """The driver released, its data pin at `data`, and the output pulled to `rail` (0 or 1) through a
    resistor; the output's level at an operating point."""
    levels = Levels.of(view, output)
    vdd = corner.vdd
    lines = _head(f"* {view.name}: {output} released and pulled to {'VDD' if rail else 'VSS'} "
                  f"through {resistance:g} ohm, {levels.data} = {data}", corner, netlist)
    lines += [f"v{levels.data} {levels.data} 0 {data * vdd:g}",
              f"v{levels.enable} {levels.enable} 0 {(1 - levels.driving) * vdd:g}",
              f"rpull {output} {'VDD' if rail else 'VSS'} {resistance:g}",
              f"xdut {' '.join(ports)} {view.name}",
              ".control", "op", f"let held = v({output})", "print held", ".endc", ".end"]
    return spice.Deck(view.name, corner.name, f"{output} held to {rail} with {levels.data} = {data}",
                      "\n".join(lines) + "\n", ["held"],
                      str(Path(folder) / f"hold_{rail}_{levels.data}{data}"))


def follow(view, ports, output, corner, netlist, folder, slew=HANDOVER_SLEW, load=BUS_LOAD):
    """The driver enabled and its data pin rising then falling; the output's level after each edge."""
    levels = Levels.of(view, output)
    vdd = corner.vdd
    first, second, stop, points = _two_edges(slew, load)
    lines = _head(f"* {view.name}: {output} enabled, {levels.data} toggling", corner, netlist)
    lines += [f"v{levels.data} {levels.data} 0 {spice.ramp(0, points, vdd)}",
              f"v{levels.enable} {levels.enable} 0 {levels.driving * vdd:g}",
              f"xdut {' '.join(ports)} {view.name}",
              f"cload {output} 0 {load:g}p",
              f".tran {benches.TIME_STEP:g}n {stop + 0.1:.6g}n 0 {benches.TIME_STEP:g}n",
              f".meas tran before find v({output}) at={first:.6g}n",
              f".meas tran high find v({output}) at={second:.6g}n",
              f".meas tran low find v({output}) at={stop:.6g}n",
              ".end"]
    return spice.Deck(view.name, corner.name, f"{output} following {levels.data}", "\n".join(lines) + "\n",
                      ["before", "high", "low"], str(Path(folder) / "follow"))


def check_rail(cell, corner, what, value, level, vdd):
    """A level within the settled share of its rail, or an error that names it."""
    target = level * vdd
    if abs(value - target) > benches.SETTLED * vdd:
        raise BenchError(f"{cell} at {corner}: {what} is {value:.4g} V, not within "
                         f"{benches.SETTLED:.0%} of {target:g} V")
    return value


def view_of(name, entry):
    try:
        return logic.cell(name, entry)
    except logic.LogicError as error:
        raise BenchError(str(error)) from None



def split_supply(text, subcircuit):
    """The netlist with the VDD terminal of each p-channel stage on a supply port of its own.

    A device whose other terminal drives gates is an inverter stage, named by its own gate (A inverter),
    and every other device from VDD belongs to the output stack. Wells and wiring stay on VDD. Returns the
    text and the stage names, whose ports are VDD_1, VDD_2 and so on in that order.
    """
    lines = text.splitlines()
    devices = [line.split() for line in lines if line[:1].upper() == "X" and len(line.split()) > 5]
    gates = {words[2] for words in devices}
    stages, found, named = {}, [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != subcircuit:
                raise BenchError(f"the netlist holds {words[1]}, not {subcircuit}")
            named = True
        elif line[:1].upper() == "X" and len(words) > 5 and "pmos" in words[5] and "VDD" in (words[1], words[3]):
            other = words[3] if words[1] == "VDD" else words[1]
            stage = f"{words[2]} inverter" if other in gates and other != "VDD" else "output stack"
            port = stages.setdefault(stage, f"VDD_{len(stages) + 1}")
            words[1] = port if words[1] == "VDD" else words[1]
            words[3] = port if words[3] == "VDD" else words[3]
            line = " ".join(words)
        found.append(line)
    if not named:
        raise BenchError(f"the netlist has no subcircuit {subcircuit}")
    if "output stack" not in stages:
        raise BenchError(f"{subcircuit}: no p-channel device of the output stack on VDD")
    ports = " ".join(stages.values())
    found = [f"{line} {ports}" if line.split()[:1] == [".subckt"] else line for line in found]
    return "\n".join(found) + "\n", list(stages)


def supply_split(view, ports, output, stages, slew, corner, netlist, folder, load=BUS_LOAD):
    """The driver enabled and its data pin rising then falling into a load, with each stage's supply
    charge per output edge. `netlist` is the text of split_supply, written beside the deck."""
    levels = Levels.of(view, output)
    vdd = corner.vdd
    first, second, stop, points = _two_edges(slew, load)
    path = Path(folder) / "split" / "split.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist)
    supplies = [f"VDD_{index}" for index in range(1, len(stages) + 1)]
    lines = _head(f"* {view.name}: supply charge of each stage, {slew:g} ns into {load:g} pF", corner, path)
    lines += [f"v{name} {name} 0 {vdd:g}" for name in supplies]
    lines += [f"v{levels.data} {levels.data} 0 {spice.ramp(0, points, vdd)}",
              f"v{levels.enable} {levels.enable} 0 {levels.driving * vdd:g}",
              f"xdut {' '.join(ports + supplies)} {view.name}",
              f"cload {output} 0 {load:g}p",
              f".tran {benches.TIME_STEP:g}n {stop + 0.1:.6g}n 0 {benches.TIME_STEP:g}n"]
    names, edges = [], []
    for index, (pin_rises, begin, end) in enumerate(((True, first, second), (False, second, stop)), start=1):
        for supply in ["VDD"] + supplies:
            lines.append(f".meas tran q{supply.lower()}_{index} integ i(v{supply}) from={begin:.6g}n to={end:.6g}n")
            names.append(f"q{supply.lower()}_{index}")
        lines.append(f".meas tran level{index} find v({output}) at={end:.6g}n")
        names.append(f"level{index}")
        edges.append((index, pin_rises == bool(levels.high), pin_rises, begin, end))
    lines.append(".end")
    return spice.Deck(view.name, corner.name, "supply of each stage", "\n".join(lines) + "\n", names,
                      str(Path(folder) / "split"), tuple(edges))


def stage_energies(deck, values, stages, vdd):
    """fJ from each stage's supply, and from VDD itself (wells and wiring), per output edge."""
    found = {}
    for index, rises, _, _, _ in deck.edges:
        _settled(deck, values, index, rises, vdd, "the output")
        energies = {stage: -values[f"qvdd_{number}_{index}"] * vdd * 1e15
                    for number, stage in enumerate(stages, start=1)}
        energies["wells and wiring"] = -values[f"qvdd_{index}"] * vdd * 1e15
        found["rise" if rises else "fall"] = energies
    return found
