"""Cells of the VDL fine stage."""
