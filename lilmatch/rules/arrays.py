"""Layout rules: arrays."""

from lilmatch.check import InputError


def validate(section, device_names):
    raise InputError("expectations: the arrays rules are not written yet")


def check(report, flat, expect, owned):
    raise InputError("the arrays rules are not written yet")
