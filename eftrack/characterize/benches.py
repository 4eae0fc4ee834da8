"""The transient and operating-point decks of the characteriser."""

from pathlib import Path

from eftrack import conditions
from eftrack.characterize import spice
from eftrack.logic import condition

# slack after each input edge for the output to settle: a fixed part and one per pF of load, in ns
WINDOW_FIXED = 4.0
WINDOW_PER_PF = 60.0
SETTLED = 0.02               # share of the swing that a settled output may still lie from its rail
TIME_STEP = 0.009            # ns; largest step, with trtol=1 so that edges get fine steps (0.01 ns stalls
                             # ngspice 45 at the end of some runs)

# disable edge: the output is held at half the supply and the driver's current is watched
RELEASED = 0.1               # share of the driven current left when the output counts as released
FADE_HIGH, FADE_LOW = 0.8, 0.2


def full_ramp(slew):
    return slew / (conditions.SLEW_HIGH - conditions.SLEW_LOW)


def window(slew, load):
    return full_ramp(slew) + WINDOW_FIXED + WINDOW_PER_PF * load


def state_code(levels):
    return "".join(f"{pin}{level}" for pin, level in sorted(levels.items())) or "none"


def _sources(levels, corner):
    return [f"v{pin} {pin} 0 {level * corner.vdd:g}" for pin, level in sorted(levels.items())]


def _head(title, cell, ports, corner, netlist):
    return [title, spice.header(corner, netlist), f"vVDD VDD 0 {corner.vdd:g}", "vVSS VSS 0 0",
            f"xdut {' '.join(ports)} {cell.name}"]


def _edge_measures(index, pin, output, pin_rises, output_rises, start, end, corner):
    """Delay, slew, supply charge, input charge, end leakage and end level of one edge."""
    vdd = corner.vdd
    pin_edge = "rise" if pin_rises else "fall"
    edge = "rise" if output_rises else "fall"
    low, high = conditions.SLEW_LOW * vdd, conditions.SLEW_HIGH * vdd
    first, second = (low, high) if output_rises else (high, low)
    half = conditions.DELAY_THRESHOLD * vdd
    lines = [
        f".meas tran delay{index} trig v({pin}) val={half:g} {pin_edge}=1 td={start:.6g}n "
        f"targ v({output}) val={half:g} {edge}=1 td={start:.6g}n",
        f".meas tran slew{index} trig v({output}) val={first:g} {edge}=1 td={start:.6g}n "
        f"targ v({output}) val={second:g} {edge}=1 td={start:.6g}n",
        f".meas tran supply{index} integ i(vVDD) from={start:.6g}n to={end:.6g}n",
        f".meas tran input{index} integ i(v{pin}) from={start:.6g}n to={end:.6g}n",
        f".meas tran leak{index} avg i(vVDD) from={end - 0.2:.6g}n to={end:.6g}n",
        f".meas tran level{index} find v({output}) at={end:.6g}n",
    ]
    names = [f"{name}{index}" for name in ("delay", "slew", "supply", "input", "leak", "level")]
    return lines, names


