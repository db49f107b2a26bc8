import ast
import re

import pytest

from harness import ROOT, TESTS

MARKS = {"skip", "skipif", "xfail", "importorskip"}
ROW = re.compile(r"ocobleed:misses:[A-Za-z0-9_.-]+")


class MissesError(Exception):
    pass


def listed_misses(path):
    """The ocobleed:misses rows of a pending list, each with its reason."""
    if not path.exists():
        raise MissesError(f"{path} does not exist")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        if not key.startswith("ocobleed:misses:"):
            continue
        if not ROW.fullmatch(key) or not reason.strip():
            raise MissesError(f"{path}:{number}: a misses row needs a name and a reason: {line.strip()}")
        rows[key] = reason.strip()
    return rows


def pytest_chain(node):
    """True for pytest.NAME and pytest.mark.NAME."""
    value = node.value
    if isinstance(value, ast.Attribute) and value.attr == "mark":
        value = value.value
    return isinstance(value, ast.Name) and value.id == "pytest"


def skips_and_xfails(source, name):
    """Line and reason text of every skip and xfail in a test module, as a mark or as a call."""
    tree, found = ast.parse(source, name), {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and node.attr in MARKS and pytest_chain(node):
            found.setdefault(node.lineno, "")
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr in MARKS \
                and pytest_chain(node.func):
            texts = [item.value for item in ast.walk(node) if isinstance(item, ast.Constant) and isinstance(item.value, str)]
            found[node.func.lineno] = " ".join(texts)
    return sorted(found.items())


def unlisted(sources, rows):
    """Each skip or xfail that names no listed miss, and each listed miss that no skip or xfail names."""
    problems, named = [], set()
    for name, source in sources.items():
        for line, reason in skips_and_xfails(source, name):
            found = [row for row in ROW.findall(reason) if row in rows]
            named.update(found)
            if not found:
                problems.append(f"{name}:{line} names no ocobleed:misses row of the pending list")
    problems += [f"{row} is named by no skip or xfail" for row in rows if row not in named]
    return problems


# the project's own tests and list

def test_every_skip_and_xfail_names_a_listed_miss():
    sources = {path.name: path.read_text() for path in sorted(TESTS.glob("*.py"))}
    assert unlisted(sources, listed_misses(ROOT / "signoff" / "pending")) == []


# written cases

ROWS = {"ocobleed:misses:drift": "drifts by 6% where 5% is allowed"}


def test_a_named_xfail_passes():
    source = ('import pytest\n'
              '@pytest.mark.xfail(reason="drifts, listed as " "ocobleed:misses:drift", strict=True)\n'
              'def test_drift():\n    pass\n')
    assert unlisted({"test_case.py": source}, ROWS) == []


def test_a_named_call_passes():
    source = 'import pytest\ndef test_drift():\n    pytest.xfail("ocobleed:misses:drift")\n'
    assert unlisted({"test_case.py": source}, ROWS) == []


@pytest.mark.parametrize("line", ['@pytest.mark.xfail(reason="drifts", strict=True)',
                                  '@pytest.mark.xfail(reason="ocobleed:misses:wander")',
                                  '@pytest.mark.skip',
                                  '@pytest.mark.skipif(True, reason="no simulator")'])
def test_an_unnamed_mark_fails(line):
    source = f'import pytest\n{line}\ndef test_drift():\n    pass\n'
    assert unlisted({"test_case.py": source}, {}) == ["test_case.py:2 names no ocobleed:misses row of the pending list"]


@pytest.mark.parametrize("call", ['pytest.skip("no simulator")', 'pytest.importorskip("nokit")'])
def test_an_unnamed_call_fails(call):
    source = f'import pytest\ndef test_drift():\n    {call}\n'
    assert unlisted({"test_case.py": source}, {}) == ["test_case.py:3 names no ocobleed:misses row of the pending list"]


def test_a_row_without_a_case_fails():
    assert unlisted({"test_case.py": "def test_drift():\n    pass\n"}, ROWS) == ["ocobleed:misses:drift is named by no skip or xfail"]


def test_other_attributes_named_skip_pass():
    source = 'def test_drift(options):\n    options.skip = True\n'
    assert unlisted({"test_case.py": source}, {}) == []


def test_reading_a_missing_list_fails(tmp_path):
    with pytest.raises(MissesError, match="does not exist"):
        listed_misses(tmp_path / "pending")


@pytest.mark.parametrize("line", ["ocobleed:misses:drift", "ocobleed:misses:  drifts", "ocobleed:misses:dr!ft  drifts"])
def test_reading_a_garbled_row_fails(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"ocobleed:views:lef  not yet written\n{line}\n")
    with pytest.raises(MissesError, match="pending:2: a misses row needs a name and a reason"):
        listed_misses(path)


def test_reading_a_list_keeps_only_misses(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\n\nocobleed:views:lef  not yet written\nocobleed:misses:drift  drifts by 6%\n")
    assert listed_misses(path) == {"ocobleed:misses:drift": "drifts by 6%"}


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        unlisted({"test_case.py": "def test_drift(:\n"}, ROWS)
