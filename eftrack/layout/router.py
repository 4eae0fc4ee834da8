"""Left-edge channel router with doglegs: Metal1 trunks, Metal2 branches, Via1 at each junction."""

from collections import deque
from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as db
import networkx as nx

from eftrack.layout import connectivity
from eftrack.layout.primitives import Shape, distance, landing_length, landing_width

DBU = 1000
LAYERS = ("Metal1", "Via1", "Metal2")
# a dogleg site with more groups of other nets than this within reach of its branch is not tried
CROWDING = 2


class ChannelError(Exception):
    """The channel itself is garbled."""


WHY = ("density", "cycle", "search")


class Unroutable(Exception):
    """No wiring. why is 'density' (more nets cross a column than it has free tracks), 'cycle' (a constraint
    cycle that no dogleg broke) or 'search' (every track and dogleg choice tried, or the counts spent)."""

    def __init__(self, column, x, density, free, why, reason=""):
        if why not in WHY:
            raise ValueError(f"Unroutable needs one of {WHY}, not {why!r}")
        self.column, self.x, self.density, self.free, self.why = column, x, density, free, why
        text = (f"unroutable ({why}) at column {column} (x = {x:.3f} um): density {density}, "
                f"{free} free track(s)")
        super().__init__(text + (f"; {reason}" if reason else ""))


@dataclass(frozen=True)
class Terminal:
    net: str
    column: int
    track: int


@dataclass
class Channel:
    """Columns are x positions in um, tracks are Metal1 track numbers that trunks may use.

    Obstacles are Metal1 shapes already drawn (contact pads, pins, rails); a shape of a routed net is its own.
    """
    columns: list
    terminals: list
    tracks: list
    pitch: float
    x_range: tuple
    obstacles: list = field(default_factory=list)


@dataclass
class Routing:
    shapes: list
    trunks: list
    doglegs: int
    hops: int
    tries: int
    assignments: int = 1


@dataclass
class _Group:
    net: str
    x: float
    column: int
    tracks: tuple
    dogleg: bool = False


@dataclass
class _Subnet:
    net: str
    left: int
    right: int
    index: int = 0


