"""Layout rules: shields."""

from lilmatch.check import InputError


def validate(section, device_names):
    raise InputError("expectations: the shields rules are not written yet")


def check(report, flat, expect, owned):
    raise InputError("the shields rules are not written yet")
