"""The command line's argument types, its one-line parse errors and the flags several
subcommands declare alike (wunoise/cli.py builds the parser from them)."""
from __future__ import annotations

import argparse
from typing import Callable, NoReturn

from .flows.study import MAX_SHAPES
from .kit.extract import VIEWS
from .kit.pdk import DEFAULT_CELLS


def count(low: int, high: int | None = None, why: str = "") -> Callable[[str], int]:
    def parse(text: str) -> int:
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < low:
            raise argparse.ArgumentTypeError(f"must be at least {low}, got {value}")
        if high is not None and value > high:
            raise argparse.ArgumentTypeError(f"must be at most {high} ({why}), got {value}")
        return value
    return parse


# Checked while parsing, before any stage runs: `--shapes 0` replaced shapes.csv with an
# empty file and then crashed, `--jobs 0` silently meant every core, `--shapes 100000000`
# grew to 3 GB before its first run.
at_least_1, at_least_0 = count(1), count(0)
SHAPES_WHY = f"650 B each held at once, {MAX_SHAPES} on 74 held states is 0.96 GB: flows/study.MAX_SHAPES"
shapes_count = count(1, MAX_SHAPES, SHAPES_WHY)
# An SRAM width is a bisection per source and alignment (per pin for sram-pins), all listed
# before the first run: 200 puts neighbours of the log grid 2.7 % apart (25x the default).
MAX_WIDTHS = 200


class Parser(argparse.ArgumentParser):
    """Bad arguments are one line, `wunoise: error: ...`, like every other error."""

    def error(self, message: str) -> NoReturn:
        self.exit(2, f"wunoise: error: {self.prog}: {message} (see {self.prog} --help)\n")


VIEW_HELP = ("plain: the kit's schematic netlists (default); extracted: magic-extracted, LVS-checked layout "
             "netlists with parasitic capacitance, results under <out>/extracted/")


# Flags several subcommands declare alike, added in the order named (the help lists them so).
FLAGS: dict[str, Callable[[argparse.ArgumentParser], object]] = {
    "cells": lambda s: s.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS)),
    "corner": lambda s: s.add_argument("--corner", default="typ"),
    "out": lambda s: s.add_argument("--out", default="out"),
    "jobs": lambda s: s.add_argument("--jobs", type=at_least_1, default=None),
    "quiet": lambda s: s.add_argument("--quiet", action="store_true"),
    "view": lambda s: s.add_argument("--view", choices=VIEWS, default="plain", help=VIEW_HELP),
    "no_cache": lambda s: s.add_argument("--no-cache", action="store_true"),
}


def flags(s: argparse.ArgumentParser, *names: str) -> None:
    for name in names:
        FLAGS[name](s)
