import pytest

import channels
from channels import PITCH, Terminal
from eftrack.layout import connectivity
from eftrack.layout.primitives import Shape
from eftrack.layout.router import ChannelError, Unroutable, route
from layout_check import area_check, spacing_check

SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Via1": 0.22}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Via1": 0.19}
AREA = {"Metal1": 0.09, "Metal2": 0.144}
SEEDS = range(40)

# Generated channels that the router reports unroutable after trying every track choice (10 of 40 open,
# 21 of 40 with a block). These are listed misses of the router's model, which splits trunks only at
# terminals and cycles; no wiring for them is known, but none is proven impossible either.
UNROUTED = {
    False: {1, 6, 8, 14, 19, 20, 22, 25, 33, 34},
    True: {1, 2, 6, 7, 8, 12, 13, 14, 17, 19, 20, 21, 22, 25, 28, 29, 31, 32, 33, 34, 36},
}


def problems(channel, routing):
    """What a finished routing breaks: connectivity by geometry, spacing, width and area."""
    shapes = channel.obstacles + routing.shapes
    terminals = [(terminal.net, "Metal1", (channel.columns[terminal.column], terminal.track * PITCH))
                 for terminal in channel.terminals]
    for index, block in enumerate(shape for shape in channel.obstacles if shape.net is None):
        terminals.append((f"block{index}", "Metal1", ((block.box[0] + block.box[2]) / 2,
                                                       (block.box[1] + block.box[3]) / 2)))
    found = connectivity.check(shapes, terminals)
    found += spacing_check(shapes, SPACE, WIDTH)
    found += area_check(shapes, AREA)
    low, high = channel.x_range
    found += [f"{shape.layer} at x = {shape.box[0]} to {shape.box[2]} leaves the channel"
              for shape in routing.shapes if shape.box[0] < low + 0.09 or shape.box[2] > high - 0.09]
    return found


@pytest.mark.parametrize("blocked", [False, True])
@pytest.mark.parametrize("seed", SEEDS)
def test_generated_channels_route_cleanly_or_are_reported(rules, seed, blocked):
    channel = channels.generated(seed, blocked=blocked)
    try:
        routing = route(channel, rules)
    except Unroutable as error:
        assert "density" in str(error) and "column" in str(error)
        assert seed in UNROUTED[blocked], f"seed {seed} is unroutable and not a listed miss: {error}"
        return
    assert problems(channel, routing) == []


def crossing_nets(count):
    """count nets that all span the middle of a channel, one terminal a column, 0.51 um apart."""
    terminals = []
    for index in range(count):
        top, bottom = (7, 1) if index % 2 == 0 else (1, 7)
        terminals.append(Terminal(f"n{index}", 2 * index, top))
        terminals.append(Terminal(f"n{index}", 2 * count + 2 * index, bottom))
    return channels.channel(terminals, 4 * count, pitch=0.51)


def test_a_channel_at_its_track_count_routes(rules):
    channel = crossing_nets(5)
    assert channels.density(channel) == 5
    routing = route(channel, rules)
    assert problems(channel, routing) == []
    assert sorted(track for _, track, _, _ in routing.trunks) == [2, 3, 4, 5, 6]


def test_a_channel_one_over_its_track_count_is_unroutable(rules):
    channel = crossing_nets(6)
    with pytest.raises(Unroutable, match=r"density 6, 5 free track") as caught:
        route(channel, rules)
    assert caught.value.density == 6 and caught.value.free == 5
    assert channel.columns[caught.value.column] == caught.value.x


def test_a_constraint_cycle_routes_with_a_dogleg(rules):
    # a is above b in column 0 and below it in column 4
    terminals = [Terminal("a", 0, 7), Terminal("b", 0, 1), Terminal("a", 4, 1), Terminal("b", 4, 7)]
    channel = channels.channel(terminals, 5, pitch=0.51)
    routing = route(channel, rules)
    assert routing.doglegs >= 1
    assert problems(channel, routing) == []


def test_stacked_constraints_deeper_than_the_tracks_are_unroutable(rules):
    # a over b over c at the shared columns needs three tracks; two are given
    terminals = [Terminal("a", 0, 7), Terminal("b", 0, 1), Terminal("b", 2, 7), Terminal("c", 2, 1),
                 Terminal("a", 4, 1), Terminal("c", 4, 7)]
    channel = channels.channel(terminals, 5, tracks=[3, 4], pitch=0.51)
    with pytest.raises(Unroutable):
        route(channel, rules, max_doglegs=0)


def test_neighbouring_columns_keep_their_spacing(rules):
    # a gate contact and the next diffusion's contacts, 0.255 um apart, each leave on its own net
    terminals = [Terminal("a", 1, 3), Terminal("a", 6, 7), Terminal("b", 2, 1), Terminal("b", 2, 7),
                 Terminal("c", 0, 7), Terminal("c", 4, 1), Terminal("d", 3, 3), Terminal("d", 8, 1)]
    channel = channels.channel(terminals, 9)
    routing = route(channel, rules)
    assert problems(channel, routing) == []


def test_the_search_stops_at_its_count_of_tries(rules):
    channel = channels.generated(0)
    with pytest.raises(Unroutable, match="spent its 1 tries"):
        route(channel, rules, max_tries=1)


def test_garbled_channels_fail_with_a_clear_error(rules):
    good = [Terminal("a", 0, 7), Terminal("a", 2, 1)]
    with pytest.raises(ChannelError, match="column 99, which does not exist"):
        route(channels.channel(good + [Terminal("b", 99, 1), Terminal("b", 1, 7)], 3), rules)
    with pytest.raises(ChannelError, match="single terminal"):
        route(channels.channel(good + [Terminal("b", 1, 7)], 3), rules)
    with pytest.raises(ChannelError, match="share column 2, track 1"):
        route(channels.channel(good + [Terminal("b", 2, 1), Terminal("b", 1, 7)], 3), rules)
    with pytest.raises(ChannelError, match="no trunk tracks"):
        route(channels.channel(good, 3, tracks=[]), rules)
    channel = channels.channel(good, 3)
    channel.columns = list(reversed(channel.columns))
    with pytest.raises(ChannelError, match="increase"):
        route(channel, rules)


def test_a_routing_that_touches_a_block_is_caught_by_the_check(rules):
    channel = crossing_nets(2)
    routing = route(channel, rules)
    trunk = next(shape for shape in routing.shapes if shape.layer == "Metal1" and shape.box[2] - shape.box[0] > 1)
    channel.obstacles.append(Shape("Metal1", trunk.box, None))
    assert any("shorted" in problem for problem in problems(channel, routing))