def transition(cell, ports, arc, state, slew, load, corner, netlist, folder):
    """The arc's pin moves once each way, in one side state, into a load capacitor.

    An enable arc has one edge: the output starts at the rail it is not driven to, held there by .ic
    while the driver is off, and the pin's edge turns the driver on.
    """
    ramp = full_ramp(slew)
    span = window(slew, load)
    first = spice.SETTLE
    second = first + ramp + span
    stop = second + ramp + span

    function = cell.outputs[arc.output]
    levels = {**arc.held, **state}
    if arc.kind == "combinational":
        start = 0
        rises = [bool(function({**state, arc.pin: 1})), bool(function({**state, arc.pin: 0}))]
        points = [(first, 0), (first + ramp, 1), (second, 1), (second + ramp, 0)]
        edges = [(1, rises[0], True, first, second), (2, rises[1], False, second, stop)]
    elif arc.kind == "three_state_enable":
        start = 1 - arc.enabling
        driven = bool(function(state))
        points = [(first, start), (first + ramp, arc.enabling)]
        edges = [(1, driven, bool(arc.enabling), first, second)]
        stop = second
    else:
        raise ValueError(f"{arc.name}: no transition bench for {arc.kind}")

    lines = _head(f"* {cell.name} {arc.name} in state {condition(state) or 'none'}, {slew:g} ns into {load:g} pF",
                  cell, ports, corner, netlist)
    lines += _sources({pin: level for pin, level in levels.items() if pin != arc.pin}, corner)
    lines += [f"v{arc.pin} {arc.pin} 0 {spice.ramp(start, points, corner.vdd)}",
              f"cload {arc.output} 0 {load:g}p"]
    if arc.kind == "three_state_enable":
        lines.append(f".ic v({arc.output})={(0 if driven else corner.vdd):g}")
    lines.append(f".tran {TIME_STEP:g}n {stop + 0.1:.6g}n 0 {TIME_STEP:g}n")

    names = []
    for index, output_rises, pin_rises, begin, end in edges:
        more, taken = _edge_measures(index, arc.pin, arc.output, pin_rises, output_rises, begin, end, corner)
        lines += more
        names += taken
    lines.append(".end")
    tag = f"{arc.kind}_{arc.pin}_{arc.output}_{state_code(state)}_{slew:g}_{load:g}"
    return spice.Deck(cell.name, corner.name, arc.name, "\n".join(lines) + "\n", names,
                      str(Path(folder) / tag), tuple(edges))


def toggle(cell, ports, pin, state, slew, load, corner, netlist, folder):
    """The pin rises then falls in a state where no output moves; supply and input charge per edge.

    One rise and fall goes before the measured pair, because a node between two off devices holds
    the charge that its first toggle gave it, and only later toggles show what each one costs.
    """
    ramp = full_ramp(slew)
    period = ramp + WINDOW_FIXED
    first = spice.SETTLE + 2 * period
    second = first + period
    stop = second + period
    points = [(spice.SETTLE, 0), (spice.SETTLE + ramp, 1), (spice.SETTLE + period, 1),
              (spice.SETTLE + period + ramp, 0), (first, 0), (first + ramp, 1), (second, 1), (second + ramp, 0)]
    lines = _head(f"* {cell.name} {pin} toggles in state {condition(state) or 'none'}, {slew:g} ns",
                  cell, ports, corner, netlist)
    lines += _sources(state, corner)
    lines += [f"v{pin} {pin} 0 {spice.ramp(0, points, corner.vdd)}"]
    lines += [f"cload{output} {output} 0 {load:g}p" for output in cell.outputs]
    lines.append(f".tran {TIME_STEP:g}n {stop + 0.1:.6g}n 0 {TIME_STEP:g}n")
    names = []
    for index, begin, end in ((1, first, second), (2, second, stop)):
        lines += [f".meas tran supply{index} integ i(vVDD) from={begin:.6g}n to={end:.6g}n",
                  f".meas tran input{index} integ i(v{pin}) from={begin:.6g}n to={end:.6g}n",
                  f".meas tran leak{index} avg i(vVDD) from={end - 0.2:.6g}n to={end:.6g}n"]
        names += [f"supply{index}", f"input{index}", f"leak{index}"]
        for output in cell.outputs:
            lines.append(f".meas tran level{index}{output} find v({output}) at={end:.6g}n")
            names.append(f"level{index}{output}")
    lines.append(".end")
    tag = f"toggle_{pin}_{state_code(state)}_{slew:g}"
    return spice.Deck(cell.name, corner.name, f"{pin} toggling with no output moving", "\n".join(lines) + "\n",
                      names, str(Path(folder) / tag), ((1, None, True, first, second), (2, None, False, second, stop)),
                      pin)


