"""Command line: `wunoise study`, `wunoise states`, and the checks."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .kit import DEFAULT_CELLS, KitError
from .runner import SimError


def _study(args: argparse.Namespace) -> int:
    import pandas as pd

    from . import report
    from .study import StudyConfig, run_rules, run_truth

    cfg = StudyConfig(out=Path(args.out), cells=tuple(args.cells), pins=tuple(args.pins) if args.pins else None,
                      corner=args.corner, jobs=args.jobs, shapes=args.shapes, cache=not args.no_cache,
                      progress=not args.quiet)
    stats = run_truth(cfg)
    d = cfg.corner_dir
    sections = [report.truth_section(pd.read_csv(d / "curves.csv"), pd.read_csv(d / "shapes.csv"),
                                     pd.read_csv(d / "widths.csv"))]
    sections.append(report.rules_section(d, run_rules(cfg)))
    path = report.write_report(d, sections)
    print(json.dumps(stats))
    print(f"wrote {d / 'curves.csv'}, {d / 'shapes.csv'}, {path}")
    return 0


def _states(args: argparse.Namespace) -> int:
    from .stimulus import held_states
    print("| cell | victim pin | state | stored | glitch | held levels of the inputs |")
    print("|---|---|---|---|---|---|")
    for cell in args.cells:
        for st in held_states(cell):
            levels = " ".join(f"{k}={v}" for k, v in sorted(st.hold.items()))
            sense = "rising from 0" if st.polarity == "low" else "falling from VDD"
            print(f"| {cell} | {st.pin} | {st.state} | {st.stored} | {sense} | {levels} |")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="wunoise", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("study", help="glitch truth, rules and Liberty for the cells")
    s.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    s.add_argument("--pins", nargs="+", help="only these victim pins")
    s.add_argument("--corner", default="typ")
    s.add_argument("--out", default="out")
    s.add_argument("--jobs", type=int, default=None, help="parallel ngspice workers (default: all cores)")
    s.add_argument("--shapes", type=int, default=400, help="evaluation shapes per cell/pin/state")
    s.add_argument("--no-cache", action="store_true")
    s.add_argument("--quiet", action="store_true", help="no progress bar")
    s.set_defaults(fn=_study)

    s = sub.add_parser("states", help="print the held-state table")
    s.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    s.set_defaults(fn=_states)

    args = p.parse_args(argv)
    try:
        return args.fn(args)
    except (KitError, SimError, KeyError, FileNotFoundError) as exc:
        print(f"wunoise: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
