"""Test bugs applied to a copy of a project file."""

import shutil
import subprocess

from progress import report


def patched_copy(pytestconfig, directory, root, relative, patch):
    """Copy root/relative into directory, apply a test bug to the copy and return its path."""
    source = root / relative
    copy = directory / relative
    copy.parent.mkdir(parents=True)
    shutil.copy(source, copy)
    report(pytestconfig, f"applying {patch.name} to a copy of {relative}")
    # Allow no fuzz and no reversed hunk, so a patch that has gone stale stops the test.
    run = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                          "-p1", "-d", str(directory), "-i", str(patch)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"{patch.name} no longer applies to {relative}\n{run.stdout}{run.stderr}"
    assert copy.read_text() != source.read_text(), f"{patch.name} changed nothing"
    return copy
