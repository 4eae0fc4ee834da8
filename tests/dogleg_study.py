"""Dogleg site study: for each generated channel whose first assignment finds no track, try every
single-dogleg site (every subnet, every column and half column inside it, crowded or not) and report how
many channels one dogleg routes, and where the first site that routes stands in the order the router
offers its sites. A study that informs the router's site order, not a test.

    .venv/bin/python tests/dogleg_study.py 0 40 20261000 100     # FIRST COUNT pairs of seed ranges
"""

import argparse
import multiprocessing
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import channels  # noqa: E402
from eftrack.layout import router as module  # noqa: E402

_RULES = []


def study(job):
    """(seed, blocked) -> None if the first assignment routes or the channel fails before it, else
    (seed, blocked, sites tried, sites that route, rank of the first that routes in the router's order or None)."""
    seed, blocked = job
    if not _RULES:
        from eftrack import rules as kit_rules
        _RULES.append(kit_rules.load())
    channel = channels.generated(seed, blocked=blocked)
    router = module._Router(channel, _RULES[0], 8, 400, 0)
    try:
        groups, subnets, graph, attached = router.untangle(module._groups(channel))
        router.check_density(groups, subnets)
    except module.Unroutable:
        return None
    placed, _, failed, _ = router.assign(groups, subnets, graph, attached)
    if placed is not None:
        return None

    routes = set()
    tried = 0
    for subnet in subnets:
        for column, x in router.inside(groups, subnet):
            trial = groups + [module._Group(subnet.net, x, column, (), dogleg=True)]
            parts = router.split(trial)
            constraint, joined = router.constraints(trial, parts)
            tried += 1
            if router.assign(trial, parts, constraint, joined)[0] is not None:
                routes.add((subnet.net, round(x, 6)))
    offered = [(site.net, round(site.x, 6)) for site in router.dogleg_sites(groups, subnets, failed)]
    rank = next((position + 1 for position, site in enumerate(offered) if site in routes), None)
    return seed, blocked, tried, len(routes), rank


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dogleg_study.py")
    parser.add_argument("ranges", nargs="+", type=int, help="FIRST COUNT pairs of seeds")
    parser.add_argument("--workers", type=int, default=8)
    options = parser.parse_args(argv)
    if len(options.ranges) % 2 or any(value < 0 for value in options.ranges) or options.workers < 1:
        parser.error("give FIRST COUNT pairs of seeds and at least one worker")
    pairs = list(zip(options.ranges[::2], options.ranges[1::2]))
    jobs = [(seed, blocked) for first, count in pairs for seed in range(first, first + count)
            for blocked in (False, True)]
    with multiprocessing.get_context("fork").Pool(options.workers) as pool:
        results = [result for result in pool.map(study, jobs, chunksize=1) if result is not None]
    seeds = ", ".join(f"{first} to {first + count - 1}" for first, count in pairs)
    routed = [result for result in results if result[3]]
    print(f"seeds {seeds}, open and blocked: {len(results)} channels find no track in their first assignment")
    print(f"one dogleg somewhere routes {len(routed)} of them")
    ranks = [result[4] for result in routed if result[4] is not None]
    for limit in (1, 4, 8, 16, 32):
        print(f"  the router's order reaches {sum(1 for rank in ranks if rank <= limit)} within {limit} site(s)")
    print(f"  {len(routed) - len(ranks)} route only through a site the router does not offer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
