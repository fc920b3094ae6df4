"""A copy of the project for the tests that run a bench on a changed deck: every file git tracks or would track
(untracked, not ignored), without build/, and the drawn array's layout and merged extraction that the configuration
simulates (`make extracted` must have made them)."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_project(dest):
    """Copy the project into dest (a new folder) and return dest."""
    dest = Path(dest)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    for name in files:
        if not name.startswith("build/") and (ROOT / name).is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, dest / name)
    for built in ("build/gds", "build/extracted"):
        assert (ROOT / built).is_dir(), f"{built} is missing: run make extracted"
        shutil.copytree(ROOT / built, dest / built)
    return dest
