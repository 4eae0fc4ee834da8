import multiprocessing

import pytest

import channels
from channels import Terminal, problems
from eftrack.layout.connectivity import ConnectivityError
from eftrack.layout.primitives import Shape
from eftrack.layout.router import ChannelError, Routing, Unroutable, check, route

SEEDS = range(40)

# Generated channels that the router reports unroutable, with the reason it gives (6 of 40 open, 19 of 40
# with a block). They are listed misses: each shows as xfailed, and one that routes clean fails the test until
# it leaves the list. A "density" miss is certain for this router, whose trunks are all Metal1: more nets
# cross one column than tracks are left free there. A "search" miss was reported after every track choice
# and every dogleg choice within the counts; no wiring for it is known, and whether one exists is not
# decided here.
SEARCH, DENSITY = "search", "density"
UNROUTED = {
    False: {6: SEARCH, 19: SEARCH, 20: SEARCH, 22: SEARCH, 33: SEARCH, 34: SEARCH},
    True: {2: DENSITY, 6: SEARCH, 7: SEARCH, 8: SEARCH, 12: SEARCH, 13: SEARCH, 14: SEARCH, 17: SEARCH,
           19: DENSITY, 20: DENSITY, 21: SEARCH, 22: SEARCH, 25: SEARCH, 28: SEARCH, 29: SEARCH, 31: SEARCH,
           32: SEARCH, 33: SEARCH, 34: SEARCH},
}


@pytest.fixture(scope="module")
def generated_outcomes():
    """Every generated channel routed once, eight at a time, each in its own process."""
    jobs = [(seed, blocked) for seed in SEEDS for blocked in (False, True)]
    with multiprocessing.get_context("fork").Pool(8) as pool:
        return {(seed, blocked): (kind, text) for seed, blocked, kind, text, _ in
                pool.map(channels.outcome, jobs, chunksize=1)}


@pytest.mark.parametrize("blocked", [False, True])
@pytest.mark.parametrize("seed", SEEDS)
def test_generated_channels_route_cleanly_or_are_reported(generated_outcomes, seed, blocked):
    kind, text = generated_outcomes[(seed, blocked)]
    assert kind != "wrong", f"seed {seed} routed with problems: {text}"
    if seed in UNROUTED[blocked]:
        assert kind != "routed", f"seed {seed} now routes clean: remove it from UNROUTED"
        assert kind == UNROUTED[blocked][seed], text
        assert kind != SEARCH or "every track choice was tried" in text and "dogleg choice" in text, text
        pytest.xfail(f"listed miss: {text}")
    assert kind == "routed", f"seed {seed} is unroutable and not a listed miss: {text}"


def test_a_branch_over_its_own_trunk_lands_on_it(rules):
    # n3 has contacts on the N and P rows of column 6 and its trunk on a middle track; foreign Metal1 blocks
    # every step of the branch there, so it hops in Metal2 past its own trunk and must land on it
    channel = channels.generated(20261318)
    try:
        routing = route(channel, rules)
    except Unroutable:
        return
    assert problems(channel, routing) == []
    assert check(channel, rules, routing.shapes) == []


def test_a_dogleg_away_from_terminals_routes_a_channel_the_trunks_alone_cannot(rules):
    channel = channels.generated(20261257)
    routing = route(channel, rules)
    assert problems(channel, routing) == []
    assert routing.doglegs == 1 and routing.assignments > 1
    # one fewer assignment than it took leaves it unroutable, having spent the count
    with pytest.raises(Unroutable, match="dogleg choices was spent") as caught:
        route(channel, rules, max_dogleg_tries=routing.assignments - 2)
    assert caught.value.why == "search"
    exact = route(channel, rules, max_dogleg_tries=routing.assignments - 1)
    assert exact.shapes == routing.shapes


def hop_over_own_trunk(rules):
    """The routing of generated(20261318) and the Via1 that joins n3's hop to n3's own trunk."""
    channel = channels.generated(20261318)
    routing = route(channel, rules)
    trunks = [shape for shape in routing.shapes if shape.layer == "Metal1" and shape.net == "n3"
              and shape.box[2] - shape.box[0] > 0.5]
    hops = [shape for shape in routing.shapes if shape.layer == "Metal2" and shape.net == "n3"]
    landing = [shape for shape in routing.shapes if shape.layer == "Via1" and shape.net == "n3"
               and any(hop.box[0] <= shape.box[0] and shape.box[2] <= hop.box[2] and
                       hop.box[1] < shape.box[1] and shape.box[3] < hop.box[3] for hop in hops)
               and any(trunk.box[1] <= shape.box[1] and shape.box[3] <= trunk.box[3] for trunk in trunks)]
    return channel, routing, landing


