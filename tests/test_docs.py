"""The README as a map and docs/ for the method: docs/cli.md generated from the parser and not
stale, the README within its size, every relative link landing on a file (and a heading, where
it names one), the README's command table and code map complete, and the pages' words."""
from __future__ import annotations

import argparse
import re
from pathlib import Path

import pytest

from wunoise import doc_cli

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
DOCS = ROOT / "docs"
README_MAX_BYTES = 10 * 1024  # the specification's "about 10 KB at most"

LINK = re.compile(r"(?<!!)\[[^\]]*\]\(([^)\s]+)\)|!\[[^\]]*\]\(([^)\s]+)\)")


def _pages() -> list[Path]:
    return [README, *sorted(DOCS.glob("*.md"))]


def _prose(text: str) -> str:
    """The text less fenced code blocks and inline code (a path in code is not a link)."""
    text = re.sub(r"^```.*?^```", "", text, flags=re.S | re.M)
    return re.sub(r"`[^`\n]*`", "", text)


def slug(heading: str) -> str:
    """A heading's anchor as GitHub makes it: lower case, punctuation dropped, spaces to '-'."""
    return re.sub(r"[^\w\- ]", "", heading.strip().lower()).replace(" ", "-")


def anchors(path: Path) -> set[str]:
    text = re.sub(r"^```.*?^```", "", path.read_text(), flags=re.S | re.M)
    return {slug(m.group(1)) for m in re.finditer(r"^#{1,6} +(.+?) *#*$", text, flags=re.M)}


def link_problems(path: Path) -> list[str]:
    """Every relative link of the page whose file, or heading within a Markdown file, is missing."""
    problems = []
    for m in LINK.finditer(_prose(path.read_text())):
        target = m.group(1) or m.group(2)
        if re.match(r"^[a-z][a-z0-9+.-]*:", target):  # http:, https:, mailto:
            continue
        file, _, anchor = target.partition("#")
        dest = (path.parent / file).resolve() if file else path
        if not dest.exists():
            problems.append(f"{path.name}: {target}: no such file")
        elif anchor and dest.suffix == ".md" and anchor not in anchors(dest):
            problems.append(f"{path.name}: {target}: no such heading")
    return problems


def size_problem(path: Path, limit: int = README_MAX_BYTES) -> str | None:
    size = path.stat().st_size
    return f"{path.name} is {size} bytes, more than {limit}" if size > limit else None


WORDS = [r"\bissue \d+", r"\bissues? #?\d+", r"\bsession", r"\bhelpers?\b", r"\bthe lead\b",
         r"\bthe user\b", r"\bwe\b", r"\bour team\b", r"shared/reference/", r"\.txt\b"]


def word_problems(path: Path) -> list[str]:
    """Words the pages do not use: issue numbers, who did the work, references by file name."""
    out = []
    for k, line in enumerate(path.read_text().splitlines(), 1):
        found = [p for p in WORDS if re.search(p, line, flags=re.I)]
        if found:
            out.append(f"{path.name}:{k}: {' '.join(found)}: {line.strip()}")
    return out


# --- docs/cli.md ---------------------------------------------------------------------------------

def test_cli_page_is_the_parser():
    assert doc_cli.PAGE.is_file(), "docs/cli.md missing: run python -m wunoise.doc_cli"
    assert doc_cli.PAGE.read_text() == doc_cli.markdown(), "docs/cli.md is stale: run python -m wunoise.doc_cli"


def test_cli_page_names_every_subcommand_and_argument():
    page = doc_cli.PAGE.read_text()
    subs, _ = doc_cli._subcommands(doc_cli.parser())
    assert len(subs) >= 16
    for name, sub in subs.items():
        assert f"## wunoise {name}\n" in page, name
        for action in sub._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            for option in action.option_strings:
                assert f"`{option}" in page, f"{name} {option}"


def test_cli_page_changes_with_the_parser():
    """A changed help text, a new argument and a new default each change the page."""
    base = doc_cli.parser()
    page = doc_cli.markdown(base)
    subs, _ = doc_cli._subcommands(base)
    subs["states"].add_argument("--planted", help="an argument the page does not have")
    assert doc_cli.markdown(base) != page and "`--planted PLANTED`" in doc_cli.markdown(base)
    other = doc_cli.parser()
    doc_cli._subcommands(other)[0]["bench"].set_defaults(n=401)
    assert "| 401 |" in doc_cli.markdown(other) and doc_cli.markdown(other) != page


def test_check_fails_on_a_stale_or_missing_page(tmp_path, monkeypatch, capsys):
    page = tmp_path / "cli.md"
    monkeypatch.setattr(doc_cli, "PAGE", page)
    assert doc_cli.main(["--check"]) == 1  # missing
    page.write_text(doc_cli.markdown())
    assert doc_cli.main(["--check"]) == 0
    page.write_text(doc_cli.markdown().replace("parallel ngspice workers", "parallel workers", 1))
    assert doc_cli.main(["--check"]) == 1  # one help text garbled
    page.write_text(doc_cli.markdown()[:-200])
    assert doc_cli.main(["--check"]) == 1  # cut short
    assert "is stale" in capsys.readouterr().err
    assert doc_cli.main(["--markdown"]) == 2


