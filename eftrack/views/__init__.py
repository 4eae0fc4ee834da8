"""Views generated from the layout and schematics."""
