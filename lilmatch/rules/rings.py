"""Layout rules: rings."""

from lilmatch.check import InputError


def validate(section, device_names):
    raise InputError("expectations: the rings rules are not written yet")


def check(report, flat, expect, owned):
    raise InputError("the rings rules are not written yet")
