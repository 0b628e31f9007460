import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests"
CASES = TESTS / "cases"
PENDING = ROOT / "signoff" / "pending"

# inputs written here and files taken from elsewhere; neither is collected by pytest
SKIPPED = (CASES, TESTS / "fixtures")


class PendingError(Exception):
    pass


def pending_keys(path=PENDING):
    """The keys of the pending list, in order; a row needs a key and a reason."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: missing") from None
    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if line[0].isspace() or len(words) < 2:
            raise PendingError(f"{path}:{number}: a row is a key and its reason: {line.strip()}")
        if words[0] in keys:
            raise PendingError(f"{path}:{number}: {words[0]} is listed twice")
        keys.append(words[0])
    return keys


def _reason(call):
    """The literal reason of an xfail call, or None. pytest.xfail takes it first; a mark takes a condition first."""
    reason = next((keyword.value for keyword in call.keywords if keyword.arg == "reason"), None)
    imperative = isinstance(call.func, ast.Attribute) and isinstance(call.func.value, ast.Name) \
        and call.func.value.id == "pytest"
    if reason is None and imperative and call.args:
        reason = call.args[0]
    if isinstance(reason, ast.Constant) and isinstance(reason.value, str):
        return reason.value
    return None


def _is_xfail(node):
    return (isinstance(node, ast.Attribute) and node.attr == "xfail") or (isinstance(node, ast.Name)
                                                                          and node.id == "xfail")


def xfails(path):
    """[(line, reason)] of every xfail in a test file, marks and calls alike; reason is None where it is not
    a literal string."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except FileNotFoundError:
        raise PendingError(f"{path}: missing") from None
    except SyntaxError as error:
        raise PendingError(f"{path}:{error.lineno}: not Python: {error.msg}") from None
    calls = [node for node in ast.walk(tree) if isinstance(node, ast.Call) and _is_xfail(node.func)]
    called = {id(call.func) for call in calls}
    found = [(call.lineno, _reason(call)) for call in calls]
    found += [(node.lineno, None) for node in ast.walk(tree) if _is_xfail(node) and id(node) not in called]
    return sorted(found, key=lambda item: item[0])


def unlisted(paths, keys):
    """'file:line: why' for every xfail whose reason does not begin with a key of the pending list."""
    found = []
    for path in paths:
        for line, reason in xfails(path):
            where = f"{Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path}:{line}"
            if reason is None:
                found.append(f"{where}: the xfail has no literal reason")
            elif not reason.split() or reason.split()[0] not in keys:
                first = reason.split()[0] if reason.split() else "nothing"
                found.append(f"{where}: the reason begins with {first}, which signoff/pending does not list")
    return found


def collected_files():
    return sorted(path for path in TESTS.rglob("*.py") if not any(path.is_relative_to(skip) for skip in SKIPPED))


def test_every_xfail_names_a_row_of_the_pending_list():
    assert not unlisted(collected_files(), pending_keys())


def test_the_listed_misses_are_seen():
    found = {reason.split()[0] for path in collected_files() for _, reason in xfails(path) if reason}
    assert "block:spare_set:ss" in found


# the check on cases written here

def case_keys(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return pending_keys(path)


LISTED = "block:spare_set:ss   the efidle set draws more than the kit's at ss"


def test_a_listed_mark_passes(tmp_path):
    assert not unlisted([CASES / "xfail_listed.py"], case_keys(tmp_path, LISTED))


@pytest.mark.parametrize("row", ["block:spare_set   a key one part short",
                                 "block:spare_set:s   a key one letter short",
                                 "block:spare_set:ss:   a key with a colon more"])
def test_a_key_just_off_the_listed_one_fails(tmp_path, row):
    found = unlisted([CASES / "xfail_listed.py"], case_keys(tmp_path, row))
    assert found == ["tests/cases/xfail_listed.py:4: the reason begins with block:spare_set:ss, which "
                     "signoff/pending does not list"]


def test_every_kind_of_unlisted_xfail_is_named(tmp_path):
    found = unlisted([CASES / "xfail_unlisted.py"], case_keys(tmp_path, LISTED))
    assert found == [
        "tests/cases/xfail_unlisted.py:4: the reason begins with at, which signoff/pending does not list",
        "tests/cases/xfail_unlisted.py:9: the xfail has no literal reason",
        "tests/cases/xfail_unlisted.py:14: the xfail has no literal reason",
        "tests/cases/xfail_unlisted.py:19: the xfail has no literal reason",
        "tests/cases/xfail_unlisted.py:24: the reason begins with nothing, which signoff/pending does not list",
        "tests/cases/xfail_unlisted.py:30: the reason begins with block:other, which signoff/pending does not list",
        "tests/cases/xfail_unlisted.py:33: the reason begins with block:other, which signoff/pending does not list",
        "tests/cases/xfail_unlisted.py:38: the xfail has no literal reason",
    ]


def test_imperative_and_parameter_xfails_are_taken_with_their_reasons():
    reasons = [reason for _, reason in xfails(CASES / "xfail_unlisted.py")]
    assert reasons[5:7] == ["block:other imperative", "block:other in a parameter"]


def test_a_file_that_is_not_python_fails(tmp_path):
    path = tmp_path / "test_garbled.py"
    path.write_text("@pytest.mark.xfail(reason='block:spare_set:ss'\ndef test_cut():\n    pass\n")
    with pytest.raises(PendingError, match="not Python"):
        xfails(path)


def test_a_missing_test_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        xfails(tmp_path / "test_gone.py")


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending_keys(tmp_path / "pending")


@pytest.mark.parametrize("rows, words", [
    (["block:spare_set:ss"], "a row is a key and its reason"),
    ([LISTED, "   the reason of no key"], "a row is a key and its reason"),
    ([LISTED, LISTED], "listed twice"),
])
def test_a_garbled_pending_list_fails(tmp_path, rows, words):
    with pytest.raises(PendingError, match=words):
        case_keys(tmp_path, *rows)
