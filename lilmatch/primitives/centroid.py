"""centroid primitive."""

CELLS = {}