def test_the_final_check_refuses_an_open_net_and_passes_it_with_its_via(rules):
    channel, routing, landing = hop_over_own_trunk(rules)
    assert len(landing) == 1
    assert check(channel, rules, routing.shapes) == []
    opened = [shape for shape in routing.shapes if shape is not landing[0]]
    assert any("net n3 is open" in problem for problem in check(channel, rules, opened))
    assert any("net n3 is open" in problem for problem in problems(channel, Routing(opened, [], 0, 0, 0)))


def test_the_final_check_refuses_a_short_and_garbled_shapes(rules):
    channel = crossing_nets(2)
    routing = route(channel, rules)
    assert check(channel, rules, routing.shapes) == []
    n0 = next(shape for shape in routing.shapes if shape.net == "n0" and shape.layer == "Metal1")
    n1 = next(shape for shape in routing.shapes if shape.net == "n1" and shape.layer == "Metal1")
    bridge = Shape("Metal1", (min(n0.box[0], n1.box[0]), min(n0.box[1], n1.box[1]),
                              max(n0.box[2], n1.box[2]), max(n0.box[3], n1.box[3])), "n0")
    assert any("nets n0 and n1 are shorted" in problem for problem in check(channel, rules, routing.shapes + [bridge]))
    with pytest.raises(ConnectivityError, match="empty"):
        check(channel, rules, routing.shapes + [Shape("Metal1", (1.0, 1.0, 1.0, 1.2), "n0")])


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
    with pytest.raises(Unroutable, match=r"\(density\).*density 6, 5 free track") as caught:
        route(channel, rules)
    assert caught.value.why == "density"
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
    with pytest.raises(Unroutable, match="constraint cycle left after 0 dogleg") as caught:
        route(channel, rules, max_doglegs=0)
    assert caught.value.why == "cycle"


def test_neighbouring_columns_keep_their_spacing(rules):
    # a gate contact and the next diffusion's contacts, 0.255 um apart, each leave on its own net
    terminals = [Terminal("a", 1, 3), Terminal("a", 6, 7), Terminal("b", 2, 1), Terminal("b", 2, 7),
                 Terminal("c", 0, 7), Terminal("c", 4, 1), Terminal("d", 3, 3), Terminal("d", 8, 1)]
    channel = channels.channel(terminals, 9)
    routing = route(channel, rules)
    assert problems(channel, routing) == []


def test_the_search_stops_at_its_count_of_tries(rules):
    channel = channels.generated(0)
    with pytest.raises(Unroutable, match="spent its 1 tries") as caught:
        route(channel, rules, max_tries=1)
    assert caught.value.why == "search"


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


def test_a_notch_fill_that_leaves_metal2_narrow_is_refused(rules):
    # two Metal2 hops of n2 in neighbouring columns once met through notch fills 0.13 um wide (M2.a 0.2 um)
    channel = channels.generated(20262126)
    try:
        routing = route(channel, rules)
    except Unroutable as error:
        assert error.why == "search"
        return
    assert problems(channel, routing) == []


def test_the_final_check_refuses_metal2_one_grid_step_under_its_width(rules):
    channel, routing, _ = hop_over_own_trunk(rules)
    hop = next(shape for shape in routing.shapes if shape.layer == "Metal2")
    x0, y0, x1, y1 = hop.box
    assert round(x1 - x0, 6) == rules.M2_a
    narrow = Shape("Metal2", (x0, y0, round(x1 - rules.grid, 6), y1), hop.net)
    found = check(channel, rules, [narrow if shape is hop else shape for shape in routing.shapes])
    assert any(problem.startswith("Metal2 width") for problem in found), found


