"""eftrack: dense 8-track cells for IHP SG13G2 and the decks that check them."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
