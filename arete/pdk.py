"""Files of the sky130A kit under $PDK_ROOT."""

import os
from pathlib import Path


def kit_file(relative, error=RuntimeError, what="kit file"):
    """The path of a file of sky130A, or error naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise error(f"no {what} at {path}")
    return path
