"""Layout rules: rows."""

from lilmatch.check import InputError


def validate(section, device_names):
    raise InputError("expectations: the rows rules are not written yet")


def check(report, flat, expect, owned):
    raise InputError("the rows rules are not written yet")