class _Geometry:
    def __init__(self, rules, pitch):
        self.grid = rules.grid
        self.pitch = pitch
        self.trunk_half = round(landing_width(rules) / 2, 6)
        self.branch_half = round(rules.M1_a / 2, 6)
        self.landing_cap = round(landing_length(rules) / 2, 6)
        self.via_half = round(rules.V1_a / 2, 6)
        self.metal2_half = round(rules.V1_a / 2 + rules.M2_c, 6)
        self.metal2_cap = round(rules.V1_a / 2 + rules.M2_c1, 6)
        self.space = {"Metal1": rules.M1_b, "Via1": rules.V1_b, "Metal2": rules.M2_b}
        self.area = {"Metal1": rules.M1_d, "Metal2": rules.M2_d}
        self.width = {"Metal1": rules.M1_a, "Metal2": rules.M2_a}
        # a pad under a via that carries no other Metal1 must reach M1.d on its own
        self.pad_half = self.up(rules.M1_d / (2 * self.trunk_half) / 2)

    def up(self, value):
        """value rounded up to the grid."""
        return round(-(-round(value / self.grid, 6) // 1) * self.grid, 6)

    def y(self, track):
        return round(track * self.pitch, 6)

    def hop_cap(self, length):
        """End cap that brings a Metal2 hop of this length up to M2.d."""
        return self.up((self.area["Metal2"] / (2 * self.metal2_half) - length) / 2)


def _box(x0, y0, x1, y1):
    return tuple(round(value, 6) for value in (x0, y0, x1, y1))


def _groups(channel):
    nets = {}
    for terminal in channel.terminals:
        nets.setdefault(terminal.net, {}).setdefault(terminal.column, set()).add(terminal.track)
    groups = []
    for net in sorted(nets):
        for column in sorted(nets[net], key=lambda index: channel.columns[index]):
            groups.append(_Group(net, channel.columns[column], column, tuple(sorted(nets[net][column]))))
    return groups


def _validate(channel):
    if not channel.tracks:
        raise ChannelError("the channel has no trunk tracks")
    columns = list(channel.columns)
    if any(later <= earlier for earlier, later in zip(columns, columns[1:])):
        raise ChannelError("column positions must increase from left to right")
    low, high = channel.x_range
    if columns and (columns[0] < low or columns[-1] > high):
        raise ChannelError("a column lies outside the channel's x range")
    seen = {}
    counts = {}
    for terminal in channel.terminals:
        if not isinstance(terminal.column, int) or not 0 <= terminal.column < len(columns):
            raise ChannelError(f"terminal of net '{terminal.net}' is on column {terminal.column}, "
                               f"which does not exist (columns 0 to {len(columns) - 1})")
        if not isinstance(terminal.track, int) or terminal.track < 0:
            raise ChannelError(f"terminal of net '{terminal.net}' is on track {terminal.track!r}")
        key = (terminal.column, terminal.track)
        if key in seen and seen[key] != terminal.net:
            raise ChannelError(f"nets '{seen[key]}' and '{terminal.net}' share column {terminal.column}, "
                               f"track {terminal.track}")
        seen[key] = terminal.net
        counts[terminal.net] = counts.get(terminal.net, 0) + 1
    single = sorted(net for net, count in counts.items() if count < 2)
    if single:
        raise ChannelError(f"net(s) {', '.join(single)} have a single terminal and nothing to route")


class _Router:
    def __init__(self, channel, rules, max_doglegs, max_tries, max_dogleg_tries):
        self.channel = channel
        self.max_tries = max_tries
        self.max_dogleg_tries = max_dogleg_tries
        self.tries = 0
        self.geometry = _Geometry(rules, channel.pitch)
        self.max_doglegs = max_doglegs
        self.tracks = sorted(channel.tracks)
        self.obstacles = list(channel.obstacles)
        columns = channel.columns
        # dogleg sites: every column and every half column, as (column index on the left, x)
        self.sites = list(enumerate(columns)) + [
            (index, round((x + later) / 2, 6)) for index, (x, later) in enumerate(zip(columns, columns[1:]))]
        self.baseline = self._violations(self.obstacles)
        self.baseline_shorts = self._shorts(self._pieces([])[2])

    # subnets and the vertical constraint graph
    def split(self, groups):
        subnets = []
        by_net = {}
        for index, group in enumerate(groups):
            by_net.setdefault(group.net, []).append(index)
        for net, indices in by_net.items():
            indices.sort(key=lambda index: groups[index].x)
            for left, right in zip(indices, indices[1:]):
                subnets.append(_Subnet(net, left, right))
        for index, subnet in enumerate(subnets):
            subnet.index = index
        return subnets

    def reach(self):
        """Columns closer than this interact through their branches."""
        geometry = self.geometry
        return max(2 * geometry.metal2_half + geometry.space["Metal2"],
                   2 * geometry.trunk_half + geometry.space["Metal1"]) - 1e-9

    def constraints(self, groups, subnets):
        """Vertical constraints between nets that share a column.

        Neighbouring columns are left to the drawing check, because there one branch can hop in Metal2
        past the other's Metal1.
        """
        attached = {index: [] for index in range(len(groups))}
        for subnet in subnets:
            attached[subnet.left].append(subnet.index)
            attached[subnet.right].append(subnet.index)
        graph = nx.DiGraph()
        graph.add_nodes_from(range(len(subnets)))
        for first, upper in enumerate(groups):
            for second, lower in enumerate(groups):
                if upper.net == lower.net or upper.dogleg or lower.dogleg or upper.column != lower.column:
                    continue
                if min(upper.tracks) <= max(lower.tracks):
                    continue
                for above in attached[first]:
                    for below in attached[second]:
                        graph.add_edge(above, below)
        return graph, attached

    def inside(self, groups, subnet):
        """Dogleg sites strictly inside the subnet. Its ends are neighbouring groups of its net, so no other
        group of the net lies there."""
        x0, x1 = groups[subnet.left].x, groups[subnet.right].x
        return [(column, x) for column, x in self.sites if x0 + 1e-9 < x < x1 - 1e-9]

    def crowding(self, groups, net, x):
        """Groups of other nets within reach of a branch at x."""
        reach = self.reach()
        return sum(1 for group in groups if group.net != net and abs(x - group.x) < reach)

    def break_cycle(self, groups, subnets, graph):
        """A dogleg group inside the longest subnet of the cycle, where the fewest other terminals lie near."""
        cycle = nx.find_cycle(graph)
        for subnet in sorted((subnets[edge[0]] for edge in cycle),
                             key=lambda item: groups[item.left].x - groups[item.right].x):
            inside = self.inside(groups, subnet)
            if not inside:
                continue
            middle = (groups[subnet.left].x + groups[subnet.right].x) / 2
            column, x = min(inside, key=lambda site: (self.crowding(groups, subnet.net, site[1]),
                                                      abs(site[1] - middle)))
            return _Group(subnet.net, x, column, (), dogleg=True)
        return None

    # density against free tracks
    def density(self, groups, subnets, x):
        """Nets whose subnets cover x, and trunk tracks there that no other net's Metal1 takes."""
        geometry = self.geometry
        crossing = {subnet.net for subnet in subnets
                    if groups[subnet.left].x - 1e-9 <= x <= groups[subnet.right].x + 1e-9}
        free = 0
        for track in self.tracks:
            y = geometry.y(track)
            owners = {shape.net for shape in self.obstacles if shape.layer == "Metal1"
                      and shape.box[0] - geometry.space["Metal1"] < x < shape.box[2] + geometry.space["Metal1"]
                      and shape.box[1] - geometry.trunk_half < y < shape.box[3] + geometry.trunk_half}
            if owners <= crossing and len(owners) <= 1:
                free += 1
        return len(crossing), free

    def check_density(self, groups, subnets):
        for column, x in enumerate(self.channel.columns):
            crossing, free = self.density(groups, subnets, x)
            if crossing > free:
                raise Unroutable(column, x, crossing, free, "density")

    def unroutable(self, groups, subnets, column, why, reason):
        x = self.channel.columns[column]
        return Unroutable(column, x, *self.density(groups, subnets, x), why, reason)

    # drawing a partial or whole assignment
    def draw(self, groups, subnets, attached, placed):
        geometry = self.geometry
        shapes = []
        junctions = {}
        for index, group in enumerate(groups):
            stations = {}
            for track in group.tracks:
                stations[track] = "terminal"
            for subnet_index in attached[index]:
                if subnet_index in placed:
                    stations[placed[subnet_index]] = "trunk"
            if len(stations) < 2:
                continue
            junctions[index] = self.branch(group, stations, placed, groups, subnets, shapes)

        for subnet in subnets:
            if subnet.index not in placed:
                continue
            track = placed[subnet.index]
            y = geometry.y(track)
            x0 = groups[subnet.left].x - self.trunk_end(junctions.get(subnet.left, set()), track)
            x1 = groups[subnet.right].x + self.trunk_end(junctions.get(subnet.right, set()), track)
            shapes.append(Shape("Metal1", _box(x0, y - geometry.trunk_half, x1, y + geometry.trunk_half), subnet.net))
        return shapes

    def trunk_end(self, vias, track):
        geometry = self.geometry
        return geometry.landing_cap if track in vias else geometry.branch_half

    def foreign_metal1(self, net, shapes, placed, groups, subnets):
        geometry = self.geometry
        found = [shape.box for shape in self.obstacles if shape.layer == "Metal1" and shape.net != net]
        found += [shape.box for shape in shapes if shape.layer == "Metal1" and shape.net != net]
        for subnet in subnets:
            if subnet.index in placed and subnet.net != net:
                y = geometry.y(placed[subnet.index])
                found.append((groups[subnet.left].x - geometry.landing_cap, y - geometry.trunk_half,
                              groups[subnet.right].x + geometry.landing_cap, y + geometry.trunk_half))
        return found

    def branch(self, group, stations, placed, groups, subnets, shapes):
        """Metal1 where the column is free, Metal2 hops over foreign Metal1. Returns the tracks with a via."""
        geometry = self.geometry
        net, x = group.net, group.x
        low, high = min(stations), max(stations)
        foreign = self.foreign_metal1(net, shapes, placed, groups, subnets)
        space = geometry.space["Metal1"]

        def clear(box):
            return all(distance(box, other) >= space - 1e-9 for other in foreign)

        legal = {}
        for track in range(low, high):
            step = (x - geometry.branch_half, geometry.y(track), x + geometry.branch_half, geometry.y(track + 1))
            legal[track] = clear(step)

        # each run of blocked steps becomes one Metal2 hop
        hops = []
        track = low
        while track < high:
            if legal[track]:
                track += 1
                continue
            start = track
            while track < high and not legal[track]:
                track += 1
            hops.append((start, track))

        vias = set()
        covered = set()
        for start, end in hops:
            y0, y1 = geometry.y(start), geometry.y(end)
            cap = max(geometry.metal2_cap, geometry.hop_cap(y1 - y0))
            shapes.append(Shape("Metal2", _box(x - geometry.metal2_half, y0 - cap,
                                               x + geometry.metal2_half, y1 + cap), net))
            # a hop that passes one of its own stations (a trunk or a terminal) lands on it too
            passed = [track for track in stations if start < track < end]
            for track in [start, *passed, end]:
                y = geometry.y(track)
                shapes.append(Shape("Via1", _box(x - geometry.via_half, y - geometry.via_half,
                                                 x + geometry.via_half, y + geometry.via_half), net))
                vias.add(track)
                if stations.get(track) == "trunk":
                    continue
                lone = stations.get(track) == "terminal" and not any(
                    legal.get(step) for step in (track - 1, track))
                half = geometry.pad_half if lone else geometry.landing_cap
                shapes.append(Shape("Metal1", _box(x - half, y - geometry.trunk_half,
                                                   x + half, y + geometry.trunk_half), net))
            covered.update(range(start, end))
        for track in range(low, high):
            if track not in covered:
                shapes.append(Shape("Metal1", _box(x - geometry.branch_half, geometry.y(track),
                                                   x + geometry.branch_half, geometry.y(track + 1)), net))
        return vias

    # validity of a drawing
    def _regions(self, shapes):
        regions = {}
        for shape in shapes:
            key = (shape.layer, shape.net)
            regions.setdefault(key, db.Region()).insert(db.Box(*(round(value * DBU) for value in shape.box)))
        return {key: region.merged() for key, region in regions.items()}

    def _violations(self, shapes):
        """Spacing between nets, via spacing, shorts, narrow and small shapes of one net, as comparable keys."""
        found = set()
        regions = self._regions(shapes)
        for layer in LAYERS:
            space = round(self.geometry.space[layer] * DBU)
            keys = sorted((key for key in regions if key[0] == layer), key=lambda key: str(key[1]))
            if layer == "Via1":
                everything = db.Region()
                for key in keys:
                    everything += regions[key]
                for pair in everything.merged().space_check(space, False, db.Region.Euclidian).each():
                    found.add((layer, "space", str(pair.first), str(pair.second)))
                continue
            for index, first in enumerate(keys):
                near = regions[first].sized(space)
                for second in keys[index + 1:]:
                    if not near.interacting(regions[second]).is_empty():
                        if not (regions[first] & regions[second]).is_empty() or \
                                not regions[first].interacting(regions[second]).is_empty():
                            found.add((layer, "short", str(first[1]), str(second[1])))
                        for pair in regions[first].separation_check(regions[second], space, False,
                                                                    db.Region.Euclidian).each():
                            found.add((layer, "space", str(pair.first), str(pair.second)))
                if layer in self.geometry.width:
                    for pair in regions[first].width_check(round(self.geometry.width[layer] * DBU), False,
                                                           db.Region.Euclidian).each():
                        found.add((layer, "width", str(pair.first), str(pair.second)))
                if layer in self.geometry.area:
                    least = self.geometry.area[layer] * DBU * DBU - 1e-6
                    for polygon in regions[first].each():
                        if polygon.area() < least:
                            found.add((layer, "area", str(polygon.bbox())))
        return found

    def fills(self, shapes):
        """Boxes that close the notches between shapes of one net."""
        added = []
        for (layer, net), region in self._regions(self.obstacles + shapes).items():
            if layer == "Via1" or net is None:
                continue
            space = round(self.geometry.space[layer] * DBU)
            for pair in region.space_check(space, False, db.Region.Euclidian).each():
                box = pair.bbox()
                if box.width() == 0 or box.height() == 0:
                    continue
                added.append(Shape(layer, _box(box.left / DBU, box.bottom / DBU, box.right / DBU, box.top / DBU),
                                   net))
        return added

    def edge_problems(self, shapes):
        geometry = self.geometry
        low, high = self.channel.x_range
        found = []
        for shape in shapes:
            margin = geometry.space.get(shape.layer, 0) / 2
            if shape.box[0] < low + margin - 1e-9 or shape.box[2] > high - margin + 1e-9:
                found.append(f"{shape.layer} of net {shape.net} at x = {shape.box[0]} to {shape.box[2]} um comes "
                             f"within half a spacing of the channel's side")
        return found

    def clean(self, shapes):
        if self.edge_problems(shapes):
            return False
        return not self._violations(self.obstacles + shapes) - self.baseline

    def finish(self, shapes):
        """The drawing with its notches filled, or None where a fill would break a rule."""
        fills = self.fills(shapes)
        if not fills:
            return shapes if self.clean(shapes) else None
        shapes = shapes + fills
        if self.fills(shapes) or not self.clean(shapes):
            return None
        return shapes

    # connectivity of a drawing, by geometry alone
    def _pieces(self, shapes):
        """Every shape (obstacles first), its piece, and the names in each piece: nets, or one name for each
        obstacle that carries no net."""
        everything = self.obstacles + shapes
        piece_of = {}
        names = []
        for number, piece in enumerate(connectivity.components(everything)):
            found = set()
            for index in piece:
                piece_of[index] = number
                net = everything[index].net
                found.add(net if net is not None else f"obstacle {index}")
            names.append(found)
        return everything, piece_of, names

    @staticmethod
    def _shorts(names):
        return {pair for found in names for pair in combinations(sorted(found), 2)}

    def connection_problems(self, shapes, stations):
        """Shorts that the obstacles alone do not have, and opens: each (net, points) in stations must have
        its points on Metal1 of that net, all in one piece."""
        everything, piece_of, names = self._pieces(shapes)
        found = [f"nets {first} and {second} are shorted"
                 for first, second in sorted(self._shorts(names) - self.baseline_shorts)]
        metal1 = [(index, shape.net, tuple(round(value * DBU) for value in shape.box))
                  for index, shape in enumerate(everything) if shape.layer == "Metal1"]
        for net, points in stations:
            pieces = set()
            for x, y in points:
                px, py = round(x * DBU), round(y * DBU)
                hits = {piece_of[index] for index, owner, box in metal1
                        if owner == net and box[0] <= px <= box[2] and box[1] <= py <= box[3]}
                if not hits:
                    found.append(f"net {net} has no Metal1 at ({x:.3f}, {y:.3f}) um")
                pieces |= hits
            if len(pieces) > 1:
                found.append(f"net {net} is open: its stations fall in {len(pieces)} separate pieces")
        return found

    def group_stations(self, groups, attached, placed):
        """Per group, its terminals and the ends of its placed trunks, which its branch must join."""
        stations = []
        for index, group in enumerate(groups):
            tracks = set(group.tracks) | {placed[subnet] for subnet in attached[index] if subnet in placed}
            if len(tracks) > 1:
                stations.append((group.net, [(group.x, self.geometry.y(track)) for track in sorted(tracks)]))
        return stations

    def net_stations(self):
        """Per net, every terminal of the channel."""
        nets = {}
        for terminal in self.channel.terminals:
            nets.setdefault(terminal.net, []).append((self.channel.columns[terminal.column],
                                                      self.geometry.y(terminal.track)))
        return sorted(nets.items())

    def problems(self, shapes):
        """What a finished wiring breaks: an open or shorted net, a spacing, short or area rule between the
        drawn shapes and the obstacles, or a shape too near the channel's side. Empty when it is clean."""
        found = self.edge_problems(shapes)
        found += [" ".join(str(part) for part in violation)
                  for violation in sorted(self._violations(self.obstacles + shapes) - self.baseline)]
        return found + self.connection_problems(shapes, self.net_stations())

    # assignment
    def preference(self, subnet, groups):
        """Tracks nearest the subnet's own terminals first, so branches stay short."""
        tracks = groups[subnet.left].tracks + groups[subnet.right].tracks
        aim = sum(tracks) / len(tracks) if tracks else (self.tracks[0] + self.tracks[-1]) / 2
        return sorted(self.tracks, key=lambda track: (abs(track - aim), -track))

    def accept(self, groups, subnets, attached, placed, complete):
        """The finished drawing of this assignment, or None where it breaks a rule or leaves a net open."""
        shapes = self.finish(self.draw(groups, subnets, attached, placed))
        if shapes is None:
            return None
        # finish() has judged the rules and the sides; what check() adds is connectivity, net by net
        stations = self.net_stations() if complete else self.group_stations(groups, attached, placed)
        return None if self.connection_problems(shapes, stations) else shapes

    def assign(self, groups, subnets, graph, attached):
        """Subnets in left-edge order, each on the first track that draws clean and connected; back up when one
        finds none.

        Returns the tracks by subnet and the finished drawing, or None, None with the deepest subnet that
        found no track and whether the count of tries ran out before every choice was seen.
        """
        order = sorted(subnets, key=lambda subnet: (groups[subnet.left].x, groups[subnet.right].x, subnet.net))
        if not order:
            # every net lies in one column: only branches to draw
            self.tries += 1
            shapes = self.accept(groups, subnets, attached, {}, True)
            return ({}, shapes, None, False) if shapes is not None else (None, None, None, False)
        choices = [self.preference(subnet, groups) for subnet in order]
        placed = {}
        shapes = None
        position = [0] * len(order)
        depth = deepest = 0
        tries = 0
        while depth < len(order):
            subnet = order[depth]
            placed.pop(subnet.index, None)
            found = False
            while position[depth] < len(choices[depth]):
                track = choices[depth][position[depth]]
                position[depth] += 1
                if any(other in placed and placed[other] <= track for other in graph.predecessors(subnet.index)):
                    continue
                if any(other in placed and placed[other] >= track for other in graph.successors(subnet.index)):
                    continue
                tries += 1
                if tries > self.max_tries:
                    return None, None, order[deepest], True
                self.tries += 1
                trial = dict(placed)
                trial[subnet.index] = track
                shapes = self.accept(groups, subnets, attached, trial, depth == len(order) - 1)
                if shapes is not None:
                    placed = trial
                    found = True
                    break
            if found:
                depth += 1
                if depth < len(order):
                    deepest = max(deepest, depth)
                    position[depth] = 0
                continue
            if depth == 0:
                return None, None, order[deepest], False
            depth -= 1
        return placed, shapes, None, False

    # doglegs
    def untangle(self, groups):
        """Doglegs that break every constraint cycle; the groups, subnets, graph and attachments after them."""
        doglegs = 0
        while True:
            subnets = self.split(groups)
            graph, attached = self.constraints(groups, subnets)
            if nx.is_directed_acyclic_graph(graph):
                return groups, subnets, graph, attached
            column = groups[subnets[nx.find_cycle(graph)[0][0]].left].column
            if doglegs >= self.max_doglegs:
                raise self.unroutable(groups, subnets, column, "cycle",
                                      f"constraint cycle left after {doglegs} dogleg(s)")
            dogleg = self.break_cycle(groups, subnets, graph)
            if dogleg is None:
                raise self.unroutable(groups, subnets, column, "cycle", "constraint cycle with no room for a dogleg")
            groups = groups + [dogleg]
            doglegs += 1

    def dogleg_sites(self, groups, subnets, failed):
        """Doglegs that split one subnet at a column or a half column inside it, best first.

        A site with more than CROWDING groups of other nets within reach of its branch is not offered. The
        rest go in this order: fewest such groups, columns before half columns, the subnet that found no
        track and subnets of other nets that share its stretch before the rest, sites inside that stretch
        first, then nearest its ends.
        """
        on_column = {round(x, 6) for x in self.channel.columns}
        low, high = groups[failed.left].x, groups[failed.right].x
        candidates = []
        for subnet in subnets:
            x0, x1 = groups[subnet.left].x, groups[subnet.right].x
            near = subnet.index == failed.index or (
                subnet.net != failed.net and x1 > low + 1e-9 and x0 < high - 1e-9)
            for column, x in self.inside(groups, subnet):
                crowding = self.crowding(groups, subnet.net, x)
                if crowding > CROWDING:
                    continue
                inside = low + 1e-9 < x < high - 1e-9
                edge = min(abs(x - low), abs(x - high))
                rank = (crowding, round(x, 6) not in on_column, not near, not inside, round(edge, 6), x,
                        subnet.net)
                candidates.append((rank, _Group(subnet.net, x, column, (), dogleg=True)))
        candidates.sort(key=lambda item: item[0])
        return [group for _, group in candidates]

    def run(self):
        groups, subnets, graph, attached = self.untangle(_groups(self.channel))
        self.check_density(groups, subnets)
        cycle_doglegs = sum(1 for group in groups if group.dogleg)

        first = None
        queue = deque([groups])
        seen = {self.signature(groups)}
        runs = 0
        while queue and runs <= self.max_dogleg_tries:
            groups = queue.popleft()
            runs += 1
            subnets = self.split(groups)
            graph, attached = self.constraints(groups, subnets)
            # a dogleg splits a subnet and adds no constraint, so the graph stays acyclic
            if not nx.is_directed_acyclic_graph(graph):
                raise RuntimeError("router: a dogleg left a constraint cycle")
            placed, shapes, failed, spent = self.assign(groups, subnets, graph, attached)
            if placed is not None:
                trunks = [(subnet.net, placed[subnet.index], groups[subnet.left].x, groups[subnet.right].x)
                          for subnet in subnets]
                hops = sum(1 for shape in shapes if shape.layer == "Metal2")
                doglegs = sum(1 for group in groups if group.dogleg)
                return Routing(shapes, trunks, doglegs, hops, self.tries, runs)
            if first is None:
                first = (groups, subnets, failed, spent)
            if sum(1 for group in groups if group.dogleg) >= self.max_doglegs:
                continue
            for site in self.dogleg_sites(groups, subnets, failed):
                trial = groups + [site]
                key = self.signature(trial)
                if key not in seen:
                    seen.add(key)
                    queue.append(trial)

        groups, subnets, failed, spent = first
        if failed is None:
            raise self.unroutable(groups, subnets, groups[0].column, "search",
                                  "the branches of nets that lie in one column each break a rule")
        tracks = f"the search spent its {self.max_tries} tries" if spent else "every track choice was tried"
        if queue:
            doglegs = f"the count of {self.max_dogleg_tries} dogleg choices was spent"
        else:
            doglegs = f"every dogleg choice with up to {self.max_doglegs} dogleg(s) was tried ({runs - 1})"
        raise self.unroutable(groups, subnets, groups[failed.left].column, "search",
                              f"no track for net '{failed.net}'; {tracks}; {doglegs}"
                              + (f"; {cycle_doglegs} dogleg(s) broke constraint cycles" if cycle_doglegs else ""))

    @staticmethod
    def signature(groups):
        return frozenset((group.net, round(group.x, 6)) for group in groups if group.dogleg)


def check(channel, rules, shapes):
    """The router's final check of a finished wiring of the channel: opens and shorts found by geometry with
    eftrack.layout.connectivity, spacing, short and area rules, and the channel's sides. Empty when clean."""
    _validate(channel)
    return _Router(channel, rules, 0, 0, 0).problems(list(shapes))


def route(channel, rules, max_doglegs=8, max_tries=400, max_dogleg_tries=16):
    """Wire every net of the channel, or raise Unroutable; never returns partial, open or shorted wiring.

    max_tries bounds the track choices of one assignment; max_dogleg_tries bounds the assignments tried
    again with one more dogleg after the first finds no track; max_doglegs bounds the doglegs in one channel.
    """
    _validate(channel)
    for name, value in (("max_doglegs", max_doglegs), ("max_tries", max_tries),
                        ("max_dogleg_tries", max_dogleg_tries)):
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} must be a count of 0 or more, not {value!r}")
    return _Router(channel, rules, max_doglegs, max_tries, max_dogleg_tries).run()
