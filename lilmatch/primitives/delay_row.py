"""delay_row primitive."""

CELLS = {}
