"""eftrack: dense 8-track cells for IHP SG13G2 and the decks that check them."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def replace_file(path, text):
    """Write through a temporary file, so that a failed write leaves no partial file behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    os.replace(temporary, path)
