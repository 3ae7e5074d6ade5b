# ----------------------------------------------------------------------------
# files.py              JSON inputs with clear errors
# ----------------------------------------------------------------------------

import json
from pathlib import Path


def read_json(path, error, what, hint=""):
    """The content of a JSON file; a missing or garbled one raises error, naming it."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} does not exist{hint}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{what} {path} is not readable JSON ({problem})") from None


def read_gds(path, error):
    """A layout read from a GDS; a missing or unreadable one raises error, naming it."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise error(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"GDS {path} is not readable ({problem})") from None
    return layout
