"""Two-device common-centroid MOS array."""

CELLS = {}
