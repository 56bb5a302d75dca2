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
