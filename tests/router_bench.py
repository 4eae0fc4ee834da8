"""Router benchmark: routes generated channels and counts what comes back, each routing checked by
channels.problems() apart from the router. A count, not a timed test.

    .venv/bin/python tests/router_bench.py                 # the tests' channels: seeds 0 to 39, open and blocked
    .venv/bin/python tests/router_bench.py 20262000 200    # 200 seeds from 20262000, open and blocked
"""

import argparse
import multiprocessing
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import channels  # noqa: E402

KINDS = ("routed", "wrong", "density", "cycle", "search", "unroutable")


def run(first, count, workers):
    jobs = [(seed, blocked) for seed in range(first, first + count) for blocked in (False, True)]
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        return pool.map(channels.outcome, jobs, chunksize=1)


def table(results):
    counts = Counter((blocked, kind) for _, blocked, kind, _, _ in results)
    unknown = sorted({kind for _, kind in counts} - set(KINDS))
    if unknown:
        raise SystemExit(f"router_bench: unknown outcome(s) {', '.join(unknown)}")
    lines = ["channels  " + "  ".join(f"{kind:>10}" for kind in KINDS)]
    for blocked in (False, True):
        lines.append(f"{'blocked' if blocked else 'open':<8}  "
                     + "  ".join(f"{counts[(blocked, kind)]:>10}" for kind in KINDS))
    doglegs = Counter(number for _, _, kind, _, number in results if kind == "routed")
    lines.append("routed with doglegs: " + ", ".join(f"{number}: {doglegs[number]}" for number in sorted(doglegs)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="router_bench.py")
    parser.add_argument("first", nargs="?", type=int, default=0, help="first seed (default 0)")
    parser.add_argument("count", nargs="?", type=int, default=40, help="number of seeds (default 40)")
    parser.add_argument("--workers", type=int, default=8, help="processes, one channel each at a time")
    parser.add_argument("--list", action="store_true", help="print every channel that does not route clean")
    options = parser.parse_args(argv)
    if options.count < 1 or options.workers < 1:
        parser.error("count and workers must be at least 1")
    results = run(options.first, options.count, options.workers)
    print(f"seeds {options.first} to {options.first + options.count - 1}, each open and with a blocked stretch")
    print(table(results))
    if options.list:
        for seed, blocked, kind, text, _ in results:
            if kind != "routed":
                print(f"{seed} {'blocked' if blocked else 'open'} {kind}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
