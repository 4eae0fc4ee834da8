"""The router's benchmark (tests/router_bench.py) and dogleg site study (tests/dogleg_study.py)."""

import pytest

import channels
import dogleg_study
import router_bench
from eftrack.layout.router import route


def test_the_bench_counts_each_outcome_by_open_and_blocked():
    results = [(0, False, "routed", "", 0), (1, False, "routed", "", 1), (2, False, "search", "x", 0),
               (0, True, "density", "y", 0), (1, True, "wrong", "z", 0)]
    lines = router_bench.table(results).splitlines()
    assert lines[1].split() == ["open", "2", "0", "0", "0", "1", "0"]
    assert lines[2].split() == ["blocked", "0", "1", "1", "0", "0", "0"]
    assert lines[3] == "routed with doglegs: 0: 1, 1: 1"


def test_the_bench_refuses_an_outcome_it_does_not_know_and_an_empty_range():
    with pytest.raises(SystemExit, match="unknown outcome"):
        router_bench.table([(0, False, "maybe", "", 0)])
    with pytest.raises(SystemExit):
        router_bench.main(["0", "0"])
    with pytest.raises(SystemExit):
        router_bench.main(["zero"])


def test_the_bench_gives_each_channel_the_outcome_of_the_router():
    results = router_bench.run(0, 1, 1)
    assert [(seed, blocked) for seed, blocked, *_ in results] == [(0, False), (0, True)]
    assert results == [channels.outcome((0, False)), channels.outcome((0, True))]


def test_the_study_skips_channels_whose_first_assignment_routes_or_that_fail_before_it():
    assert dogleg_study.study((0, False)) is None
    assert channels.outcome((2, True))[2] == "density"
    assert dogleg_study.study((2, True)) is None


def test_the_study_finds_the_dogleg_the_router_offers_first(rules):
    seed, blocked, tried, routes, rank = dogleg_study.study((20261257, False))
    assert (seed, blocked) == (20261257, False)
    assert tried >= routes >= 1 and rank == 1
    # the router itself: its first assignment, then one with the first site offered
    assert route(channels.generated(20261257), rules).assignments == rank + 1


def test_the_study_refuses_unpaired_or_negative_ranges():
    for argv in (["0"], ["0", "40", "5"], ["-1", "4"], ["0", "4", "--workers", "0"]):
        with pytest.raises(SystemExit):
            dogleg_study.main(argv)
