"""Layout: device primitives and cell assembly."""