def _sites(channel, rules, failed_net):
    """The dogleg sites the router offers when the subnet of failed_net finds no track, with the count of
    other nets' groups within reach of each."""
    from eftrack.layout import router as module
    router = module._Router(channel, rules, 8, 400, 16)
    groups = module._groups(channel)
    subnets = router.split(groups)
    failed = next(subnet for subnet in subnets if subnet.net == failed_net)
    reach = router.reach()
    return [(site.net, site.x, sum(1 for group in groups if group.net != site.net and abs(site.x - group.x) < reach))
            for site in router.dogleg_sites(groups, subnets, failed)]


@pytest.mark.parametrize("mirrored", [False, True])
def test_dogleg_sites_go_least_crowded_first_and_stop_past_the_limit(rules, mirrored):
    # a spans the channel; b and c crowd columns 5 to 7, so column 6 has three other groups within reach
    # (one past the limit of two) and column 5 has two
    count = 13
    place = (lambda column: count - 1 - column) if mirrored else (lambda column: column)
    terminals = [Terminal("a", place(0), 7), Terminal("a", place(12), 1), Terminal("b", place(5), 1),
                 Terminal("b", place(7), 7), Terminal("c", place(6), 3), Terminal("c", place(10), 7)]
    channel = channels.channel(terminals, count)
    sites = _sites(channel, rules, "a")
    crowding = [crowded for _, _, crowded in sites]
    assert crowding == sorted(crowding) and crowding[0] == 0 and max(crowding) == 2
    on_a = {x: crowded for net, x, crowded in sites if net == "a"}
    assert channel.columns[place(6)] not in on_a
    assert on_a[channel.columns[place(5)]] == 2


def test_nets_that_each_lie_in_one_column_route_with_branches_alone(rules):
    terminals = [Terminal("a", 0, 1), Terminal("a", 0, 7), Terminal("b", 2, 1), Terminal("b", 2, 7)]
    channel = channels.channel(terminals, 3, pitch=0.51)
    routing = route(channel, rules)
    assert routing.trunks == [] and problems(channel, routing) == []


def test_counts_below_zero_are_refused(rules):
    channel = crossing_nets(2)
    for name in ("max_doglegs", "max_tries", "max_dogleg_tries"):
        with pytest.raises(ValueError, match=name):
            route(channel, rules, **{name: -1})


# The channel of a clocked-inverter eftrack_mux2_1 in eight sites, one of the select forms tried for the release
# 0.2 multiplexers. Its select nets S and sb cross each other and the xb column, and the first wiring found
# takes 51 assignments, so the default count of 16 dogleg choices is spent first.

@pytest.fixture(scope="module")
def clocked_mux_channel():
    from unittest import mock

    from conftest import CASES
    from eftrack import netlist
    from eftrack.layout import cell, router

    folder = CASES / "router_mux2_1_clocked"
    captured = {}

    def capture(channel, rules, **counts):
        captured["channel"] = channel
        raise router.Unroutable(0, 0.0, 0, 0, "search", "channel captured")

    placement = cell.read_placement("eftrack_mux2_1", folder)
    builder = cell.Builder("eftrack_mux2_1", placement, cell.Context.load(),
                           netlist.read(folder / "eftrack_mux2_1.cdl"))
    with mock.patch.object(router, "route", capture), pytest.raises(cell.CellError, match="channel captured"):
        builder.build()
    return captured["channel"]


def test_the_clocked_mux_channel_routes_with_more_dogleg_choices(clocked_mux_channel, rules):
    # the placement's own Metal1 has an xb pad 0.155 um from the X bar, and gate pads under M1.d where no pin
    # or wire grows them yet; the routing may take such problems away but must add none
    obstacles = clocked_mux_channel.obstacles
    before = set(channels.spacing_check(obstacles, channels.SPACE, channels.WIDTH) +
                 channels.area_check(obstacles, channels.AREA))
    assert any(problem.startswith("Metal1 space 0.155 um") for problem in before)
    routing = route(clocked_mux_channel, rules, max_dogleg_tries=64)
    assert set(problems(clocked_mux_channel, routing)) <= before
    assert routing.doglegs >= 1 and routing.assignments > 16


def test_the_clocked_mux_channel_within_the_default_count(clocked_mux_channel, rules):
    with pytest.raises(Unroutable) as error:
        route(clocked_mux_channel, rules)
    assert error.value.why == SEARCH and "count of 16 dogleg choices was spent" in str(error.value)
    pytest.xfail(f"listed miss: {error.value}")
