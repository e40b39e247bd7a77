"""docs/gates.md names tests as module::test: each must exist, so a renamed or removed test
cannot leave a gate's side listed as covered."""
from __future__ import annotations

import re

from conftest import ROOT

DOC = ROOT / "docs" / "gates.md"


def test_every_test_named_in_the_gates_table_exists():
    named = set(re.findall(r"\b(test_\w+)::(test_\w+)", DOC.read_text()))
    assert len(named) > 100
    missing = []
    for module, test in sorted(named):
        path = ROOT / "tests" / f"{module}.py"
        if not path.is_file() or not re.search(rf"^def {test}\(", path.read_text(), re.M):
            missing.append(f"{module}::{test}")
    assert not missing, missing
