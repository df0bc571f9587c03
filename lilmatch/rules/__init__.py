"""Rule families of the layout check for primitives.

Each module has validate(section, device_names), which raises check.InputError on a malformed
section, and check(report, flat, expect, owned), which adds its rows to the report.
"""
