import os
import shutil
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"


def require(*tools, kit=False):
    """Fail, never skip, when a tool or the kit that a test needs is missing."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if kit and not KIT.is_dir():
        missing.append(f"the sky130A kit ({KIT})")
    if missing:
        pytest.fail("missing: " + ", ".join(missing), pytrace=False)


def edited_copy(source, folder, old, new):
    """A copy of source in folder, named alike, with one piece of text that it must hold replaced."""
    text = Path(source).read_text()
    assert old in text
    path = Path(folder) / Path(source).name
    path.write_text(text.replace(old, new))
    return path
