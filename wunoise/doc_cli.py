"""docs/cli.md, generated from the `wunoise` argument parser: every subcommand, its arguments,
their defaults and help, as `wunoise <command> --help` gives them.

    python -m wunoise.doc_cli            # rewrite docs/cli.md
    python -m wunoise.doc_cli --check    # exit 1 when docs/cli.md differs from the parser

The parser is built inside cli.main, so it is taken from there: main runs with
ArgumentParser.parse_args replaced by a function that hands the parser back before anything
is parsed or run. tests/test_docs.py fails when the committed page is stale.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from unittest import mock

from wunoise import cli
from wunoise.files import write_text

PAGE = Path(__file__).resolve().parent.parent / "docs" / "cli.md"


class _Parser(Exception):
    """Carries the parser out of cli.main."""


def parser() -> argparse.ArgumentParser:
    """The `wunoise` parser as cli.main builds it."""
    def hand_back(self: argparse.ArgumentParser, *args: object, **kwargs: object) -> None:
        raise _Parser(self)

    with mock.patch.object(argparse.ArgumentParser, "parse_args", hand_back):
        try:
            cli.main([])
        except _Parser as found:
            return found.args[0]
    raise RuntimeError("cli.main returned without parsing its arguments")


def _subcommands(p: argparse.ArgumentParser) -> tuple[dict[str, argparse.ArgumentParser], dict[str, str]]:
    """Each subcommand's parser and its one-line help, in the order they were added."""
    for action in p._actions:
        if isinstance(action, argparse._SubParsersAction):
            helps = {a.dest: a.help or "" for a in action._choices_actions}
            return dict(action.choices), helps
    raise RuntimeError("the wunoise parser has no subcommands")


def _help(action: argparse.Action, prog: str) -> str:
    """The help text as argparse prints it (%% and %(default)s expanded)."""
    if not action.help:
        return ""
    params = dict(vars(action), prog=prog)
    if isinstance(action.choices, (list, tuple)):
        params["choices"] = ", ".join(map(str, action.choices))
    return action.help % params


def _metavar(action: argparse.Action) -> str:
    if action.choices is not None and action.metavar is None:
        name = "{" + ",".join(map(str, action.choices)) + "}"
    else:
        name = action.metavar or (action.dest.upper() if action.option_strings else action.dest)
    nargs = action.nargs
    if nargs == 0:
        return ""
    if nargs is None:
        return name
    if nargs == "?":
        return f"[{name}]"
    if nargs == "*":
        return f"[{name} ...]"
    if nargs == "+":
        return f"{name} [{name} ...]"
    return " ".join([name] * int(nargs))


def _default(action: argparse.Action) -> str:
    if action.nargs == 0 or action.default is None or action.required:
        return ""
    if isinstance(action.default, (list, tuple)):
        return " ".join(map(str, action.default)) if action.default else "(none)"
    return str(action.default)


def _cell(text: str) -> str:
    """Table-cell text: a '|' would end the cell, a '<' start an HTML tag (hiding `<cell>`)."""
    return text.replace("|", "\\|").replace("<", "\\<").replace("\n", " ")


def _arguments(sub: argparse.ArgumentParser, prog: str) -> list[str]:
    rows = ["| argument | default | what |", "|---|---|---|"]
    for action in sub._actions:
        if isinstance(action, (argparse._HelpAction, argparse._SubParsersAction)):
            continue
        name = ", ".join(action.option_strings) or action.dest
        metavar = _metavar(action)
        shown = f"`{name} {metavar}`" if metavar and action.option_strings else f"`{metavar or name}`"
        rows.append(f"| {_cell(shown)} | {_cell(_default(action))} | {_cell(_help(action, prog))} |")
    return rows


def markdown(p: argparse.ArgumentParser | None = None) -> str:
    """The whole page."""
    p = p or parser()
    subs, helps = _subcommands(p)
    lines = ["# The `wunoise` command", "",
             "Generated from the argument parser by `python -m wunoise.doc_cli`; do not edit by hand "
             "(tests/test_docs.py fails when this page and the parser differ).", "",
             (p.description or "").strip(), "",
             "Every error is one line, `wunoise: error: ...`, with exit status 2; a check that fails "
             "ends its command with status 1 ([the engine and the exit status](engine.md#exit-status)).", "",
             "| command | what |", "|---|---|"]
    lines += [f"| [`{name}`](#wunoise-{name}) | {_cell(helps.get(name, ''))} |" for name in subs]
    lines += ["", "Before the command, `wunoise [--config PATH] <command> ...`:", ""] + _arguments(p, "wunoise")
    for name, sub in subs.items():
        prog = f"wunoise {name}"
        lines += ["", f"## wunoise {name}", "", _cell(helps.get(name, "")), ""]
        lines += _arguments(sub, prog)
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    args = argv if argv is not None else sys.argv[1:]
    text = markdown()
    if args == ["--check"]:
        if not PAGE.is_file() or PAGE.read_text() != text:
            print(f"{PAGE} is stale: run python -m wunoise.doc_cli", file=sys.stderr)
            return 1
        return 0
    if args:
        print("usage: python -m wunoise.doc_cli [--check]", file=sys.stderr)
        return 2
    PAGE.parent.mkdir(exist_ok=True)
    write_text(PAGE, text)
    print(f"wrote {PAGE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
