import os
from pathlib import Path


def signoff_input(given, variable, name=None):
    """A post script's input: the one given, else signoff's, which is the variable's value or, with a
    name, that file in the folder the variable names. None where neither is there."""
    if given:
        return Path(given)
    value = os.environ.get(variable)
    if not value:
        return None
    return Path(value) / name if name else Path(value)
