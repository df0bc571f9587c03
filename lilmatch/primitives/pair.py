"""pair primitive."""

CELLS = {}
