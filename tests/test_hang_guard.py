"""No run of an outside tool is bounded by seconds but by the one hang guard (sim/counts.py,
24 h, against a wedged process): magic, netgen and magic on the SRAM GDS stopped by it are
one-line errors naming the command and the log, never a verdict; and no other wall-clock limit
is given to a subprocess anywhere in wunoise/ (ngspice's by count: tests/test_counts.py; sta
and yosys: tests/test_exits_verdicts.py)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from wunoise.kit.pdk import KitError
from wunoise.sim.counts import HANG_GUARD_S
from wunoise.sram import capacitance
from wunoise.tools import magic
from wunoise.tools.netgen import run_lvs
from wunoise.tools.opensta import CheckError

from conftest import ROOT

GUARD = "hung, no end in 86400 s, the hang guard (not a verdict)"


def _hung(cmd, **kw):
    """subprocess.run as it ends when the hang guard (24 h, and no shorter limit) has passed."""
    assert kw.get("timeout") == HANG_GUARD_S == 24 * 3600, kw.get("timeout")
    raise subprocess.TimeoutExpired(cmd, kw["timeout"], output="partial output\n", stderr=None)


def test_magic_stopped_by_the_hang_guard_names_the_script_and_keeps_its_log(tmp_path, monkeypatch):
    rc = tmp_path / "kit.magicrc"
    rc.write_text("# a magicrc\n")
    monkeypatch.setattr(subprocess, "run", _hung)
    with pytest.raises(CheckError) as exc:
        magic.run_magic("extract_cell.tcl", rc, tmp_path / "work", {})
    assert str(exc.value) == f"magic extract_cell.tcl: {GUARD} (log {tmp_path / 'work' / 'magic.log'})"
    assert (tmp_path / "work" / "magic.log").read_text() == "partial output\n"


def test_magic_version_stopped_by_the_hang_guard_is_an_error(monkeypatch):
    magic.magic_version.cache_clear()
    monkeypatch.setattr(subprocess, "run", _hung)
    with pytest.raises(CheckError, match=rf"^magic --version: {re.escape(GUARD)}$"):
        magic.magic_version()
    magic.magic_version.cache_clear()


def test_netgen_stopped_by_the_hang_guard_names_the_layout_and_keeps_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", _hung)
    layout = tmp_path / "lvs.spice"
    with pytest.raises(CheckError) as exc:
        run_lvs(layout, "sg13g2_dlhq_1", tmp_path / "ref.spice", "sg13g2_dlhq_1", tmp_path / "setup.tcl", tmp_path / "w")
    assert str(exc.value) == f"netgen lvs {layout} sg13g2_dlhq_1: {GUARD} (log {tmp_path / 'w' / 'netgen.log'})"
    assert (tmp_path / "w" / "netgen.log").read_text() == "partial output\n"


def test_sram_magic_stopped_by_the_hang_guard_names_the_script_and_folder(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", _hung)
    with pytest.raises(capacitance.ExtractionError) as exc:
        capacitance.column_cell(kit, "RM_IHPSG13_1P_64x64_c2_bm_bist", tmp_path)
    assert isinstance(exc.value, KitError)
    assert str(exc.value) == f"magic sram_cells.tcl in {tmp_path}: {GUARD}"


# A limit in wunoise/: `timeout=` and the rest of its line.
_TIMEOUT = re.compile(r"\btimeout=(.*)")
# The only limits allowed: the hang guard, and the worker's wait for ngspice's next line, which
# runs out at the same guard (sim/ngspice.Ngspice.command's deadline).
ALLOWED = {"HANG_GUARD_S", "max(0.0, deadline - time.monotonic())"}


def limits(package: Path) -> list[str]:
    """Every `timeout=` given in the package's sources that is not the hang guard, as path:line."""
    found = []
    for path in sorted(package.rglob("*.py")):
        for k, line in enumerate(path.read_text().splitlines(), 1):
            found += [f"{path.relative_to(package)}:{k}: {re.match(r'[^,)]*', m.group(1)).group(0)}"
                      for m in _TIMEOUT.finditer(line) if not m.group(1).startswith(tuple(ALLOWED))]
    return found


def test_no_subprocess_in_wunoise_has_a_wall_limit_but_the_hang_guard():
    assert limits(ROOT / "wunoise") == []


def test_the_scan_finds_a_wall_limit(tmp_path):
    (tmp_path / "tools").mkdir()
    (tmp_path / "tools" / "x.py").write_text("subprocess.run(cmd, timeout=600)\nq.get(timeout=HANG_GUARD_S)\n"
                                             "subprocess.run(cmd, capture_output=True, timeout=MAGIC_TIMEOUT_S,\n")
    assert limits(tmp_path) == ["tools/x.py:1: 600", "tools/x.py:3: MAGIC_TIMEOUT_S"]
