"""Every TOML file that the tool takes: designs, sized designs, the table design and the bipolar example."""

import math
import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


def read(path, what="design file"):
    """The tables of one file; a missing, empty or garbled file fails with the file's name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DesignError(f"{what} {path} is missing") from None
    except IsADirectoryError:
        raise DesignError(f"{what} {path} is a folder, not a file") from None
    except OSError as error:
        raise DesignError(f"{what} {path} cannot be read: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
        found = tomllib.loads(text)
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{what} {path} cannot be read: {error}") from None
    if not found:
        raise DesignError(f"{what} {path} is empty")
    return found


# values of the right kind
def table(parent, key, where):
    found = parent.get(key)
    if not isinstance(found, dict):
        raise DesignError(f"{where} has no [{key}] table")
    return found


def tables(parent, key, where):
    """The [KEY.NAME] tables, at least one, each a table."""
    found = parent.get(key)
    if not isinstance(found, dict) or not found:
        raise DesignError(f"{where} lists no [{key}.*] tables")
    for name, entry in found.items():
        if not isinstance(entry, dict):
            raise DesignError(f"{key} {name} in {where} is not a table")
    return found


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def number(parent, key, where, above=None):
    """A finite number, above a bound where one is given."""
    if key not in parent:
        raise DesignError(f"{where} has no {key}")
    value = parent[key]
    if not is_number(value):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if above is not None and not value > above:
        bound = "zero" if above == 0 else f"{above:g}"
        raise DesignError(f"{where}: {key} = {value!r} must be above {bound}")
    return float(value)


def whole(parent, key, where, least=None):
    """A whole number written as one, at least a bound where one is given."""
    if key not in parent:
        raise DesignError(f"{where} has no {key}")
    value = parent[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where}: {key} = {value!r} is not a whole number")
    if least is not None and value < least:
        raise DesignError(f"{where}: {key} = {value!r} must be at least {least}")
    return value


def text(parent, key, where):
    value = parent.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{where}: {key} = {value!r} is not a name")
    return value


def listing(parent, key, where):
    """A list of at least one entry."""
    value = parent.get(key)
    if not isinstance(value, list) or not value:
        raise DesignError(f"{where}: {key} must be a list of at least one entry")
    return value


def numbers(parent, key, where):
    """A list of at least one finite number, as floats."""
    values = listing(parent, key, where)
    if not all(is_number(value) for value in values):
        raise DesignError(f"{where}: {key} holds an entry that is not a number")
    return tuple(float(value) for value in values)


def names(parent, key, where):
    """A list of at least one name."""
    values = listing(parent, key, where)
    if not all(isinstance(value, str) and value for value in values):
        raise DesignError(f"{where}: {key} holds an entry that is not a name")
    return tuple(values)
