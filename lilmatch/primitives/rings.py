"""rings primitive."""

CELLS = {}
