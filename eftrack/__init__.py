"""eftrack: dense 8-track cells for IHP SG13G2 and the decks that check them."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def replace_file(path, text):
    """Write through a temporary file, so that a failed write leaves no partial file behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    os.replace(temporary, path)


class RevisionError(Exception):
    pass


def commit():
    """The short commit of the working tree, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RevisionError(f"cannot name the commit: {error}") from None
    if not head:
        raise RevisionError("cannot name the commit")
    return f"commit {head}" + (" with uncommitted changes" if changes else "")
