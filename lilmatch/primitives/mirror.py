"""mirror primitive."""

CELLS = {}
