"""Result files replaced whole, and read back checked.

Replaced whole: written to a temporary name unique to the writing process and
thread, then renamed, so a reader or a killed run sees the old file or the new one, and two
writers never share a temporary file (a fixed `shapes.tmp` made two identical runs collide)."""
from __future__ import annotations

import os
import threading
from pathlib import Path
from typing import Callable, Sequence

import numpy as np


def replace_atomically(path: Path, write: Callable[[Path], None]) -> None:
    """write(tmp) fills a temporary file beside path, which then replaces path."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}-{threading.get_ident()}.tmp")
    try:
        write(tmp)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise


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
    import json

    if not Path(path).is_file():
        raise FileNotFoundError(f"no such file: {path}")
    try:
        return json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: not JSON ({exc})") from None
