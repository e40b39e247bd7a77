"""A Liberty file read checked before liberty-parser sees it: text, whole, nothing defined twice.

liberty-parser keeps no line numbers and takes a second cell, pin or table of the same name
without a word (the readers then crashed, or blamed another file). Here the file is read
as text (files.read_text: a byte that is not text is refused), its groups are outlined with
their lines, and each of these is an InputError naming the file and line:
- a group the file ends inside (a file cut short) or a '}' that closes none;
- a cell twice in the library, a pin or bus twice in a cell, a table (any group) twice in a
  timing group, or two timing groups of a pin with the same related_pin, timing_type and
  when that hold the same table;
- whatever liberty-parser cannot read (its own line).
The shipped libraries of every corner pass (tests/test_bad_readers.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..files import InputError, read_text

# comments, strings (with escapes), braces and ends of statements, and the text between them
_TOKEN = re.compile(r'/\*.*?(?:\*/|\Z)|//[^\n]*|"(?:\\.|[^"\\])*"?|[{};]|[^{};"/]+|/', re.S)
_SIMPLE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*:(.*)", re.S)  # name : value


@dataclass
class Group:
    """One group of the file: `kind (name) {` on `line`, its simple attributes (name -> value,
    line) and its groups in order."""
    kind: str
    name: str
    line: int
    attributes: dict[str, tuple[str, int]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def children(self, *kinds: str) -> list["Group"]:
        return [g for g in self.groups if g.kind in kinds]

    def value(self, name: str) -> str:
        return self.attributes.get(name, ("", 0))[0]


def _head(statement: str) -> tuple[str, str]:
    """`cell ("x")` -> (cell, x)."""
    m = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*(?:\((.*)\))?\s*", statement, re.S)
    if not m:
        return statement.strip(), ""
    return m.group(1), (m.group(2) or "").strip().strip('"').strip()


def outline(path: Path, text: str) -> Group:
    """The groups of the file under a root group (kind ''); unbalanced braces are an InputError."""
    root = Group("", "", 0)
    stack, line, statement, start = [root], 1, [], 1
    for m in _TOKEN.finditer(text):
        tok = m.group(0)
        if tok == "{":
            kind, name = _head("".join(statement))
            stack[-1].groups.append(Group(kind, name, start))
            stack.append(stack[-1].groups[-1])
            statement = []
        elif tok == "}":
            if len(stack) == 1:
                raise InputError(f"{path}:{line}: not readable Liberty: this '}}' closes no group")
            stack.pop()
            statement = []
        elif tok == ";":
            simple = _SIMPLE.fullmatch("".join(statement))
            if simple:
                value = simple.group(2).strip().strip('"')
                stack[-1].attributes.setdefault(simple.group(1), (value, start))
            statement = []
        elif not tok.startswith(("/*", "//")) and (statement or tok.strip()):
            if not statement:  # the statement's line: that of its first word
                start = line + tok[:len(tok) - len(tok.lstrip())].count("\n")
            statement.append(tok)
        line += tok.count("\n")
    if len(stack) > 1:
        inside = " ".join(f"{g.kind} ({g.name})" for g in stack[2:] or stack[1:])
        raise InputError(f"{path}:{line}: not readable Liberty: the file ends inside {inside} opened on line "
                         f"{stack[-1].line} (cut short?)")
    return root


def _once(path: Path, items: list[tuple[object, Group, str]]) -> None:
    """items: (key, group, what); a key met twice is an InputError at the second's line."""
    first: dict[object, Group] = {}
    for key, g, what in items:
        if key in first:
            raise InputError(f"{path}:{g.line}: {what} again (first on line {first[key].line}): "
                             "a Liberty defines each once")
        first[key] = g


def check_unique(path: Path, root: Group) -> None:
    """No cell, pin, bus or table defined twice (see the module's docstring)."""
    for lib in root.children("library"):
        cells = lib.children("cell")
        _once(path, [(c.name, c, f"cell ({c.name})") for c in cells])
        for cell in cells:
            pins = cell.children("pin", "bus")
            _once(path, [(p.name, p, f"{cell.name}: {p.kind} ({p.name})") for p in pins])
            for pin in pins:
                timing = pin.children("timing") + [t for b in pin.children("pin") for t in b.children("timing")]
                for t in timing:
                    _once(path, [(g.kind, g, f"{cell.name}/{pin.name} timing ({_arc(t)}): {g.kind}")
                                 for g in t.groups])
                _once(path, [((_arc(t), g.kind), g, f"{cell.name}/{pin.name} {g.kind} of timing ({_arc(t)})")
                             for t in timing for g in t.groups])


def _arc(t: Group) -> str:
    """A timing group's key as the readers take it: a missing timing_type is combinational."""
    return ", ".join(f"{k} {t.value(k) or ('combinational' if k == 'timing_type' else '')}"
                     for k in ("related_pin", "timing_type", "when") if t.value(k) or k == "timing_type")


@lru_cache(maxsize=16)
def _checked(path: Path, text: str) -> Group:
    """The outline of one text of the file, checked: ~0.15 s for the kit's library, read by
    several stages of one run; keyed by the text itself, so a file rewritten is checked again."""
    root = outline(path, text)
    check_unique(path, root)
    return root


def read_checked(path: Path) -> tuple[str, Group]:
    """The file's text and outline, checked (an InputError naming file and line otherwise)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no such Liberty file: {path}")
    text = read_text(path, "Liberty file")
    return text, _checked(path, text)


def library_group(path: Path) -> Group:
    """The file's library group (one, or an InputError)."""
    root = read_checked(path)[1]
    libs = root.children("library")
    if len(libs) != 1:
        raise InputError(f"{path}:1: not readable Liberty: {len(libs)} library groups, want one")
    return libs[0]


def parse(path: Path):  # -> liberty.types.Group
    """liberty-parser's reading of the checked file; what it cannot read is an InputError
    naming the file and the line it stopped at."""
    from liberty.parser import parse_liberty

    text, _ = read_checked(path)
    try:
        return parse_liberty(text)
    except Exception as exc:  # liberty-parser raises its own and lark's exceptions
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        m = re.match(r"Error on line (\d+)(.*)", first)
        where = f"{path}:{m.group(1)}" if m else f"{path}:1"
        raise InputError(f"{where}: not readable Liberty: {first}") from None
