"""Boolean functions of cells/library.yaml, and the timing arcs and side states they give."""

import itertools
import re
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


# Liberty functions: ! binds tightest, then ^, then & (or *), then | (or +)
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()*+":
            raise LogicError(f"unexpected '{symbol}' in function '{text}'")
        symbol = {"*": "&", "+": "|"}.get(symbol, symbol)
        tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("op", symbol))
        position = match.end()
    return tokens


class Function:
    """A parsed function, evaluated over a dict of pin levels."""

    def __init__(self, text):
        if not isinstance(text, str) or not text.strip():
            raise LogicError(f"empty function: {text!r}")
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"unexpected '{self.tokens[self.position][1]}' in function '{text}'")
        del self.tokens, self.position
        self.inputs = sorted(_names(self.tree))

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise LogicError(f"function '{self.text}' ends too early")
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() == ("op", "|"):
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() == ("op", "&"):
            self._take()
            node = ("&", node, self._xor())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("^", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("!", self._not())
        return self._atom()

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            node = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in function '{self.text}'")
            return node
        raise LogicError(f"unexpected '{value}' in function '{self.text}'")

    def __call__(self, levels):
        return _evaluate(self.tree, levels)


def _names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(_names(child) for child in node[1:]))


def _evaluate(node, levels):
    kind = node[0]
    if kind == "name":
        if node[1] not in levels:
            raise LogicError(f"no level given for input {node[1]}")
        return int(bool(levels[node[1]]))
    if kind == "const":
        return node[1]
    if kind == "!":
        return 1 - _evaluate(node[1], levels)
    left, right = _evaluate(node[1], levels), _evaluate(node[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def states(pins):
    """Every assignment of 0 and 1 to the pins, in binary order of the sorted names."""
    pins = sorted(pins)
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def condition(levels):
    """A Liberty condition for one state, such as 'A0&!S'."""
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))


def cover(group, pins):
    """The shortest condition that is true exactly in the group's states: one cube if it is one."""
    if not pins:
        return None
    every = states(pins)
    fixed = {pin: group[0][pin] for pin in pins if all(state[pin] == group[0][pin] for state in group)}
    cube = [state for state in every if all(state[pin] == level for pin, level in fixed.items())]
    keys = {tuple(sorted(state.items())) for state in group}
    if {tuple(sorted(state.items())) for state in cube} == keys:
        return condition(fixed) if fixed else None
    return " | ".join(f"({condition(state)})" for state in group)


@dataclass
class Arc:
    """One timing group: a related pin, its sense and the side states it may be measured in."""
    output: str
    pin: str
    kind: str                    # combinational, three_state_enable, three_state_disable
    sense: str                   # positive_unate or negative_unate
    rise_states: list            # side states in which the output can rise through this arc
    fall_states: list
    when: str = None
    held: dict = field(default_factory=dict)   # levels of pins outside the states (an enable)
    enabling: int = None         # an enable arc's pin level that drives the output

    @property
    def name(self):
        suffix = {"combinational": "", "three_state_enable": " enable", "three_state_disable": " disable"}
        when = f" when {self.when}" if self.when else ""
        return f"{self.pin}->{self.output}{suffix[self.kind]}{when}"


@dataclass
class Cell:
    """The logic of one cell: inputs, outputs and arcs."""
    name: str
    inputs: list
    outputs: dict                # output pin -> Function
    three_state: dict            # output pin -> Function of its high-impedance condition
    arcs: list

    def level(self, output, state):
        """An output's level in a state: 0, 1 or 'z'."""
        disabled = self.three_state.get(output)
        if disabled and disabled(state):
            return "z"
        return self.outputs[output](state)

    def quiet_states(self, pin):
        """Side states in which the pin can toggle with no output moving."""
        others = [other for other in self.inputs if other != pin]
        return [side for side in states(others)
                if all(self.level(output, {**side, pin: 0}) == self.level(output, {**side, pin: 1})
                       for output in self.outputs)]


def cell(name, entry):
    """The logic view of one entry of cells/library.yaml."""
    functions = entry.get("function")
    if not isinstance(functions, dict) or not functions:
        raise LogicError(f"{name}: no function in cells/library.yaml")
    outputs = {pin: Function(str(text)) for pin, text in functions.items()}
    three_state = {pin: Function(str(text)) for pin, text in (entry.get("three_state") or {}).items()}
    for pin in three_state:
        if pin not in outputs:
            raise LogicError(f"{name}: three_state names {pin}, which is no output")
    inputs = sorted(set().union(*(function.inputs for function in outputs.values()),
                                *(function.inputs for function in three_state.values())))
    clash = set(inputs) & set(outputs)
    if clash:
        raise LogicError(f"{name}: {', '.join(sorted(clash))} is both an input and an output")

    arcs = []
    for output, function in outputs.items():
        disabled = three_state.get(output)
        enables = disabled.inputs if disabled else []
        data = function.inputs
        if set(enables) & set(data):
            raise LogicError(f"{name}: an enable of {output} is also in its function")

        # levels of the enables that drive the output
        held = {}
        if disabled:
            driving = [state for state in states(enables) if not disabled(state)]
            if len(driving) != 1:
                raise LogicError(f"{name}: {output} must be enabled in exactly one enable state")
            held = driving[0]

        for pin in data:
            others = [other for other in data if other != pin]
            groups = {"positive_unate": [], "negative_unate": []}
            for side in states(others):
                low, high = function({**side, pin: 0}), function({**side, pin: 1})
                if low != high:
                    groups["positive_unate" if high else "negative_unate"].append(side)
            split = all(groups.values())
            for sense, group in groups.items():
                if group:
                    when = cover(group, others) if split or len(group) < 2 ** len(others) else None
                    arcs.append(Arc(output, pin, "combinational", sense, group, group, when, held))

        for pin in enables:
            others = [other for other in enables if other != pin]
            sides = [side for side in states(others) if all(side[key] == held[key] for key in others)]
            rise = [side for side in states(data) if function(side)]
            fall = [side for side in states(data) if not function(side)]
            enabling = held[pin]
            others_held = {key: held[key] for side in sides for key in side}
            arcs.append(Arc(output, pin, "three_state_enable",
                            "negative_unate" if enabling == 0 else "positive_unate",
                            rise, fall, None, others_held, enabling))
            # leaving 0 for Z is a disable arc's rise
            arcs.append(Arc(output, pin, "three_state_disable",
                            "positive_unate" if enabling == 0 else "negative_unate",
                            fall, rise, None, others_held, enabling))
    return Cell(name, inputs, outputs, three_state, arcs)


def greatest(figures):
    """The state with the greatest figure (a delay, an energy) from (state, figure) pairs; ties keep
    the first."""
    if not figures:
        raise LogicError("no side state to choose from")
    best = None
    for state, figure in figures:
        if figure is None or figure != figure:
            raise LogicError(f"side state {condition(state) or '(none)'} has no figure")
        if best is None or figure > best[1]:
            best = (state, figure)
    return best[0]
