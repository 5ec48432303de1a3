# ------------------------------------------------------------------------------
# sizes.py   reader of the project's TOML files
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path


def load(path: Path, error: type[Exception] = ValueError, kind: str = "sizes file") -> dict:
    """The TOML of a file, or the given error for a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {kind}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: garbled TOML ({problem})")
