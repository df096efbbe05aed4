"""Field checks shared by the design and specification readers."""

import math
import tomllib
from pathlib import Path


def number(error, where, key, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise error(f"{where}: {key} must be positive, not {value!r}")
    return float(value)


def table(error, where, data, required, allowed):
    if not isinstance(data, dict):
        raise error(f"{where}: must be a table")
    for key in required:
        if key not in data:
            raise error(f"{where}: missing {key}")
    extra = set(data) - set(allowed)
    if extra:
        raise error(f"{where}: unknown field {sorted(extra)[0]}")


def read(error, path, what="file"):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML: {problem}") from None
