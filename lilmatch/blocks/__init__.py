"""Blocks laid out whole from the primitives and the cells."""
