import dataclasses
import difflib
import math
import tomllib
from pathlib import Path


class ToolError(Exception):
    """An error in what the tool was given or found, as against a fault in its own code. The command line prints it
    on one line, with no traceback."""


@dataclasses.dataclass(frozen=True)
class Kind:
    expected: str
    test: object
    optional: bool = False

    def holds(self, value):
        return self.test(value)


def optional(kind):
    return dataclasses.replace(kind, optional=True)


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int)


def one_of(*words):
    return Kind(f"one of {', '.join(show(word) for word in words)}", lambda value: isinstance(value, str) and value in words)


NUMBER = Kind("a finite number", _number)
POSITIVE = Kind("a number above zero", lambda value: _number(value) and value > 0)
NOT_NEGATIVE = Kind("a number of at least zero", lambda value: _number(value) and value >= 0)
NEGATIVE = Kind("a number below zero", lambda value: _number(value) and value < 0)
FRACTION = Kind("a number above zero and below one", lambda value: _number(value) and 0 < value < 1)
COUNT = Kind("a whole number above zero", lambda value: _whole(value) and value > 0)
BENDS = Kind("a whole number of at least zero", lambda value: _whole(value) and value >= 0)
TEXT = Kind("a string that is not empty", lambda value: isinstance(value, str) and value.strip() != "")
NAMES = Kind("a list of strings that are not empty",
             lambda value: isinstance(value, list) and bool(value) and all(TEXT.holds(item) for item in value))
SWITCH = Kind("true or false", lambda value: isinstance(value, bool))
NUMBERS = Kind("a table of finite numbers",
               lambda value: isinstance(value, dict) and all(_number(item) for item in value.values()))


def show(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(show(item) for item in value) + "]"
    return repr(value)


def _listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def read(path, kind, error):
    """The TOML table of a file. A missing, unreadable or garbled file raises error, naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{kind} file {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{kind} file {path} is not valid TOML: {problem}") from None
    except OSError as problem:
        raise error(f"{kind} file {path} cannot be read: {problem.strerror}") from None


def entries(table, key, keys, path, kind, error, others=False):
    """The [[key]] tables of a file, each checked against keys and named in a message by its name or number."""
    found = table.get(key, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise error(f"{kind} file {path}: {key} must be a list of tables, [[{key}]]")
    for number, entry in enumerate(found, start=1):
        name = entry.get("name")
        place = f"[[{key}]] {name}" if TEXT.holds(name) else f"[[{key}]] number {number}"
        check(entry, keys, path, kind, error, place, others)
    return found


def check(table, keys, path, kind, error, place="", others=False):
    """Raises error unless table holds only the keys, if not others, and each key that it must hold, each of its
    kind. keys maps a key to a Kind or to the keys of a table under it. The message names the file, the table, the
    key and what was expected."""
    owner = f"{kind} file {path}: {place}" if place else f"{kind} file {path}"
    label = f"{kind} file {path}: {place} " if place else f"{kind} file {path}: "

    def inner(key):
        return f"[{place[1:-1]}.{key}]" if place.startswith("[") and not place.startswith("[[") else f"[{key}]"

    if not others:
        for key, value in table.items():
            if key in keys:
                continue
            noun = "table" if isinstance(value, dict) else "key"
            shown = inner(key) if isinstance(value, dict) else key
            close = difflib.get_close_matches(key, list(keys), n=3)
            if len(close) == 1:
                hint = f"the nearest known name is {close[0]}"
            else:
                hint = f"the {'nearest ' if close else ''}known names are {_listed(close or list(keys))}"
            raise error(f"{owner} has an unknown {noun} {shown} ({hint})")
    for key, expected in keys.items():
        if isinstance(expected, dict):
            if key not in table:
                raise error(f"{owner} has no table {inner(key)}")
            if not isinstance(table[key], dict):
                raise error(f"{label}{key} = {show(table[key])} must be a table")
            check(table[key], expected, path, kind, error, inner(key))
            continue
        if key not in table:
            if expected.optional:
                continue
            raise error(f"{owner} has no key {key}, which must be {expected.expected}")
        if not expected.holds(table[key]):
            raise error(f"{label}{key} = {show(table[key])} must be {expected.expected}")
    return table
