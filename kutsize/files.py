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