def disable(cell, ports, arc, state, slew, corner, netlist, folder):
    """The pin turns the driver off while a source holds the output at half the supply.

    The delay runs from the pin's threshold until the driver's current has fallen to RELEASED of
    what it drove before, and the transition is that current's fall from 80 to 20%. Neither depends
    on the load, which the source hides.
    """
    ramp = full_ramp(slew)
    first = spice.SETTLE
    stop = first + ramp + WINDOW_FIXED
    start = arc.enabling
    points = [(first, start), (first + ramp, 1 - start)]
    pin_edge = "rise" if start == 0 else "fall"
    half = conditions.DELAY_THRESHOLD * corner.vdd

    lines = _head(f"* {cell.name} {arc.name} in state {condition(state) or 'none'}, {slew:g} ns",
                  cell, ports, corner, netlist)
    lines += _sources({pin: level for pin, level in {**arc.held, **state}.items() if pin != arc.pin}, corner)
    lines += [f"v{arc.pin} {arc.pin} 0 {spice.ramp(start, points, corner.vdd)}",
              f"v{arc.output} {arc.output} 0 {half:g}",
              f".tran {TIME_STEP:g}n {stop + 0.1:.6g}n 0 {TIME_STEP:g}n",
              ".control", "run",
              f"meas tran driven avg i(v{arc.output}) from={first - 0.2:.6g}n to={first:.6g}n",
              f"let released = {RELEASED:g} * driven",
              f"let upper = {FADE_HIGH:g} * driven",
              f"let lower = {FADE_LOW:g} * driven",
              f"meas tran disable trig v({arc.pin}) val={half:g} {pin_edge}=1 "
              f"targ i(v{arc.output}) val=$&released cross=1",
              f"meas tran fade trig i(v{arc.output}) val=$&upper cross=1 targ i(v{arc.output}) val=$&lower cross=1",
              f"meas tran input integ i(v{arc.pin}) from={first:.6g}n to={stop:.6g}n",
              f"meas tran rest avg i(v{arc.output}) from={stop - 0.2:.6g}n to={stop:.6g}n",
              ".endc", ".end"]
    tag = f"{arc.kind}_{arc.pin}_{arc.output}_{state_code(state)}_{slew:g}"
    # leaving 0 for Z is the disable arc's rise
    leaves_low = not cell.outputs[arc.output](state)
    return spice.Deck(cell.name, corner.name, arc.name, "\n".join(lines) + "\n",
                      ["driven", "disable", "fade", "input", "rest"], str(Path(folder) / tag),
                      ((1, leaves_low, bool(1 - start), first, stop),))


def leakage(cell, ports, state, corner, netlist, folder):
    """Power that every source delivers in one input state, from an operating point."""
    sources = [("VDD", corner.vdd)] + [(pin, level * corner.vdd) for pin, level in sorted(state.items())]
    total = " + ".join(f"{value:g} * i(v{name})" for name, value in sources if value)
    lines = _head(f"* {cell.name} leakage in state {condition(state) or 'none'}", cell, ports, corner, netlist)
    lines += _sources(state, corner)
    lines += [".control", "op", f"let power = -({total})", "print power", ".endc", ".end"]
    return spice.Deck(cell.name, corner.name, f"leakage {condition(state) or 'none'}",
                      "\n".join(lines) + "\n", ["power"], str(Path(folder) / f"leakage_{state_code(state)}"))


def released_capacitance(cell, ports, output, state, slew, corner, netlist, folder):
    """Charge that a ramp source on a three-state output delivers with the driver off."""
    ramp = full_ramp(slew)
    first = spice.SETTLE
    second = first + ramp + WINDOW_FIXED
    stop = second + ramp + WINDOW_FIXED
    points = [(first, 0), (first + ramp, 1), (second, 1), (second + ramp, 0)]
    lines = _head(f"* {cell.name} {output} capacitance with the driver off, state {condition(state)}",
                  cell, ports, corner, netlist)
    lines += _sources(state, corner)
    lines += [f"v{output} {output} 0 {spice.ramp(0, points, corner.vdd)}",
              f".tran {TIME_STEP:g}n {stop + 0.1:.6g}n 0 {TIME_STEP:g}n",
              f".meas tran rise integ i(v{output}) from={first:.6g}n to={second:.6g}n",
              f".meas tran fall integ i(v{output}) from={second:.6g}n to={stop:.6g}n",
              ".end"]
    return spice.Deck(cell.name, corner.name, f"{output} capacitance with the driver off",
                      "\n".join(lines) + "\n", ["rise", "fall"],
                      str(Path(folder) / f"offcap_{output}_{state_code(state)}"))
