import json
import os
import re
from pathlib import Path

from .. import spice

READING = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(spice.NUMBER)
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


def signoff_input(given, variable, name=None):
    """A post script's input: the one given, else signoff's, which is the variable's value or, with a
    name, that file in the folder the variable names. None where neither is there."""
    if given:
        return Path(given)
    value = os.environ.get(variable)
    if not value:
        return None
    return Path(value) / name if name else Path(value)


def readings(text, names, error, source="bench log"):
    """The named readings of a log, each printed once as "name = number"; error is the caller's exception."""
    values = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if NOT_FINITE.fullmatch(value):
            raise error(f"{source}: {name} is not finite")
        if not NUMBER.fullmatch(value):
            raise error(f"{source}: unreadable value {value!r} for {name}")
        if name in values:
            raise error(f"{source}: {name} is printed twice")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{source}: no {', '.join(missing)}")
    return values


def text_file(path, what, error):
    """A text input of a check; error is the caller's exception."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: the {what} is not text") from None


def sizes_file(path, error):
    """The parsed sizes.json of a design; error is the caller's exception."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as failure:
        raise error(f"{path}: cannot read the sizes file ({failure.strerror})") from None
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not valid JSON ({failure})") from None


def post_log(given, corner, error):
    """The log of a post script and its corner, given or from signoff's environment."""
    log = signoff_input(given, "SIGNOFF_DIR", "run.log")
    if log is None:
        raise error("no log given and SIGNOFF_DIR is not set")
    if not corner:
        raise error("no corner given and SIGNOFF_CORNER is not set")
    return log, text_file(log, "bench log", error)
