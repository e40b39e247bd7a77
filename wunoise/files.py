"""Files replaced whole, and read back checked.

Every file wunoise writes goes through replace_atomically (or write_text, write_json,
write_figure, copy_file on top of it): written to a temporary name unique to the writing
process and thread, then renamed, so a reader, a killed run or a full disk leaves the old file
or the new one, never a part, and two writers never share a temporary file (a fixed
`shapes.tmp` made two identical runs collide). A write that fails is an OSError naming the
file (Python's own names none: "[Errno 28] No space left on device" alone)."""
from __future__ import annotations

import itertools
import json
import os
import shutil
import threading
from pathlib import Path
from typing import Callable, Sequence

import numpy as np


def replace_atomically(path: Path, write: Callable[[Path], None]) -> None:
    """write(tmp) fills a temporary file beside path, which then replaces path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # no suffix of path's own: a glob for *.csv or *.lib never picks up a killed run's leftover
    tmp = path.with_name(f".{path.name}.{os.getpid()}-{threading.get_ident()}.tmp")
    try:
        write(tmp)
        os.replace(tmp, path)
    except BaseException as exc:
        tmp.unlink(missing_ok=True)
        # name path, not the temporary file; an error naming another file (a copy's source) stays
        if isinstance(exc, OSError) and exc.errno is not None and exc.filename in (None, tmp, str(tmp)):
            raise OSError(exc.errno, f"cannot write {path}: {exc.strerror or exc}") from exc
        raise


def write_text(path: Path, text: str) -> None:
    replace_atomically(path, lambda tmp: tmp.write_text(text))


def write_json(path: Path, data: object, indent: int | None = 1) -> None:
    write_text(path, json.dumps(data, indent=indent))


def write_figure(path: Path, fig, **savefig) -> None:
    """A matplotlib figure; the format is path's suffix (the temporary name has none)."""
    replace_atomically(path, lambda tmp: fig.savefig(tmp, format=Path(path).suffix[1:], **savefig))


def copy_file(src: Path, dst: Path) -> None:
    replace_atomically(dst, lambda tmp: shutil.copyfile(src, tmp))


def move_aside(path: Path) -> Path:
    """Rename an unreadable file or folder to <name>.bad-<n> (the first n free): kept for a
    look, out of the way of the one made again. Returns the new name."""
    for n in itertools.count(1):
        aside = path.with_name(f"{path.name}.bad-{n}")
        if os.path.lexists(aside):
            continue
        try:
            os.rename(path, aside)
        except FileNotFoundError:
            if os.path.lexists(path):
                raise
            return aside  # another thread or run moved it meanwhile
        except OSError as exc:
            raise OSError(exc.errno, f"cannot move {path} aside to {aside.name}: {exc.strerror}") from exc
        return aside
    raise AssertionError("unreachable")


class InputError(ValueError):
    """An input file that is there but cannot be read as what it must be: one line naming it."""


def read_csv(path: Path, numbers: Sequence[str] = (), flags: Sequence[str] = (), texts: Sequence[str] = ()):
    """A result CSV another stage wrote, checked before anything is computed from it: it must
    exist (FileNotFoundError naming it), parse, hold every named column, and every value of
    `numbers` must be a number (NaN allowed: a blank cell is the writer's "none"), of `flags`
    True/False, of `texts` non-blank. A truncated or garbled file is an InputError naming the
    file, the column and the first bad row (1 = the first data line)."""
    import pandas as pd

    if not Path(path).is_file():
        raise FileNotFoundError(f"no such file: {path}")
    try:
        df = pd.read_csv(path, keep_default_na=False, na_values=[""])  # only a blank cell is "none": "n/a" is text
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: not a readable CSV ({str(exc).splitlines()[0]})") from None
    missing = [c for c in (*numbers, *flags, *texts) if c not in df.columns]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    for col in numbers:
        values = pd.to_numeric(df[col], errors="coerce")
        bad = values.isna() & df[col].notna()
        if bad.any():
            k = int(bad.to_numpy().argmax())
            raise InputError(f"{path} row {k + 1}: {col} {df[col].iloc[k]!r} is not a number")
        df[col] = values.astype(float)
    for col in flags:
        bad = ~df[col].map(lambda v: isinstance(v, (bool, np.bool_)) or str(v) in ("True", "False"))
        if bad.any():
            k = int(bad.to_numpy().argmax())
            raise InputError(f"{path} row {k + 1}: {col} {df[col].iloc[k]!r} is not True or False")
        df[col] = df[col].map(lambda v: v is True or v is np.True_ or str(v) == "True").astype(bool)
    for col in texts:
        bad = df[col].isna() | (df[col].astype(str).str.strip() == "")
        if bad.any():
            raise InputError(f"{path} row {int(bad.to_numpy().argmax()) + 1}: {col} is blank")
    return df


def read_text(path: Path, what: str = "file") -> str:
    """A text input (a Liberty, SPEF or SPICE file): missing is a FileNotFoundError, a byte that
    is not UTF-8 text or a NUL (a binary file, or garbage in a text one) an InputError naming
    the file and the line of the first such byte."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no such {what}: {path}")
    data = path.read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError as exc:
        bad = exc.start
        if b"\0" in data[:bad]:
            bad = data.index(b"\0")
    else:
        if "\0" not in text:
            return text
        bad = data.index(b"\0")  # valid UTF-8, but no text file holds a NUL
    line, column = data.count(b"\n", 0, bad) + 1, bad - data.rfind(b"\n", 0, bad)
    raise InputError(f"{path}:{line}: not a text {what}: byte 0x{data[bad]:02x} at column {column}")


def read_json(path: Path) -> object:
    """A JSON file another stage wrote: missing is a FileNotFoundError, unreadable an
    InputError, both naming it."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no such file: {path}")
    try:
        return json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: not JSON ({exc})") from None