def test_help_is_expanded_as_argparse_prints_it():
    p = argparse.ArgumentParser(prog="x")
    a = p.add_argument("--n", type=int, default=3, help="within 20 %% of %(default)s")
    b = p.add_argument("--kind", choices=("a", "b"), nargs="+", default=["a"])
    assert doc_cli._help(a, "x") == "within 20 % of 3"
    assert doc_cli._metavar(b) == "{a,b} [{a,b} ...]" and doc_cli._default(b) == "a"


# --- README size, links, words --------------------------------------------------------------------

def test_readme_is_a_map_of_at_most_10_kb():
    assert size_problem(README) is None, size_problem(README)


def test_size_limit_just_past_each_side(tmp_path):
    page = tmp_path / "README.md"
    page.write_bytes(b"x" * README_MAX_BYTES)
    assert size_problem(page) is None
    page.write_bytes(b"x" * (README_MAX_BYTES + 1))
    assert size_problem(page) == f"README.md is {README_MAX_BYTES + 1} bytes, more than {README_MAX_BYTES}"


def test_docs_has_one_page_per_method():
    names = {p.stem for p in DOCS.glob("*.md")}
    assert {"cli", "glitch-truth", "screening-rules", "timing", "liberty", "corners", "extracted-views",
            "crosstalk", "sram-bitlines", "sram-pins", "keeper-and-rings", "engine"} <= names, names


def test_every_relative_link_lands():
    problems = [p for page in _pages() for p in link_problems(page)]
    assert problems == [], "\n".join(problems)
    assert sum(len(LINK.findall(_prose(p.read_text()))) for p in _pages()) > 50  # the links were found


def test_a_broken_link_fails(tmp_path):
    (tmp_path / "a.md").write_text("# A page\n\n## Its part\n")
    page = tmp_path / "b.md"
    page.write_text("[ok](a.md) [ok](a.md#its-part) [ok](#here) [web](https://example.org/x)\n\n## Here\n"
                    "`[code](nowhere.md)`\n")
    assert link_problems(page) == []
    page.write_text("[gone](nowhere.md)\n")
    assert link_problems(page) == ["b.md: nowhere.md: no such file"]
    page.write_text("[gone](a.md#no-part) ![fig](figures/none.png)\n")
    assert link_problems(page) == ["b.md: a.md#no-part: no such heading", "b.md: figures/none.png: no such file"]


def test_slug_matches_github():
    assert slug("Corners (`--corner`, `out/<corner>/`)") == "corners---corner-outcorner"
    assert slug("wunoise compare-paths") == "wunoise-compare-paths"
    assert slug("Engine, cache and exit status") == "engine-cache-and-exit-status"


def test_pages_say_no_issue_numbers_nor_who():
    # docs/cli.md carries the parser's own help text (the command's words); it is checked where
    # that text is written, not here.
    problems = [p for page in _pages() if page.name != "cli.md" for p in word_problems(page)]
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("line", ["see issue 17 item 2", "as we measured", "this session's run", "a helper ran it",
                                  "the user asked", "../shared/reference/domino-noise-model-choi-roy.txt"])
def test_a_forbidden_word_fails(tmp_path, line):
    page = tmp_path / "p.md"
    page.write_text(f"# Page\n\nFine text.\n{line}\n")
    assert [p.split(":")[1] for p in word_problems(page)] == ["4"]


# --- the README's tables are complete --------------------------------------------------------------

def _section(text: str, heading: str) -> str:
    m = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, flags=re.S | re.M)
    assert m, f"README has no section '## {heading}'"
    return m.group(1)


def test_readme_command_table_has_every_subcommand_and_make_target():
    table = _section(README.read_text(), "Commands")
    subs, _ = doc_cli._subcommands(doc_cli.parser())
    missing = [f"wunoise {name}" for name in subs if f"`wunoise {name}" not in table]
    phony = re.search(r"^\.PHONY:(.*)$", (ROOT / "Makefile").read_text(), flags=re.M)
    assert phony
    missing += [f"make {t}" for t in phony.group(1).split() if f"`make {t}" not in table]
    assert missing == []


def test_readme_code_map_names_every_module():
    """Every file of wunoise/ by its path inside the package (`kit/pdk.py`), and every folder."""
    code_map = _section(README.read_text(), "Code map")
    pkg = ROOT / "wunoise"
    missing = [str(p.relative_to(pkg)) for p in sorted(pkg.rglob("*.py"))
               if p.name != "__init__.py" and f"`{p.relative_to(pkg).as_posix()}`" not in code_map]
    missing += [f"{d.name}/" for d in sorted(pkg.iterdir())
                if d.is_dir() and d.name != "__pycache__" and f"`{d.name}/`" not in code_map]
    assert missing == []
