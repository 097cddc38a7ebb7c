"""The independent checks import nothing from omen_strike: every Python file of this package
and tests/conftest.py (whose run_cli and fixtures they use) is read with ast, and any
`import omen_strike...`, `from omen_strike... import ...` (at any depth: in a function too)
or `__import__` / `importlib.import_module` of such a name fails. The product is reached only
as a subprocess (`python -m omen_strike`, tests/conftest.py's run_cli), which is no import."""
from __future__ import annotations

import ast
import shutil
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
CONFTEST = PACKAGE.parent / "conftest.py"
PRODUCT = "omen_strike"


def _product(name: str) -> bool:
    return name == PRODUCT or name.startswith(PRODUCT + ".")


def product_imports(path: Path) -> list[str]:
    """Every import of omen_strike or of a module under it in the Python file `path`, as
    "path:line: statement"."""
    tree = ast.parse(Path(path).read_text(), str(path))
    out = []
    for n in ast.walk(tree):
        if isinstance(n, ast.Import):
            hit = any(_product(a.name) for a in n.names)
        elif isinstance(n, ast.ImportFrom):
            hit = n.level == 0 and _product(n.module or "")
        elif isinstance(n, ast.Call):
            f = n.func
            name = f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else ""
            hit = (name in ("__import__", "import_module") and bool(n.args)
                   and isinstance(n.args[0], ast.Constant) and isinstance(n.args[0].value, str)
                   and _product(n.args[0].value))
        else:
            continue
        if hit:
            out.append(f"{path}:{n.lineno}: {ast.unparse(n)}")
    return out


def import_problems(files) -> list[str]:
    """product_imports of every file of `files`."""
    return [p for f in files for p in product_imports(f)]


def checked_files(package: Path = PACKAGE, conftest: Path = CONFTEST) -> list[Path]:
    """Every .py file of the package (its subfolders too) and tests/conftest.py."""
    return sorted(package.rglob("*.py")) + [conftest]


def test_no_module_imports_the_product(tmp_path):
    files = checked_files()
    names = {f.name for f in files}
    # the check reads the files the checks run from: not vacuous
    assert {"__init__.py", "conftest.py", "own_runs.py", "test_strikes.py", "test_deck_sanity.py",
            "test_written_liberty.py", "test_no_product_import.py"} <= names, sorted(names)
    assert CONFTEST in files and len(files) >= 15
    assert import_problems(files) == []

    # planted: an import of the product in a copy of one module (and in a copy of
    # tests/conftest.py, inside a function, as its jobs() had it): the check fails, naming it
    copy = tmp_path / "package"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    conftest_copy = tmp_path / "conftest.py"
    shutil.copyfile(CONFTEST, conftest_copy)
    target = copy / "own_runs.py"
    clean = target.read_text()
    head = "from __future__ import annotations\n"
    assert clean.count(head) == 1
    for planted in ("from omen_strike.cli import usable_cores\n", "import omen_strike\n",
                    "import json, omen_strike.report as rep\n"):
        target.write_text(clean.replace(head, head + planted))
        got = import_problems(checked_files(copy, conftest_copy))
        assert len(got) == 1 and got[0].startswith(f"{target}:"), (planted, got)
    target.write_text(clean)
    assert import_problems(checked_files(copy, conftest_copy)) == []
    text = CONFTEST.read_text()
    assert "def jobs() -> int:\n" in text
    conftest_copy.write_text(text.replace("def jobs() -> int:\n", "def jobs() -> int:\n"
                                          "    from omen_strike.cli import usable_cores\n"))
    got = import_problems(checked_files(copy, conftest_copy))
    assert len(got) == 1 and got[0].startswith(f"{conftest_copy}:"), got
