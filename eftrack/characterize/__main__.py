"""python -m eftrack.characterize: every drawn cell with a function at every corner of the sign-off limits."""

import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from eftrack import ROOT, conditions
from eftrack import library
from eftrack import rules
from eftrack.characterize import run, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eftrack.characterize")
    parser.add_argument("--workers", type=int, default=os.cpu_count(),
                        help="ngspice runs at once (default: the core count)")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the netlists that signoff extract writes")
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("cells", nargs="*", help="cells (default: every drawn cell with a function)")
    options = parser.parse_args(argv)

    entries = library.load()
    names = options.cells or [name for name in library.drawn(entries)
                              if entries[name]["kind"] in library.CHARACTERISED]
    unknown = [name for name in names if name not in entries]
    if unknown:
        parser.error(f"not in cells/library.yaml: {', '.join(unknown)}")

    out = Path(options.out)
    started = time.monotonic()
    pool = run.Pool(options.workers)
    try:
        corners = conditions.corners()
        jobs = []
        for corner in corners:
            for name in names:
                folder = out / corner.name / name
                shutil.rmtree(folder, ignore_errors=True)
                jobs.append(run.Job(name, entries[name], corner, Path(options.extracted) / f"{name}.spice",
                                    folder))
        results = run.characterize(jobs, pool)
    except (spice.CharError, rules.RuleError, ValueError, FileNotFoundError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        path = out / "results" / result["corner"] / f"{result['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
    seconds = time.monotonic() - started
    summary = {"cells": names, "corners": [corner.name for corner in corners], "runs": pool.runs,
               "workers": pool.workers, "cores": os.cpu_count(), "seconds": round(seconds, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"characterisation: {pool.runs} ngspice runs of {len(names)} cells at {len(corners)} corners, "
          f"{pool.workers} workers on {os.cpu_count()} cores, {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
